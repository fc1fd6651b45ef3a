"""Tests of benches/post/recovery.py on synthetic overload runs."""

import math

import numpy as np
import pytest

from post_runs import run_post, write_table

F = 35e6
P = 1 / F
W = 2 * math.pi * F
T_STOP = 2.6e-6
START = 400e-9
END = START + 8 * P
AMPLITUDE = 0.2
LEVEL = 0.45
BURST = 1.78e-3


def time_axis():
    # uneven steps of 50 to 100 ps, as ngspice writes them
    steps = 75e-12 + 25e-12 * np.sin(np.arange(40000) * 0.37)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= T_STOP]


def case(level_back=100e-9, gain_back=60e-9, level_step=0.03, gain_factor=0.5):
    """OUT off by level_step until level_back after the burst, and its tone scaled until gain_back."""
    time = time_axis()
    during = (time >= START) & (time < END)
    burst = np.where(during, BURST * np.sin(W * (time - START)), 0.0)
    level = LEVEL + np.where((time >= END) & (time < END + level_back), level_step, 0.0)
    scale = np.where((time >= END) & (time < END + gain_back), gain_factor, 1.0)
    out = level + AMPLITUDE * scale * np.sin(W * time)
    out = np.where(during, LEVEL + 0.7 * np.sign(np.sin(W * time)), out)
    return {"time": time, "out": out, "burst": burst}


def write(folder, columns, name="recovery.txt"):
    write_table(folder / name, columns)


def run(folder):
    return run_post("recovery.py", folder)


def level_time(back, step):
    """A window is inside once the part of it still off by step is at most 20 mV / step."""
    return back + P * (1 - 0.02 / abs(step))


def gain_time(back, factor):
    """The window's tone is 1 - x (1 - factor) of settled, for a part x still scaled by factor."""
    bound = 10 ** (-1 / 20) if factor < 1 else 10 ** (1 / 20)
    return back + P * (1 - (bound - 1) / (factor - 1))


def close(value_ns, expected_s, tolerance=P / 20):
    # one window step is a 64th of a period, and the threshold trims the burst's end by a little more
    return abs(value_ns - expected_s * 1e9) < tolerance * 1e9


def close_gain(value_ns, expected_s):
    # a part-period of sine in the window adds a little to its one-bin amplitude, so the answer is looser
    return close(value_ns, expected_s, P / 8)


def test_level_later_than_gain(tmp_path):
    write(tmp_path, case(level_back=100e-9, gain_back=60e-9))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert close(figures["t_level_ns"], level_time(100e-9, 0.03))
    assert close_gain(figures["t_gain_ns"], gain_time(60e-9, 0.5))
    assert close(figures["t_recover_ns"], level_time(100e-9, 0.03))
    assert figures["settled_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert figures["settled_mean_v"] == pytest.approx(LEVEL, abs=1e-4)
    assert figures["burst_vpp_out"] == pytest.approx(1.4, abs=1e-6)


def test_gain_later_than_level(tmp_path):
    write(tmp_path, case(level_back=60e-9, gain_back=150e-9))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert close(figures["t_level_ns"], level_time(60e-9, 0.03))
    assert close_gain(figures["t_gain_ns"], gain_time(150e-9, 0.5))
    assert close_gain(figures["t_recover_ns"], gain_time(150e-9, 0.5))


def test_level_below_and_gain_above(tmp_path):
    write(tmp_path, case(level_back=200e-9, gain_back=90e-9, level_step=-0.03, gain_factor=1.25))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert close(figures["t_level_ns"], level_time(200e-9, -0.03))
    assert close_gain(figures["t_gain_ns"], gain_time(90e-9, 1.25))


def test_errors_inside_bounds_count_as_recovered(tmp_path):
    # 15 mV and 0.8 dB are inside 20 mV and 1 dB
    write(tmp_path, case(level_back=300e-9, gain_back=300e-9, level_step=0.015, gain_factor=10 ** (-0.8 / 20)))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert close(figures["t_recover_ns"], P)


def test_missing_file_fails(tmp_path):
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "recovery.txt is missing" in error


def test_missing_column_fails(tmp_path):
    columns = case()
    del columns["burst"]
    write(tmp_path, columns)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "no column burst" in error


def test_garbled_line_fails(tmp_path):
    write(tmp_path, case())
    lines = (tmp_path / "recovery.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "recovery.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "not a number" in error


def test_no_burst_fails(tmp_path):
    columns = case()
    columns["burst"] = np.zeros_like(columns["time"])
    write(tmp_path, columns)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "0 bursts" in error


def test_not_recovered_fails(tmp_path):
    write(tmp_path, case(level_back=T_STOP))
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "level of OUT is not back" in error


def test_unsettled_before_burst_fails(tmp_path):
    columns = case()
    columns["out"] = columns["out"] + np.where(columns["time"] < START, 0.05 * columns["time"] / START, 0.05)
    write(tmp_path, columns)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "not settled before the burst" in error
