"""Tests of benches/post/sag.py on synthetic supply sags."""

import math

import numpy as np
import pytest

from post_runs import run_post, write_table

F = 35e6
P = 1 / F
W = 2 * math.pi * F
VDD = 1.62
SAGGED = 1.5
T_EN = 100e-9
T_READY = 550e-9
T_SAG = 800e-9
T_BACK = 1800e-9
T_STOP = 3e-6
LEVEL = 0.4
AMPLITUDE = 0.2


def time_axis():
    steps = 120e-12 + 40e-12 * np.sin(np.arange(40000) * 0.37)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= T_STOP]


def step(time, at, width=1e-9):
    return np.clip((time - at) / width, 0, 1)


def sag_case(time, drop=1100e-9, back=2300e-9, ron_peak=20.0, oe_gap=None, level_back=2000e-9):
    supply = VDD - (VDD - SAGGED) * (step(time, T_SAG) - step(time, T_BACK))
    ready = supply * (step(time, T_READY) - step(time, drop) + step(time, back))
    oe = supply * step(time, T_READY - 50e-9)
    if oe_gap is not None:
        oe = oe * (1 - step(time, oe_gap[0]) + step(time, oe_gap[1]))

    # Ron rises linearly through the sag and falls back after it
    rising = 4 + (ron_peak - 4) * np.clip((time - T_SAG) / (T_BACK - T_SAG), 0, 1)
    falling = ron_peak - (ron_peak - 4) * np.clip((time - T_BACK) / 500e-9, 0, 1)
    ron = np.where(time < T_BACK, rising, falling)

    # the level sits 40 mV high from the sag's end until level_back
    level = LEVEL + 40e-3 * (step(time, T_BACK) - step(time, level_back))
    out = level + AMPLITUDE * np.sin(W * time)
    return {"time": time, "out": out, "ready": ready, "en": VDD * step(time, T_EN), "supply": supply,
            "oe": oe, "sw_ok": ready, "ron": ron}


def write(folder, columns):
    write_table(folder / "sag.txt", columns)


def run(folder):
    return run_post("sag.py", folder)


def ron_at(time_s, peak=20.0):
    return 4 + (peak - 4) * (time_s - T_SAG) / (T_BACK - T_SAG)


def test_known_answer(tmp_path):
    write(tmp_path, sag_case(time_axis()))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["sag_v"] == pytest.approx(VDD - SAGGED, abs=1e-6)
    # READY is high until its edge at 1100 ns is half way, where Ron is about 8.8 Ohm
    assert figures["ron_ready_max_ohm"] == pytest.approx(ron_at(1100.5e-9), abs=0.02)
    assert figures["ron_before_sag_ohm"] == pytest.approx(4.0, abs=0.02)
    assert figures["oe_low_ns"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ready_drop_ns"] == pytest.approx(300.0, abs=0.5)
    assert figures["ready_return_ns"] == pytest.approx(500.0, abs=0.5)
    # the level is back within 20 mV once a tone period's mean holds less than half the step, and
    # the amplitude is back once the window has passed the step, so OUT settles within P/2 to P of it
    assert (2300e-9 - 2000e-9 - P) * 1e9 <= figures["ready_margin_ns"] <= (2300e-9 - 2000e-9 - P / 2) * 1e9


def test_later_ready_high_resistance_is_the_worst(tmp_path):
    # READY comes back while Ron is still 12 Ohm, more than at its fall
    time = time_axis()
    case = sag_case(time, back=T_BACK + 100e-9)
    write(tmp_path, case)
    code, figures, _ = run(tmp_path)
    assert code == 0
    late = 20 - 16 * (100.5e-9 / 500e-9)
    assert figures["ron_ready_max_ohm"] == pytest.approx(late, abs=0.05)


def test_earlier_ready_high_resistance_is_the_worst(tmp_path):
    # the same two READY windows, but the fall now comes late in the sag, at the higher Ron
    case = sag_case(time_axis(), drop=1700e-9, back=2300e-9)
    write(tmp_path, case)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["ron_ready_max_ohm"] == pytest.approx(ron_at(1700.5e-9), abs=0.02)


def test_ready_early_gives_negative_margin(tmp_path):
    write(tmp_path, sag_case(time_axis(), back=1900e-9))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert (1900e-9 - 2000e-9 - P) * 1e9 <= figures["ready_margin_ns"] <= (1900e-9 - 2000e-9 - P / 2) * 1e9


def test_oe_dropped_in_the_sag_is_counted(tmp_path):
    write(tmp_path, sag_case(time_axis(), oe_gap=(1000e-9, 1200e-9)))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["oe_low_ns"] == pytest.approx(200.0, abs=1.0)


def test_ready_through_the_sag_fails(tmp_path):
    write(tmp_path, sag_case(time_axis(), drop=T_STOP + 1e-6, back=T_STOP + 2e-6))
    code, figures, error = run(tmp_path)
    assert code == 1
    assert "READY stays high through the sag" in error
    assert figures["ron_ready_max_ohm"] == pytest.approx(20.0, abs=0.05)


def test_ready_never_back_fails(tmp_path):
    write(tmp_path, sag_case(time_axis(), back=T_STOP + 1e-6))
    code, _, error = run(tmp_path)
    assert code == 1
    assert "never rises again" in error


def test_no_sag_fails(tmp_path):
    case = sag_case(time_axis())
    case["supply"] = np.full_like(case["supply"], VDD)
    write(tmp_path, case)
    code, _, error = run(tmp_path)
    assert code == 1
    assert "never sags" in error


def test_missing_record_fails(tmp_path):
    code, _, error = run(tmp_path)
    assert code == 1
    assert "sag.txt is missing" in error


def test_missing_column_fails(tmp_path):
    case = sag_case(time_axis())
    del case["ron"]
    write(tmp_path, case)
    code, _, error = run(tmp_path)
    assert code == 1
    assert "no column ron" in error


def test_garbled_line_fails(tmp_path):
    write(tmp_path, sag_case(time_axis()))
    lines = (tmp_path / "sag.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "sag.txt").write_text("\n".join(lines) + "\n")
    code, _, error = run(tmp_path)
    assert code == 1
    assert "not a number" in error
