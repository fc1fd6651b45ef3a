"""THD and swing of OUT from the thd bench's record of whole tone periods."""

import math
import sys

import numpy as np

import waves

SCRIPT = "thd.py"
LEAST_PERIODS = 4
HARMONICS = (2, 3, 4, 5)


def spectrum(time, out):
    """Fundamental and harmonic amplitudes, with the number of whole periods in the record."""
    step = np.diff(time)
    if len(step) < 8 or np.ptp(step) > 1e-3 * np.mean(step):
        raise waves.WaveError("the record is not on a uniform time grid")

    span = time[-1] - time[0]
    periods = span / waves.TONE_PERIOD
    whole = round(periods)
    if abs(periods - whole) > 1e-3:
        raise waves.WaveError(f"the record spans {periods:.4f} tone periods, not a whole number")
    if whole < LEAST_PERIODS:
        raise waves.WaveError(f"the record spans {whole} periods, fewer than {LEAST_PERIODS}")

    # the last sample repeats the phase of the first, so it is left out of the transform
    samples = out[:-1]
    if len(samples) < 2 * max(HARMONICS) * whole + 1:
        raise waves.WaveError("too few samples a period for the fifth harmonic")
    bins = np.fft.rfft(samples) * 2 / len(samples)
    amplitudes = [abs(bins[k * whole]) for k in (1,) + HARMONICS]
    return amplitudes[0], amplitudes[1:]


def thd_dbc(time, out):
    fundamental, harmonics = spectrum(time, out)
    if fundamental <= 0:
        raise waves.WaveError("no 35 MHz content at OUT")
    return 20 * math.log10(math.sqrt(sum(h * h for h in harmonics)) / fundamental)


def harmonic_dbc(time, out, order):
    fundamental, harmonics = spectrum(time, out)
    if fundamental <= 0:
        raise waves.WaveError("no 35 MHz content at OUT")
    harmonic = harmonics[HARMONICS.index(order)]
    if harmonic <= 0:
        raise waves.WaveError(f"no content at harmonic {order}")
    return 20 * math.log10(harmonic / fundamental)


def main():
    table = waves.read_table(waves.run_file("thd.txt"), ("time", "out"))
    time, out = table["time"], table["out"]
    waves.figure("thd_dbc", thd_dbc(time, out))
    waves.figure("hd2_dbc", harmonic_dbc(time, out, 2))
    waves.figure("hd3_dbc", harmonic_dbc(time, out, 3))
    waves.figure("vpp_out", float(np.max(out) - np.min(out)))


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        waves.fail(SCRIPT, str(error))
