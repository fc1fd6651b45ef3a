"""Tests of benches/post/wakeup.py on synthetic wake-up runs."""

import math

import numpy as np
import pytest

from post_runs import run_post, write_table

F = 35e6
P = 1 / F
W = 2 * math.pi * F
VDD = 1.8
T_EN = 100e-9
T_STOP = 2.6e-6
AMPLITUDE = 0.2
LEVEL = 0.45
BOUND = 10 ** (-0.5 / 20)


def time_axis():
    # uneven steps of 50 to 100 ps, as ngspice writes them
    steps = 75e-12 + 25e-12 * np.sin(np.arange(40000) * 0.37)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= T_STOP]


def edge(time, at, rising=True, width=1e-9):
    ramp = np.clip((time - at) / width, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def settle_exp(time, start, tau, final, initial=0.0):
    after = np.clip(time - start, 0, None)
    return np.where(time < start, initial, final + (initial - final) * np.exp(-after / tau))


def write(folder, columns, name="wakeup.txt"):
    write_table(folder / name, columns)


def run(folder):
    code, figures, _ = run_post("wakeup.py", folder)
    return code, figures


def mean_settle_time(tau, step):
    """End of the first window whose mean is within 20 mV, for a level rising as step*(1 - exp(-t/tau))."""
    k = (tau / P) * (math.exp(P / tau) - 1)
    return T_EN + tau * math.log(step * k / 0.02)


def mean_tail_case(time, ready_at=None):
    out = settle_exp(time, T_EN, 100e-9, LEVEL) + AMPLITUDE * np.sin(W * time)
    ready = edge(time, ready_at) if ready_at is not None else np.zeros_like(time)
    return {"time": time, "out": out, "ready": ready, "en": edge(time, T_EN)}


def test_mean_tail_sets_wake_time(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=600e-9))
    code, figures = run(tmp_path)
    assert code == 0
    t0 = T_EN + 0.5e-9
    expected = mean_settle_time(100e-9, LEVEL) - t0
    assert abs(figures["t_wake_ns"] - expected * 1e9) < P / 10 * 1e9
    assert figures["settled_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert figures["settled_mean_v"] == pytest.approx(LEVEL, abs=1e-4)


def test_startup_file_is_read(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=600e-9), name="startup.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert "t_wake_ns" in figures


def test_both_files_fail(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=600e-9))
    write(tmp_path, mean_tail_case(time, ready_at=600e-9), name="startup.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def partial_sine_gain(fraction):
    """One-bin DFT of one period holding a sine from a zero crossing for this fraction of it."""
    x = 4 * math.pi * fraction
    real = fraction - math.sin(x) / (4 * math.pi)
    imaginary = (1 - math.cos(x)) / (4 * math.pi)
    return math.hypot(real, imaginary)


def test_amplitude_step_sets_wake_time(tmp_path):
    time = time_axis()
    # 500 ns is 17.5 periods, a zero crossing of the tone
    t_step = 500e-9
    out = np.where(time >= t_step, AMPLITUDE * np.sin(W * time), 0) + np.where(time >= T_EN, LEVEL, 0)
    write(tmp_path, {"time": time, "out": out, "ready": edge(time, 700e-9), "en": edge(time, T_EN)})
    code, figures = run(tmp_path)
    assert code == 0

    low, high = 0.5, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if partial_sine_gain(middle) < BOUND else (low, middle)
    expected = t_step + low * P - (T_EN + 0.5e-9)
    assert abs(figures["t_wake_ns"] - expected * 1e9) < P / 10 * 1e9


def envelope_window_gain(end, start, tau):
    """One-bin DFT of sin(wt)*(1 - exp(-(t - start)/tau)) over the period ending at end."""
    begin = end - P
    beta = 1 / tau + 2j * W
    decay = tau * (np.exp(-(begin - start) / tau) - np.exp(-(end - start) / tau))
    rotating = np.exp(start / tau) * (np.exp(-beta * begin) - np.exp(-beta * end)) / beta
    return np.abs((P - decay + rotating) / (1j * P))


def test_amplitude_envelope_sets_wake_time(tmp_path):
    time = time_axis()
    tau = 100e-9
    envelope = 1 - np.exp(-np.clip(time - T_EN, 0, None) / tau)
    out = LEVEL + AMPLITUDE * envelope * np.sin(W * time)
    write(tmp_path, {"time": time, "out": out, "ready": edge(time, 900e-9), "en": edge(time, T_EN)})
    code, figures = run(tmp_path)
    assert code == 0

    ends = np.arange(T_EN + P, 1.5e-6, 0.01e-9)
    gains = envelope_window_gain(ends, T_EN, tau)
    last_low = ends[np.nonzero(gains < BOUND)[0][-1]]
    expected = last_low - (T_EN + 0.5e-9)
    assert abs(figures["t_wake_ns"] - expected * 1e9) < P / 10 * 1e9


@pytest.mark.parametrize("ready_at", [300e-9, 600e-9])
def test_ready_margin_has_both_signs(tmp_path, ready_at):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=ready_at))
    code, figures = run(tmp_path)
    assert code == 0
    t_ready = ready_at + 0.5e-9
    t_settle = mean_settle_time(100e-9, LEVEL)
    assert figures["ready_ns"] == pytest.approx((t_ready - T_EN - 0.5e-9) * 1e9, abs=0.05)
    assert abs(figures["ready_margin_ns"] - (t_ready - t_settle) * 1e9) < P / 10 * 1e9
    assert (figures["ready_margin_ns"] > 0) == (ready_at > t_settle)


