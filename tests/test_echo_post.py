"""Tests of benches/post/echo.py on synthetic function runs."""

import math

import numpy as np
import pytest

from post_runs import run_post, write_table

F = 35e6
P = 1 / F
W = 2 * math.pi * F
VDD = 1.8
T_READY = 400e-9
ECHO_AMP = 178e-6
ZT_A = 1122.0
ZT_B = 10.0
LEVEL = 0.45


def time_axis(stop=1.5e-6):
    steps = 75e-12 + 25e-12 * np.sin(np.arange(30000) * 0.37)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def burst(time, start, periods):
    inside = (time >= start) & (time < start + periods * P)
    return np.where(inside, ECHO_AMP * np.sin(W * (time - start)), 0.0)


def function_case(time, start_a=T_READY + 0.5e-9, periods_a=8, periods_b=8, scale=1.0, delay=3e-9):
    start_b = start_a + 500e-9
    iel_a = burst(time, start_a, periods_a)
    iel_b = burst(time, start_b, periods_b)
    # OUT answers each burst a little late, as the amplifier does
    out = LEVEL + scale * (ZT_A * burst(time, start_a + delay, periods_a)
                           + ZT_B * burst(time, start_b + delay, periods_b))
    ramp = np.clip((time - T_READY) / 1e-9, 0, 1)
    return {"time": time, "out": out, "iel_a": iel_a, "iel_b": iel_b, "ready": VDD * ramp}


def write(folder, columns):
    write_table(folder / "function.txt", columns)


def run(folder):
    code, figures, _ = run_post("echo.py", folder)
    return code, figures


def test_known_transimpedance(tmp_path):
    write(tmp_path, function_case(time_axis()))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["echo_zt_dbohm"] == pytest.approx(61.0, abs=0.05)
    assert figures["unselected_zt_dbohm"] == pytest.approx(20.0, abs=0.05)
    assert figures["echo_start_ns"] == pytest.approx(0.0, abs=0.1)


def test_doubled_output_reads_six_db_more(tmp_path):
    write(tmp_path, function_case(time_axis(), scale=2.0))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["echo_zt_dbohm"] == pytest.approx(61.0 + 20 * math.log10(2), abs=0.05)
    assert figures["unselected_zt_dbohm"] == pytest.approx(20.0 + 20 * math.log10(2), abs=0.05)


def test_late_echo_start(tmp_path):
    write(tmp_path, function_case(time_axis(), start_a=T_READY + 10e-9))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["echo_start_ns"] == pytest.approx(9.5, abs=0.1)
    assert figures["echo_zt_dbohm"] == pytest.approx(61.0, abs=0.05)


def test_four_period_burst_is_enough(tmp_path):
    write(tmp_path, function_case(time_axis(), periods_a=4))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["echo_zt_dbohm"] == pytest.approx(61.0, abs=0.05)


def test_short_burst_fails(tmp_path):
    write(tmp_path, function_case(time_axis(), periods_a=3))
    code, figures = run(tmp_path)
    assert code != 0
    assert "echo_zt_dbohm" not in figures


def test_missing_burst_fails(tmp_path):
    columns = function_case(time_axis())
    columns["iel_a"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert "echo_zt_dbohm" not in figures


def test_missing_other_burst_fails(tmp_path):
    columns = function_case(time_axis())
    columns["iel_b"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert "unselected_zt_dbohm" not in figures


def test_ready_never_rising_fails(tmp_path):
    columns = function_case(time_axis())
    columns["ready"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert "echo_start_ns" not in figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    columns = function_case(time_axis())
    del columns["iel_b"]
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_line_fails(tmp_path):
    write(tmp_path, function_case(time_axis()))
    lines = (tmp_path / "function.txt").read_text().splitlines()
    lines[3000] = lines[3000] + " 1.0"
    (tmp_path / "function.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_time_going_backwards_fails(tmp_path):
    columns = function_case(time_axis())
    columns["time"] = columns["time"].copy()
    columns["time"][4000] = columns["time"][3990]
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures
