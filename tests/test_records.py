"""Tests of the model's long records: distortion sweeps and the echo at every depth."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import dultra_model as dm
from model import records
from model import spice

ROOT = Path(__file__).resolve().parents[1]


def approx(expected, rel=1e-6, abs=0.0):
    return pytest.approx(expected, rel=rel, abs=abs)


class ResistiveLoop:
    """Every loop node on 1 mS, with the echo current driven into OUT."""

    def loop_matrix(self, s):
        return 1e-3 * np.eye(len(dm.LOOP_NODES))

    def element_drive(self, s):
        drive = np.zeros(len(dm.LOOP_NODES), dtype=complex)
        drive[dm.LOOP_NODES.index("out")] = 1.0
        return drive


def square(span=1.0, c2=1e-3):
    return [dm.Nonlinearity("test", "out", ({"out": 1},), [0.0, 0.0, c2], ((-span, span),))]


# Distortion sweeps

def test_thd_sweep_covers_amplitudes_at_35_mhz_and_the_band_at_0v4():
    rows = records.thd_sweep(ResistiveLoop(), square())
    at_centre = [amplitude for frequency, amplitude, _ in rows if frequency == records.CENTRE]
    at_0v4 = [frequency for frequency, amplitude, _ in rows if amplitude == records.THD_VPP_OUT]
    assert at_centre == approx(list(np.arange(0.1, 0.81, 0.05)))
    assert at_0v4 == approx(list(np.arange(17.5e6, 52.6e6, 2.5e6)))
    assert len(rows) == 15 + 14


def test_thd_sweep_hd2_grows_with_the_amplitude():
    # HD2 = c2 A / (2 G): 0.01 at 0.2 V peak, so -40 dBc, and 6 dB more at twice the swing
    rows = {(frequency, amplitude): distortion for frequency, amplitude, distortion
            in records.thd_sweep(ResistiveLoop(), square(c2=0.1e-3))}
    assert 10 ** (rows[(records.CENTRE, 0.4)]["hd2"] / 20) == approx(0.01, rel=0.01)
    assert rows[(records.CENTRE, 0.8)]["hd2"] - rows[(records.CENTRE, 0.4)]["hd2"] == approx(20 * math.log10(2),
                                                                                            abs=0.1)


def test_thd_sweep_marks_points_beyond_the_fitted_swing():
    rows = records.thd_sweep(ResistiveLoop(), square(span=0.26, c2=1e-5))
    outside = sorted(amplitude for frequency, amplitude, distortion in rows if distortion is None)
    assert outside == approx([0.55, 0.6, 0.65, 0.7, 0.75, 0.8])


def test_thd_sweep_fails_when_0v4_is_beyond_the_fitted_swing():
    with pytest.raises(spice.SimulationError):
        records.thd_sweep(ResistiveLoop(), square(span=0.15))


def sweep_rows(thd_by_amplitude):
    return [(35e6, amplitude, None if thd is None else {"hd2": thd, "hd3": thd - 10, "thd": thd})
            for amplitude, thd in thd_by_amplitude] + [(20e6, 0.4, {"hd2": -30.0, "hd3": -40.0, "thd": -30.0})]


def test_crossing_is_interpolated_in_either_order():
    points = [(0.1, -60.0), (0.2, -45.0), (0.3, -35.0), (0.4, -41.0)]
    for order in (points, list(reversed(points))):
        assert records.crossing_amplitude(sweep_rows(order)) == approx(0.25)


def test_crossing_at_the_smallest_amplitude_is_zero():
    assert records.crossing_amplitude(sweep_rows([(0.1, -39.0), (0.2, -50.0)])) == 0.0


def test_crossing_beyond_the_model_is_not_a_number():
    rows = sweep_rows([(0.1, -60.0), (0.2, -50.0), (0.3, None)])
    assert math.isnan(records.crossing_amplitude(rows))
    assert records.largest_modelled_amplitude(rows) == 0.2


def test_crossing_without_the_frequency_fails():
    with pytest.raises(spice.SimulationError):
        records.crossing_amplitude([(20e6, 0.4, {"hd2": -50.0, "hd3": -60.0, "thd": -50.0})])


# Echo at every depth

SEQUENCER = dm.Sequencer(pre_cycles=3, settle_cycles=2, ready_cycles=2, sync_flops=2)
SHORT_TRAIN = dm.PulseEchoTrain(transmits=9)


def linear_line(error, tau, slope_db_per_volt=-100.0):
    offsets = np.linspace(-0.2, 0.2, 41)
    return dm.BiasLine("vbp", tau, error, offsets, slope_db_per_volt * offsets)


def train_timelines(train, ok_delay):
    return [SEQUENCER.timeline(0.0, ok_delay, clock_phase=-np.fmod(number / train.prf + train.transmit, 25e-9))
            for number in range(train.transmits)]


def test_worst_error_takes_the_largest_size_in_either_order():
    errors = np.array([[0.5, -2.0, 0.1], [-0.7, 1.0, 0.1]])
    assert list(records.worst_error(errors)) == [-0.7, -2.0, 0.1]
    assert list(records.worst_error(errors[::-1])) == [-0.7, -2.0, 0.1]
    assert np.isnan(records.worst_error(np.array([[0.1], [np.nan]]))[0])


def test_echoes_run_from_the_latest_output_gate_to_the_end_of_the_receive_window():
    arrivals = records.echo_arrivals(SHORT_TRAIN, train_timelines(SHORT_TRAIN, 10e-9))
    latest_oe = max(timeline["oe"] for timeline in train_timelines(SHORT_TRAIN, 10e-9))
    assert arrivals[0] == approx(dm.earliest_received(latest_oe, 2.5e-9), abs=1e-15)
    assert arrivals[0] >= latest_oe - 1e-15
    assert np.diff(arrivals) == approx(np.full(arrivals.size - 1, 2.5e-9), rel=1e-6)
    window = 1 / 9.9e3 - 1e-6
    assert window - 2.5e-9 < arrivals[-1] <= window


def test_echo_train_receives_from_the_settling_of_its_latest_transmit():
    # -4 dB when OE rises, so within 1 dB tau ln 4 after the latest OE over the train
    line = linear_line(0.04, 100e-9)
    arrivals, worst, received = records.echo_train(SHORT_TRAIN, SEQUENCER, 10e-9, [line], None)
    latest_oe = max(timeline["oe"] for timeline in train_timelines(SHORT_TRAIN, 10e-9))
    first, last, missed = records.received_span(arrivals, received)
    assert first == approx(dm.earliest_received(latest_oe + 100e-9 * math.log(4), 2.5e-9), abs=1e-15)
    assert last == arrivals[-1] and missed == 0
    assert worst[0] == approx(-4.0 * math.exp(-(arrivals[0] - latest_oe) / 100e-9), rel=1e-6)
    assert not received[0] and received[-1]
    earliest, _ = dm.run_train(SHORT_TRAIN, SEQUENCER, 10e-9, [line])
    assert first == approx(earliest, abs=1e-15)


def test_echo_train_outside_the_tables_fails():
    # 0.8 V on a line whose table ends at 0.2 V stays off the table for tau ln 4 after OE
    line = linear_line(0.8, 1e-6, slope_db_per_volt=-4.0)
    with pytest.raises(spice.SimulationError):
        records.echo_train(SHORT_TRAIN, SEQUENCER, 10e-9, [line], None)


def test_received_span_counts_misses_after_the_first():
    arrivals = np.arange(6) * 2.5e-9
    received = np.array([False, False, True, True, False, True])
    assert records.received_span(arrivals, received) == (5e-9, 12.5e-9, 1)
    with pytest.raises(spice.SimulationError):
        records.received_span(arrivals, np.zeros(6, dtype=bool))


# Tables

def test_tables_keep_their_headers(tmp_path):
    path = tmp_path / "thd.csv"
    sweep = [(35e6, 0.4, {"hd2": -50.1234, "hd3": -59.5, "thd": -49.6}), (35e6, 0.8, None)]
    records.write_table(path, records.THD_HEADER, records.thd_rows("tt", sweep))
    assert path.read_text().splitlines() == ["corner,frequency_mhz,amplitude_vpp,hd3_dbc", "tt,35,0.4,-59.500"]
    path = tmp_path / "total.csv"
    records.write_table(path, records.TOTAL_HEADER, records.total_rows("tt", sweep))
    assert path.read_text().splitlines() == ["corner,frequency_mhz,amplitude_vpp,hd2_dbc,hd3_dbc,thd_dbc,modelled",
                                             "tt,35,0.4,-50.123,-59.500,-49.600,1", "tt,35,0.8,,,,0"]
    path = tmp_path / "echo.csv"
    rows = records.echo_rows("ss_cold", np.array([390e-9]), np.array([-0.5]), np.array([True]))
    records.write_table(path, records.ECHO_HEADER, rows)
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    assert table[0] == ["corner", "arrival_ns", "depth_mm", "gain_error_db", "received"]
    assert table[1] == ["ss_cold", "390.0", "0.3003", "-0.5000", "1"]


def test_records_command_without_its_environment_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.records"], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