def test_ready_never_rising_fails(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=None))
    code, figures = run(tmp_path)
    assert code != 0
    assert "ready_margin_ns" not in figures
    assert "ready_ns" not in figures


def test_moving_mean_in_tail_fails(tmp_path):
    time = time_axis()
    columns = mean_tail_case(time, ready_at=600e-9)
    columns["out"] = columns["out"] + settle_exp(time, T_EN, 2e-6, -0.12)
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert "t_wake_ns" not in figures
    assert "ready_margin_ns" not in figures


def test_moving_amplitude_in_tail_fails(tmp_path):
    time = time_axis()
    envelope = 1 - 0.6 * np.exp(-time / 2e-6)
    out = np.where(time >= T_EN, LEVEL, 0) + AMPLITUDE * envelope * np.sin(W * time)
    write(tmp_path, {"time": time, "out": out, "ready": edge(time, 600e-9), "en": edge(time, T_EN)})
    code, figures = run(tmp_path)
    assert code != 0
    assert "t_wake_ns" not in figures
    assert "ready_margin_ns" not in figures


def centred_mean_after_step(before, final, tau):
    """Mean over the period centred on a step that starts decaying towards final."""
    half = P / 2
    decayed = final + (before - final) * (tau / half) * (1 - math.exp(-half / tau))
    return (before + decayed) / 2


def test_release_errors_have_their_signs(tmp_path):
    time = time_axis()
    t_release = 300e-9
    tau = 100e-9
    columns = mean_tail_case(time, ready_at=600e-9)
    columns["pre"] = edge(time, T_EN + 25e-9) - edge(time, t_release)
    columns["vbp"] = settle_exp(time, t_release + 0.5e-9, tau, 0.95, initial=1.0)
    columns["vbn"] = settle_exp(time, t_release + 0.5e-9, tau, 0.63, initial=0.60)
    columns["in"] = settle_exp(time, t_release + 0.5e-9, tau, 0.50, initial=0.55) + 0.005 * np.sin(W * time)
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["release_ns"] == pytest.approx(200, abs=0.05)
    assert figures["err_vbp_mv"] == pytest.approx((centred_mean_after_step(1.0, 0.95, tau) - 0.95) * 1e3, abs=0.1)
    assert figures["err_vbn_mv"] == pytest.approx((centred_mean_after_step(0.60, 0.63, tau) - 0.63) * 1e3, abs=0.1)
    assert figures["err_in_mv"] == pytest.approx((centred_mean_after_step(0.55, 0.50, tau) - 0.50) * 1e3, abs=0.1)
    assert figures["err_vbp_mv"] > 40 and figures["err_vbn_mv"] < -25 and figures["err_in_mv"] > 40
    assert "err_vsh_mv" not in figures


def test_restarted_precharge_counts_its_last_release(tmp_path):
    time = time_axis()
    t_release = 300e-9
    columns = mean_tail_case(time, ready_at=600e-9)
    glitch = edge(time, T_EN + 10e-9) - edge(time, T_EN + 20e-9)
    columns["pre"] = glitch + edge(time, T_EN + 150e-9) - edge(time, t_release)
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["release_ns"] == pytest.approx(200, abs=0.05)


def test_pulse_after_ready_is_not_the_release(tmp_path):
    time = time_axis()
    columns = mean_tail_case(time, ready_at=600e-9)
    columns["pre"] = (edge(time, T_EN + 25e-9) - edge(time, 300e-9)
                      + edge(time, 900e-9) - edge(time, 950e-9))
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["release_ns"] == pytest.approx(200, abs=0.05)


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    time = time_axis()
    columns = mean_tail_case(time, ready_at=600e-9)
    del columns["ready"]
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_line_fails(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=600e-9))
    lines = (tmp_path / "wakeup.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_short_line_fails(tmp_path):
    time = time_axis()
    write(tmp_path, mean_tail_case(time, ready_at=600e-9))
    lines = (tmp_path / "wakeup.txt").read_text().splitlines()
    lines[7000] = " ".join(lines[7000].split()[:-1])
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures
