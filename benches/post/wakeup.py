"""Wake-up time, READY's margin and the bias errors at release, from the wakeup or startup run."""

import math
import os
import sys

import numpy as np

import waves

SCRIPT = "wakeup.py"
LAST = 200e-9
FLAT_DB = 0.1
FLAT_V = 2e-3
GAIN_DB = 0.5
LEVEL_V = 20e-3
LINES = ("vbp", "vbn", "vsh", "in", "vo")


def choose_file():
    wakeup = waves.run_file("wakeup.txt")
    startup = waves.run_file("startup.txt")
    if os.path.isfile(wakeup) and os.path.isfile(startup):
        raise waves.WaveError("both wakeup.txt and startup.txt are present")
    return startup if os.path.isfile(startup) else wakeup


def first_rise(time, value, after=None):
    final = value[-1]
    if final <= 0:
        return None
    return waves.crossing(time, value, final / 2, rising=True, after=after)


def last_fall(time, value, level, start, stop=None):
    """Last fall through level after start and before stop, so a pre-charge that restarts counts once."""
    found = None
    when = waves.crossing(time, value, level, rising=False, after=start)
    while when is not None and (stop is None or when < stop):
        found = when
        when = waves.crossing(time, value, level, rising=False, after=when + 1e-15)
    return found


def settling(time, out):
    """Settled amplitude and mean, and the time from which OUT stays within bounds.

    The time is None when the end of the record is not flat.
    """
    ends, amplitude, mean = waves.sliding(time, out)
    tail = ends - waves.TONE_PERIOD >= time[-1] - LAST
    if not tail.any():
        raise waves.WaveError("no whole period fits in the last 200 ns")
    if np.min(amplitude[tail]) <= 0:
        raise waves.WaveError("OUT carries no tone at the end of the run")

    settled_amplitude = float(np.mean(amplitude[tail]))
    settled_mean = float(np.mean(mean[tail]))
    ripple_db = 20 * math.log10(np.max(amplitude[tail]) / np.min(amplitude[tail]))
    ripple_v = float(np.ptp(mean[tail]))
    flat = ripple_db <= FLAT_DB and ripple_v <= FLAT_V
    if not flat:
        print(f"{SCRIPT}: the last 200 ns are not flat ({ripple_db:.3f} dB, "
              f"{ripple_v * 1e3:.2f} mV peak to peak)", file=sys.stderr)
        return settled_amplitude, settled_mean, None

    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(amplitude / settled_amplitude)
    inside = (np.abs(gain_db) <= GAIN_DB) & (np.abs(mean - settled_mean) <= LEVEL_V)
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        raise waves.WaveError("OUT is within bounds from the first window, so no settling is seen")
    if outside[-1] == len(ends) - 1:
        raise waves.WaveError("OUT is out of bounds in the last window")
    return settled_amplitude, settled_mean, float(ends[outside[-1] + 1])


def main():
    table = waves.read_table(choose_file(), ("time", "out", "ready", "en"), ("pre",) + LINES)
    time = table["time"]
    ok = True

    t0 = first_rise(time, table["en"])
    if t0 is None:
        raise waves.WaveError("EN never rises")

    settled_amplitude, settled_mean, t_settle = settling(time, table["out"])
    if t_settle is not None:
        waves.figure("t_wake_ns", (t_settle - t0) * 1e9)
        waves.figure("settled_vpp", 2 * settled_amplitude)
        waves.figure("settled_mean_v", settled_mean)
    else:
        ok = False

    t_ready = first_rise(time, table["ready"], after=t0)
    if t_ready is None:
        print(f"{SCRIPT}: READY never rises after EN", file=sys.stderr)
        ok = False
    else:
        waves.figure("ready_ns", (t_ready - t0) * 1e9)
        if t_settle is not None:
            waves.figure("ready_margin_ns", (t_ready - t_settle) * 1e9)

    # the lines that carry the tone are read as their mean over the period around the release
    if "pre" in table:
        pre = table["pre"]
        after = time >= t0
        if not after.any() or np.max(pre[after]) <= 0:
            raise waves.WaveError("PRE never rises after EN")
        t_release = last_fall(time, pre, np.max(pre[after]) / 2, t0, t_ready)
        if t_release is None:
            raise waves.WaveError("PRE never falls after EN")
        waves.figure("release_ns", (t_release - t0) * 1e9)
        for name in LINES:
            if name in table:
                at_release = waves.period_mean(time, table[name], t_release)
                settled = waves.span_mean(time, table[name], time[-1] - LAST, time[-1])
                waves.figure(f"err_{name}_mv", (at_release - settled) * 1e3)

    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        waves.fail(SCRIPT, str(error))
