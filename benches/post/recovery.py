"""Recovery of OUT's level and gain after the overload burst of the recovery run."""

import math
import sys

import numpy as np

import echo
import waves

SCRIPT = "recovery.py"
BEFORE = 100e-9
FLAT_DB = 0.1
FLAT_V = 2e-3
GAIN_DB = 1.0
LEVEL_V = 20e-3


def reference(ends, amplitude, mean, start):
    """Tone amplitude and mean of OUT over the windows that end in the 100 ns before the burst."""
    before = (ends <= start) & (ends - waves.TONE_PERIOD >= start - BEFORE)
    if not before.any():
        raise waves.WaveError("no whole period fits in the 100 ns before the burst")
    if np.min(amplitude[before]) <= 0:
        raise waves.WaveError("OUT carries no tone before the burst")
    ripple_db = 20 * math.log10(np.max(amplitude[before]) / np.min(amplitude[before]))
    ripple_v = float(np.ptp(mean[before]))
    if ripple_db > FLAT_DB or ripple_v > FLAT_V:
        raise waves.WaveError(f"OUT is not settled before the burst ({ripple_db:.3f} dB, "
                                f"{ripple_v * 1e3:.2f} mV peak to peak)")
    return float(np.mean(amplitude[before])), float(np.mean(mean[before]))


def back_within(ends, inside, end, what):
    """Time from the burst's end to the end of the first window after which every window is inside."""
    after = ends - waves.TONE_PERIOD >= end
    if not after.any():
        raise waves.WaveError("no whole period fits after the burst")
    ends, inside = ends[after], inside[after]
    if not inside[-1]:
        raise waves.WaveError(f"the {what} of OUT is not back by the end of the record")
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return float(ends[first] - end)


def recovery(time, out, burst):
    found = echo.bursts(time, burst)
    if len(found) != 1:
        raise waves.WaveError(f"{len(found)} bursts in the record, not one")
    start, end = found[0]
    if start <= time[0] or end >= time[-1]:
        raise waves.WaveError("the burst runs off the record")

    ends, amplitude, mean = waves.sliding(time, out)
    settled_amplitude, settled_mean = reference(ends, amplitude, mean, start)
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(amplitude / settled_amplitude)
    level = back_within(ends, np.abs(mean - settled_mean) <= LEVEL_V, end, "level")
    gain = back_within(ends, np.abs(gain_db) <= GAIN_DB, end, "gain")

    during = (time >= start) & (time <= end)
    return {
        "t_level_ns": level * 1e9,
        "t_gain_ns": gain * 1e9,
        "t_recover_ns": max(level, gain) * 1e9,
        "burst_vpp_out": float(np.ptp(out[during])),
        "settled_vpp": 2 * settled_amplitude,
        "settled_mean_v": settled_mean,
    }


def main():
    table = waves.read_table(waves.run_file("recovery.txt"), ("time", "out", "burst"))
    for name, value in recovery(table["time"], table["out"], table["burst"]).items():
        waves.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        waves.fail(SCRIPT, str(error))
