"""Long records from the model: distortion sweeps and a pulse-echo train with an echo at every depth."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import dultra_model as dm
from .run import BAND, CENTRE, THD_VPP_OUT, environment, extract, report, simulate
from .spice import SimulationError

AMPLITUDES_VPP = np.round(np.arange(0.1, 0.8 + 1e-9, 0.05), 3)
FREQUENCIES = np.arange(BAND[0], BAND[1] + 1, 2.5e6)
THD_LIMIT_DBC = -40.0
TOLERANCE_DB = 1.0

THD_TABLE = "thd_sweep.csv"
THD_HEADER = ("corner", "frequency_mhz", "amplitude_vpp", "hd3_dbc")
# every point of the sweep, with a point outside the model's fitted swing marked and left blank
TOTAL_TABLE = "thd_total.csv"
TOTAL_HEADER = ("corner", "frequency_mhz", "amplitude_vpp", "hd2_dbc", "hd3_dbc", "thd_dbc", "modelled")
ECHO_TABLE = "echo_train.csv"
ECHO_HEADER = ("corner", "arrival_ns", "depth_mm", "gain_error_db", "received")


# Distortion against amplitude and frequency

def thd_sweep(front_end, nonlinearities):
    """(frequency, amplitude, distortion) over the amplitudes at 35 MHz and the band at 0.4 Vpp.

    The distortion is None where the swing leaves the range the model's curves were fitted on.
    """
    points = [(CENTRE, amplitude) for amplitude in AMPLITUDES_VPP]
    points += [(frequency, THD_VPP_OUT) for frequency in FREQUENCIES if not np.isclose(frequency, CENTRE)]
    rows = []
    for frequency, amplitude in sorted(points):
        try:
            distortion = dm.distortion_at_out_dbc(front_end, nonlinearities, frequency, amplitude)
        except dm.OutsideFit:
            distortion = None
        if distortion is not None and not all(np.isfinite(value) for value in distortion.values()):
            raise SimulationError("the distortion sweep holds a value that is not a number")
        rows.append((frequency, amplitude, distortion))
    if not any(np.isclose(frequency, CENTRE) and np.isclose(amplitude, THD_VPP_OUT) and distortion
               for frequency, amplitude, distortion in rows):
        raise SimulationError("the model does not reach 0.4 Vpp at 35 MHz within its fitted swing")
    return rows


def crossing_amplitude(rows, frequency=CENTRE, limit_dbc=THD_LIMIT_DBC):
    """Where THD at frequency first rises through the limit, interpolated in amplitude.

    NaN if the model's range ends first, 0 if the smallest amplitude already misses.
    """
    sweep = sorted((amplitude, distortion) for point, amplitude, distortion in rows if np.isclose(point, frequency))
    if not sweep:
        raise SimulationError(f"the sweep has no point at {frequency / 1e6:g} MHz")
    previous = None
    for amplitude, distortion in sweep:
        if distortion is None:
            return float("nan")
        if distortion["thd"] > limit_dbc:
            if previous is None:
                return 0.0
            low, below = previous
            return float(low + (limit_dbc - below) / (distortion["thd"] - below) * (amplitude - low))
        previous = (amplitude, distortion["thd"])
    return float("nan")


def largest_modelled_amplitude(rows, frequency=CENTRE):
    modelled = [amplitude for point, amplitude, distortion in rows if np.isclose(point, frequency) and distortion]
    if not modelled:
        raise SimulationError(f"no point at {frequency / 1e6:g} MHz lies within the model's fitted swing")
    return max(modelled)


# Echo at every depth

def receive_window(train):
    """EN is high from the end of one transmit to the start of the next."""
    return 1 / train.prf - train.transmit


def echo_arrivals(train, timelines):
    """Every echo on the reflectors' grid from the first that OUT passes in every transmit to the last before EN falls."""
    first = dm.earliest_received(max(timeline["oe"] for timeline in timelines), train.arrival_step)
    count = int(np.floor((receive_window(train) - first) / train.arrival_step + 1e-9)) + 1
    return first + train.arrival_step * np.arange(count)


