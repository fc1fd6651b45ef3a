"""Tests of benches/post/thd.py on synthetic OUT records."""

import math

import numpy as np
import pytest

from post_runs import run_post, write_table

F = 35e6
P = 1 / F
W = 2 * math.pi * F
LEVEL = 0.45
AMPLITUDE = 0.2
PER_PERIOD = 512


def record(periods=8, harmonics=None, start=20 * P, per_period=PER_PERIOD):
    """Whole periods on a uniform grid, both ends included as the bench writes them."""
    time = start + P / per_period * np.arange(periods * per_period + 1)
    out = LEVEL + AMPLITUDE * np.sin(W * (time - start) + 0.3)
    for order, share in (harmonics or {}).items():
        out += share * AMPLITUDE * np.sin(order * W * (time - start) + 0.7 * order)
    return time, out


def write(folder, time, out):
    write_table(folder / "thd.txt", {"time": time, "out": out}, fmt="%.12e")


def run(folder):
    code, figures, _ = run_post("thd.py", folder)
    return code, figures


def test_one_percent_second_harmonic(tmp_path):
    write(tmp_path, *record(harmonics={2: 0.01}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_doubled_harmonic_reads_six_db_more(tmp_path):
    write(tmp_path, *record(harmonics={2: 0.02}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.1)


def test_harmonics_add_as_power(tmp_path):
    write(tmp_path, *record(harmonics={3: 0.01, 5: 0.01}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.1)


def test_sixth_harmonic_is_left_out(tmp_path):
    write(tmp_path, *record(harmonics={2: 0.001, 6: 0.05}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_pure_tone_reads_very_low(tmp_path):
    write(tmp_path, *record())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] < -150


def test_swing(tmp_path):
    write(tmp_path, *record())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vpp_out"] == pytest.approx(2 * AMPLITUDE, rel=1e-4)


def test_four_periods_are_enough(tmp_path):
    write(tmp_path, *record(periods=4, harmonics={2: 0.01}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_three_periods_fail(tmp_path):
    write(tmp_path, *record(periods=3))
    code, figures = run(tmp_path)
    assert code != 0
    assert "thd_dbc" not in figures


def test_part_period_fails(tmp_path):
    time, out = record()
    write(tmp_path, time[:-100], out[:-100])
    code, figures = run(tmp_path)
    assert code != 0
    assert "thd_dbc" not in figures


def test_uneven_grid_fails(tmp_path):
    time, out = record()
    time[10] += 0.3 * P / PER_PERIOD
    write(tmp_path, time, out)
    code, figures = run(tmp_path)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    time, out = record()
    write(tmp_path, time, out)
    lines = (tmp_path / "thd.txt").read_text().splitlines()
    lines[50] = "5.71e-07 0.4x5"
    (tmp_path / "thd.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    time, out = record()
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, out]), header="time vo", comments="", fmt="%.12e")
    code, figures = run(tmp_path)
    assert code != 0


def test_second_and_third_harmonic_apart(tmp_path):
    write(tmp_path, *record(harmonics={2: 0.01, 3: 0.001}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_third_above_second_not_swapped(tmp_path):
    write(tmp_path, *record(harmonics={2: 0.001, 3: 0.01}))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
