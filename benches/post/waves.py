"""Reader and helpers for the wrdata tables that the DULTRA benches write."""

import math
import os
import sys

import numpy as np

TONE_HZ = 35e6
TONE_PERIOD = 1 / TONE_HZ


class WaveError(Exception):
    pass


def fail(script, message):
    print(f"{script}: {message}", file=sys.stderr)
    sys.exit(1)


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_table(path, required, optional=()):
    """Columns by name, with time increasing.

    The file is a header of column names and rows of numbers, as written by
    wrdata with wr_singlescale and wr_vecnames.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveError(f"{path} repeats a column name")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path} has fewer than two rows")

    data = np.array(rows)
    time = data[:, names.index("time")]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time goes backwards")

    # ngspice can write a breakpoint twice, so the later sample is kept
    keep = np.append(np.diff(time) > 0, True)
    wanted = list(required) + [name for name in optional if name in names and name not in required]
    return {name: data[keep, names.index(name)] for name in wanted}


def crossing(time, value, level, rising, after=None):
    """First time at or after `after` where value crosses level, or None."""
    above = value > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in hits:
        t1, t2 = time[index], time[index + 1]
        v1, v2 = value[index], value[index + 1]
        when = t1 + (level - v1) * (t2 - t1) / (v2 - v1)
        if after is None or when >= after:
            return when
    return None


def uniform(time, value, start, stop, per_period=256):
    """Value on a grid of per_period points per tone period, from start to stop."""
    step = TONE_PERIOD / per_period
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def tone(time, value, start, periods, per_period=256):
    """Complex 35 MHz amplitude over whole periods from start, by a one-bin DFT."""
    if periods < 1:
        raise WaveError("a DFT needs at least one whole period")
    stop = start + periods * TONE_PERIOD
    if start < time[0] or stop > time[-1] + 1e-15:
        raise WaveError("the DFT window runs off the record")
    count = periods * per_period
    grid = start + TONE_PERIOD / per_period * np.arange(count)
    samples = np.interp(grid, time, value)
    return 2 * np.sum(samples * np.exp(-2j * math.pi * TONE_HZ * grid)) / count


def sliding(time, value, per_period=256, steps_per_period=64):
    """One-period windows stepped through the record.

    Returns each window's end time, 35 MHz amplitude and mean.
    """
    grid, samples = uniform(time, value, time[0], time[-1], per_period)
    if len(grid) < per_period:
        raise WaveError("the record is shorter than one tone period")
    phase = np.exp(-2j * math.pi * np.arange(len(grid)) / per_period)
    tone_sum = np.concatenate(([0], np.cumsum(samples * phase)))
    level_sum = np.concatenate(([0], np.cumsum(samples)))
    starts = np.arange(0, len(grid) - per_period + 1, per_period // steps_per_period)
    ends = starts + per_period
    amplitude = 2 * np.abs(tone_sum[ends] - tone_sum[starts]) / per_period
    mean = (level_sum[ends] - level_sum[starts]) / per_period
    return grid[starts] + TONE_PERIOD, amplitude, mean


def period_mean(time, value, centre, per_period=256):
    """Mean over one tone period centred on a time, which is the value there for any straight trend."""
    start = centre - TONE_PERIOD / 2
    if start < time[0] or centre + TONE_PERIOD / 2 > time[-1]:
        raise WaveError("the period around the release runs off the record")
    grid = start + TONE_PERIOD / per_period * (np.arange(per_period) + 0.5)
    return float(np.mean(np.interp(grid, time, value)))


def span_mean(time, value, start, stop, per_period=256):
    """Time average between two times."""
    if start < time[0] or stop > time[-1]:
        raise WaveError("the averaging span runs off the record")
    count = max(1, int(round((stop - start) / TONE_PERIOD * per_period)))
    grid = start + (stop - start) / count * (np.arange(count) + 0.5)
    return float(np.mean(np.interp(grid, time, value)))


def figure(name, value):
    print(f"{name} = {value:.6g}")