def worst_error(errors):
    """Per echo, the gain error of largest size over the transmits (rows), NaN if any transmit has none."""
    errors = np.asarray(errors, dtype=float)
    index = np.argmax(np.abs(np.nan_to_num(errors, nan=np.inf)), axis=0)
    return errors[index, np.arange(errors.shape[1])]


def echo_train(train, sequencer, ok_delay, lines, loop, tolerance_db=TOLERANCE_DB):
    """Arrival, depth, worst gain error over the train's transmits and received flag for each echo."""
    timelines = []
    for number in range(train.transmits):
        en_time = number / train.prf + train.transmit
        timelines.append(sequencer.timeline(0.0, ok_delay, clock_phase=-np.fmod(en_time, sequencer.period)))
    arrivals = echo_arrivals(train, timelines)
    errors = np.array([dm.gain_error_after_en(arrivals, timeline, lines, loop) for timeline in timelines])
    worst = worst_error(errors)
    if not np.all(np.isfinite(worst)):
        first = arrivals[~np.isfinite(worst)][0]
        raise SimulationError(f"the echo at {first * 1e9:.1f} ns after EN lies outside the model's tables")
    received = np.abs(worst) <= tolerance_db
    return arrivals, worst, received


def received_span(arrivals, received):
    """The first and last echo received, and how many after the first are not."""
    if not np.any(received):
        raise SimulationError("no echo of the train is received")
    indices = np.nonzero(received)[0]
    missed = int(np.count_nonzero(~received[indices[0]:]))
    return float(arrivals[indices[0]]), float(arrivals[indices[-1]]), missed


# Tables

def write_table(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def thd_rows(corner, rows):
    """HD3 rows for the points the model covers."""
    return [(corner, f"{frequency / 1e6:.4g}", f"{amplitude:.3g}", f"{distortion['hd3']:.3f}")
            for frequency, amplitude, distortion in rows if distortion]


def total_rows(corner, rows):
    result = []
    for frequency, amplitude, distortion in rows:
        values = [f"{distortion[name]:.3f}" for name in ("hd2", "hd3", "thd")] if distortion else ["", "", ""]
        result.append((corner, f"{frequency / 1e6:.4g}", f"{amplitude:.3g}", *values, int(bool(distortion))))
    return result


def echo_rows(corner, arrivals, worst, received):
    return [(corner, f"{arrival * 1e9:.1f}", f"{dm.depth_mm(arrival):.4f}", f"{error:.4f}", int(flag))
            for arrival, error, flag in zip(arrivals, worst, received)]


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("not set: SIGNOFF_CORNER")
    runs = simulate(environment())
    model = extract(runs)
    folder = Path(runs.run_dir)

    sweep = thd_sweep(model.front_end, model.nonlinearities)
    write_table(folder / THD_TABLE, THD_HEADER, thd_rows(corner, sweep))
    write_table(folder / TOTAL_TABLE, TOTAL_HEADER, total_rows(corner, sweep))
    modelled = [distortion for _, _, distortion in sweep if distortion]

    train = dm.PulseEchoTrain()
    arrivals, worst, received = echo_train(train, runs.sequencer, runs.ok_delay, model.lines, model.loop)
    write_table(folder / ECHO_TABLE, ECHO_HEADER, echo_rows(corner, arrivals, worst, received))
    first, last, missed = received_span(arrivals, received)

    # the crossing is printed only where the model reaches it; the document says where it does not
    crossing = crossing_amplitude(sweep)
    report({
        "hd3_worst_dbc": max(distortion["hd3"] for distortion in modelled),
        "thd_worst_dbc": max(distortion["thd"] for distortion in modelled),
        "thd_modelled_vpp": largest_modelled_amplitude(sweep),
        **({"thd_crossing_vpp": crossing} if np.isfinite(crossing) else {}),
        "echoes": float(arrivals.size),
        "echo_first_received_ns": first * 1e9,
        "echo_last_received_ns": last * 1e9,
        "echo_last_received_mm": dm.depth_mm(last),
        "echoes_missed_after_first": float(missed),
    })
    return 0


def run():
    try:
        return main()
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
