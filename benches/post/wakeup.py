"""Wake-up time, READY's margin and the bias errors at release, from the wakeup or startup run."""

import math
import os
import sys

import numpy as np

import records

SCRIPT = "wakeup.py"
LAST = 200e-9
FLAT_DB = 0.1
FLAT_V = 2e-3
GAIN_DB = 0.5
LEVEL_V = 20e-3
LINES = ("vbp", "vbn", "vsh", "in", "vo")


def choose_file():
    wakeup = records.run_file("wakeup.txt")
    startup = records.run_file("startup.txt")
    if os.path.isfile(wakeup) and os.path.isfile(startup):
        raise records.WaveError("both wakeup.txt and startup.txt are present")
    return startup if os.path.isfile(startup) else wakeup


def first_rise(time, value, after=None):
    final = value[-1]
    if final <= 0:
        return None
    return records.crossing(time, value, final / 2, rising=True, after=after)


def last_fall(time, value, level, start, stop=None):
    """Last fall through level after start and before stop, so a pre-charge that restarts counts once."""
    found = None
    when = records.crossing(time, value, level, rising=False, after=start)
    while when is not None and (stop is None or when < stop):
        found = when
        when = records.crossing(time, value, level, rising=False, after=when + 1e-15)
    return found


def settling(time, out):
    """Settled amplitude and mean, and the time from which OUT stays within bounds.

    The time is None when the end of the record is not flat.
    """
    ends, amplitude, mean = records.sliding(time, out)
    tail = ends - records.TONE_PERIOD >= time[-1] - LAST
    if not tail.any():
        raise records.WaveError("no whole period fits in the last 200 ns")
    if np.min(amplitude[tail]) <= 0:
        raise records.WaveError("OUT carries no tone at the end of the run")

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
        raise records.WaveError("OUT is within bounds from the first window, so no settling is seen")
    if outside[-1] == len(ends) - 1:
        raise records.WaveError("OUT is out of bounds in the last window")
    return settled_amplitude, settled_mean, float(ends[outside[-1] + 1])


def main():
    table = records.read_table(choose_file(), ("time", "out", "ready", "en"), ("pre",) + LINES)
    time = table["time"]
    ok = True

    t0 = first_rise(time, table["en"])
    if t0 is None:
        raise records.WaveError("EN never rises")

    settled_amplitude, settled_mean, t_settle = settling(time, table["out"])
    if t_settle is not None:
        records.figure("t_wake_ns", (t_settle - t0) * 1e9)
        records.figure("settled_vpp", 2 * settled_amplitude)
        records.figure("settled_mean_v", settled_mean)
    else:
        ok = False

    t_ready = first_rise(time, table["ready"], after=t0)
    if t_ready is None:
        print(f"{SCRIPT}: READY never rises after EN", file=sys.stderr)
        ok = False
    else:
        records.figure("ready_ns", (t_ready - t0) * 1e9)
        if t_settle is not None:
            records.figure("ready_margin_ns", (t_ready - t_settle) * 1e9)

    # the lines that carry the tone are read as their mean over the period around the release
    if "pre" in table:
        pre = table["pre"]
        after = time >= t0
        if not after.any() or np.max(pre[after]) <= 0:
            raise records.WaveError("PRE never rises after EN")
        t_release = last_fall(time, pre, np.max(pre[after]) / 2, t0, t_ready)
        if t_release is None:
            raise records.WaveError("PRE never falls after EN")
        records.figure("release_ns", (t_release - t0) * 1e9)
        for name in LINES:
            if name in table:
                at_release = records.period_mean(time, table[name], t_release)
                settled = records.span_mean(time, table[name], time[-1] - LAST, time[-1])
                records.figure(f"err_{name}_mv", (at_release - settled) * 1e3)

    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except records.WaveError as error:
        records.fail(SCRIPT, str(error))
