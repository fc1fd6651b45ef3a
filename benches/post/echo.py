"""Transimpedance of the echo bursts in the function run, selected element and the other one."""

import math
import sys

import numpy as np

import waves

SCRIPT = "echo.py"
THRESHOLD = 0.01
LEAST_PERIODS = 4


def bursts(time, current):
    """Start and end of each stretch where |current| exceeds 1 % of its peak."""
    size = np.abs(current)
    peak = np.max(size)
    if peak <= 0:
        return []
    level = THRESHOLD * peak
    above = size > level
    rises = list(np.nonzero(~above[:-1] & above[1:])[0])
    falls = list(np.nonzero(above[:-1] & ~above[1:])[0])
    if above[0]:
        rises.insert(0, None)
    if above[-1]:
        falls.append(None)

    def edge(index, rising):
        if index is None:
            return time[0] if rising else time[-1]
        t1, t2 = time[index], time[index + 1]
        v1, v2 = size[index], size[index + 1]
        return t1 + (level - v1) * (t2 - t1) / (v2 - v1)

    stretches = [[edge(r, True), edge(f, False)] for r, f in zip(rises, falls)]

    # a sine dips under the threshold at each zero, so join gaps shorter than half a period
    joined = []
    for start, end in stretches:
        if joined and start - joined[-1][1] < waves.TONE_PERIOD / 2:
            joined[-1][1] = end
        else:
            joined.append([start, end])
    return joined


def burst_zt(time, out, current, name):
    """Transimpedance in dBOhm over the whole periods of the first burst, less its first and last."""
    found = bursts(time, current)
    if not found:
        raise waves.WaveError(f"no burst in {name}")
    start, end = found[0]

    # the threshold trims a little from each end of the burst
    periods = math.floor((end - start) / waves.TONE_PERIOD + 0.02)
    if periods < LEAST_PERIODS:
        raise waves.WaveError(f"the first burst in {name} is {periods} periods, fewer than {LEAST_PERIODS}")
    first = start + waves.TONE_PERIOD
    out_tone = waves.tone(time, out, first, periods - 2)
    current_tone = waves.tone(time, current, first, periods - 2)
    if abs(out_tone) <= 0 or abs(current_tone) <= 0:
        raise waves.WaveError(f"no 35 MHz content during the burst in {name}")
    return 20 * math.log10(abs(out_tone) / abs(current_tone)), start


def main():
    table = waves.read_table(waves.run_file("function.txt"), ("time", "out", "iel_a", "iel_b", "ready"))
    time = table["time"]
    ok = True

    zt, start = burst_zt(time, table["out"], table["iel_a"], "iel_a")
    waves.figure("echo_zt_dbohm", zt)

    ready = table["ready"]
    t_ready = None
    if ready[-1] > 0:
        t_ready = waves.crossing(time, ready, ready[-1] / 2, rising=True)
    if t_ready is None:
        print(f"{SCRIPT}: READY never rises", file=sys.stderr)
        ok = False
    else:
        waves.figure("echo_start_ns", (start - t_ready) * 1e9)

    try:
        zt_other, _ = burst_zt(time, table["out"], table["iel_b"], "iel_b")
        waves.figure("unselected_zt_dbohm", zt_other)
    except waves.WaveError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        ok = False

    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        waves.fail(SCRIPT, str(error))
