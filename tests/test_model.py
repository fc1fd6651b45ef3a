"""Tests of the behavioural model and its command bench's readers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import dultra_model as dm
from model import run as bench
from model import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

KT4 = 4 * dm.BOLTZMANN * 300.0


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute floor of 1e-12, which would pass any femtofarad or picoamp."""
    return pytest.approx(expected, rel=rel, abs=abs)


# RC network with a known answer

def rc_response(freq, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def test_band_edge_of_rc_lowpass():
    freq = np.logspace(3, 9, 1201)
    magnitude = 20 * np.log10(np.abs(rc_response(freq, 1e3, 1e-9)))
    edge = dm.band_edge(freq, magnitude, magnitude[0])
    # exactly 3 dB down, as the ac testbench measures it, lies just below 1/(2 pi R C)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert edge == approx(corner * math.sqrt(10**0.3 - 1), rel=1e-4)
    assert dm.band_edge(freq, magnitude, magnitude[0], drop_db=10 * math.log10(2)) == approx(corner, rel=1e-4)


def test_band_edge_takes_the_upper_edge_of_a_band():
    freq = np.logspace(4, 10, 1201)
    s = 2j * np.pi * freq
    high_pass = s * 1e-7 / (1 + s * 1e-7)
    low_pass = 1 / (1 + s * 1e-9)
    magnitude = 20 * np.log10(np.abs(high_pass * low_pass))
    edge = dm.band_edge(freq, magnitude, magnitude.max())
    assert edge == approx(1 / (2 * math.pi * 1e-9), rel=0.02)


def test_band_edge_takes_the_last_fall():
    freq = np.logspace(6, 9, 301)
    notch = np.where((freq > 2e7) & (freq < 3e7), -10.0, 0.0)
    roll_off = 20 * np.log10(np.abs(1 / (1 + 1j * freq / 2e8)))
    edge = dm.band_edge(freq, notch + roll_off, 0.0)
    assert edge == approx(2e8, rel=0.02)


def test_band_edge_fails_without_a_fall():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(ValueError):
        dm.band_edge(freq, np.zeros_like(freq), 0.0)


def test_band_edge_fails_on_a_nan():
    freq = np.logspace(6, 9, 31)
    magnitude = -np.arange(31.0)
    magnitude[5] = np.nan
    with pytest.raises(ValueError):
        dm.band_edge(freq, magnitude, 0.0)


def test_noise_of_rc_over_a_band():
    resistance, capacitance = 10e3, 10e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.linspace(1e5, 1e8, 20001)
    density = np.sqrt(KT4 * resistance) * np.abs(1 / (1 + 1j * freq / corner))
    low, high = 1e6, 5e6
    expected = math.sqrt(KT4 * resistance * corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert dm.integrate_band(freq, density, low, high) == approx(expected, rel=1e-3)


def test_noise_of_rc_towards_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.linspace(0, 2000 * corner, 200001)
    density = np.sqrt(KT4 * resistance) / np.sqrt(1 + (freq / corner) ** 2)
    rms = dm.integrate_band(freq, density, 0, freq[-1], points=200001)
    assert rms == approx(math.sqrt(KT4 / 4 / capacitance), rel=2e-3)


def test_noise_band_outside_the_data_fails():
    freq = np.linspace(17.5e6, 52.5e6, 36)
    with pytest.raises(ValueError):
        dm.integrate_band(freq, np.ones_like(freq), 10e6, 52.5e6)


def test_noise_integration_fails_on_a_nan():
    freq = np.linspace(17.5e6, 52.5e6, 36)
    density = np.ones_like(freq)
    density[3] = np.nan
    with pytest.raises(ValueError):
        dm.integrate_band(freq, density, 17.5e6, 52.5e6)


# Cascoded stage

IDEAL_CASCODE = dm.Cascode(gm=1e12, gmbs=0.0, gds=0.0)


def ideal_front_end(**changes):
    element = dm.Element(c0=47e-12, c_bond=0.0, rm=1e15, lm=0.0, cm=1e-30)
    values = dict(
        element=element, r_on=0.0, c_sel_in=0.0, c_sel_element=0.0, rf=1200.0, cf=0.3e-12,
        gm1=1e9, gds1=0.0, c_gs1=0.0, c_gd1=0.0, gm_bleed=0.0, gds_bleed=0.0, c_n1=0.0,
        input_cascode=IDEAL_CASCODE, gm2=0.0, gds2=1e-3, c_p1=0.0, load_cascode=dm.Cascode(0.0, 0.0, 1e-3),
        c_d1=0.0, gm3=1e12, gds3=0.0, c_gs3=0.0, gm4=0.0, gds4=0.0, c_vo=0.0,
        gm5=0.0, g_in=0.0, c_in=0.0, r_oe=0.0, c_out=3.2e-12, g_out=0.0,
    )
    values.update(changes)
    return dm.FrontEnd(**values)


def test_cascode_known_answers():
    cascode = dm.Cascode(gm=10e-3, gmbs=1e-3, gds=1e-3)
    assert cascode.conductance() == approx(12e-3, rel=1e-12)
    assert cascode.feedthrough(0.0) == approx(1e-3, rel=1e-12)
    assert cascode.drain_load(0.0) == approx(1e-3, rel=1e-12)


def test_cascode_gate_coupling_adds_gm_on_the_gate_share():
    # a line of 10 pF seen through 0.1 pF: k = 0.01 at every frequency
    freq = np.logspace(4, 9, 51)
    line = dm.LineCoupling(c_gd=0.1e-12, freq=freq, impedance=1 / (2j * np.pi * freq * 10e-12))
    s = 2j * np.pi * 35e6
    cascode = dm.Cascode(10e-3, 1e-3, 1e-3, coupling=line)
    assert cascode.feedthrough(s) == approx(1e-3 + 10e-3 * 0.01)
    assert cascode.drain_load(s) == approx(1e-3 + s * 0.1e-12 * 0.99 + 10e-3 * 0.01, rel=1e-6)
    assert dm.Cascode(10e-3, 1e-3, 1e-3).feedthrough(s) == approx(1e-3)


def single_cascode_front_end(cascode, gds1=2e-3, **changes):
    """M1 and the input cascode alone on D1: the load side is cut off and the follower's gate is free."""
    return ideal_front_end(gds1=gds1, input_cascode=cascode, gds2=1e-3, load_cascode=dm.Cascode(0.0, 0.0, 0.0),
                           **changes)


def test_d1_sees_a_cascode_without_gm_as_two_conductances_in_series():
    front_end = single_cascode_front_end(dm.Cascode(gm=0.0, gmbs=0.0, gds=2e-3))
    assert front_end.d1_admittance(2j * np.pi * 1.0) == approx(1e-3, rel=1e-9)


def test_d1_sees_the_cascode_divide_its_source_conductance():
    # a source node of 2 mS against 12 mS of cascode leaves gds 2/14 at D1, and M1's current 12/14
    front_end = single_cascode_front_end(dm.Cascode(gm=10e-3, gmbs=1e-3, gds=1e-3), gm1=30e-3)
    s = 2j * np.pi * 1.0
    assert front_end.d1_admittance(s) == approx(1e-3 * 2 / 14, rel=1e-9)
    assert front_end.transconductance(s) == approx(30e-3 * 12 / 14, rel=1e-9)


# Capacitors between two signal nodes

def test_drain_source_coupling_of_a_cascode_adds_to_its_gds():
    # 50 fF from D1 to N1 is in parallel with the cascode's gds, so D1 sees (gds + sC) y / (y + g + sC)
    s = 2j * np.pi * 35e6
    cascode = dm.Cascode(gm=10e-3, gmbs=1e-3, gds=1e-3)
    front_end = single_cascode_front_end(cascode, couplings={("d1", "n1"): 50e-15})
    through = 1e-3 + s * 50e-15
    assert front_end.d1_admittance(s) == approx(through * 2e-3 / (2e-3 + 11e-3 + through), rel=1e-9)
    # counted as grounded at both ends, D1 would carry eight times the capacitance
    grounded = single_cascode_front_end(cascode, c_d1=50e-15, c_n1=50e-15)
    assert grounded.d1_admittance(s).imag > 7 * front_end.d1_admittance(s).imag


def test_drain_source_coupling_of_an_ideal_cascode_drops_out():
    # the current through 0.2 pF from D1 into a held N1 comes back up the cascode; the load
    # leaves 0.5 mS at D1
    s = 2j * np.pi * 35e6
    bare = ideal_front_end(gm1=30e-3)
    coupled = ideal_front_end(gm1=30e-3, couplings={("d1", "n1"): 0.2e-12})
    grounded = ideal_front_end(gm1=30e-3, c_d1=0.2e-12)
    assert bare.stage_gain(s) == approx(-60.0, rel=1e-9)
    assert coupled.stage_gain(s) == approx(bare.stage_gain(s), rel=1e-9)
    assert grounded.stage_gain(s) == approx(-30e-3 / (0.5e-3 + s * 0.2e-12), rel=1e-9)


@pytest.mark.parametrize("pair", [("d1", "n1"), ("n1", "d1")])
def test_a_coupling_reads_the_same_whichever_way_round(pair):
    s = 2j * np.pi * 35e6
    reference = realistic_front_end(couplings={("d1", "n1"): 40e-15})
    front_end = realistic_front_end(couplings={pair: 40e-15})
    assert front_end.open_loop_gain(s) == approx(reference.open_loop_gain(s), rel=1e-12)


def test_in_to_n1_coupling_is_m1_gate_drain_capacitance():
    s = 2j * np.pi * 35e6
    coupled = realistic_front_end(couplings={("in", "n1"): 12e-15})
    widened = realistic_front_end(c_gd1=0.08e-12 + 12e-15)
    assert coupled.open_loop_gain(s) == approx(widened.open_loop_gain(s), rel=1e-9)
    assert coupled.input_admittance(s) == approx(widened.input_admittance(s), rel=1e-9)


def test_d1_to_vo_coupling_is_the_follower_gate_source_capacitance():
    s = 2j * np.pi * 35e6
    coupled = realistic_front_end(couplings={("d1", "vo"): 35e-15})
    widened = realistic_front_end(c_gs3=0.3e-12 + 35e-15)
    assert coupled.open_loop_gain(s) == approx(widened.open_loop_gain(s), rel=1e-9)
    assert coupled.d1_admittance(s) == approx(widened.d1_admittance(s), rel=1e-9)


def test_in_to_d1_coupling_feeds_forward_and_loads_in_by_the_stage_gain():
    # ideal cascode and follower, 0.5 mS at D1: V_D1 = -(gm1 - sC) / (g + sC), and IN sees sC (1 - V_D1)
    s = 2j * np.pi * 35e6
    capacitance = 3e-15
    bare = ideal_front_end(gm1=30e-3)
    coupled = ideal_front_end(gm1=30e-3, couplings={("in", "d1"): capacitance})
    gain = -(30e-3 - s * capacitance) / (0.5e-3 + s * capacitance)
    assert coupled.stage_gain(s) == approx(gain, rel=1e-9)
    assert coupled.input_admittance(s) - bare.input_admittance(s) == approx(s * capacitance * (1 - gain), rel=1e-9)


def test_n1_to_p1_coupling_against_the_node_equations():
    s = 2j * np.pi * 35e6
    front_end = realistic_front_end(couplings={("n1", "p1"): 49e-15})
    y = s * 49e-15
    matrix, rhs = nodal_matrix(realistic_front_end(), s)
    matrix[0, 0] += y
    matrix[1, 1] += y
    matrix[0, 1] -= y
    matrix[1, 0] -= y
    n1, p1, d1, vo = np.linalg.solve(matrix, rhs)
    assert front_end.stage_gain(s) == approx(d1, rel=1e-9)
    assert front_end.open_loop_gain(s) == approx(-vo, rel=1e-9)


@pytest.mark.parametrize("couplings", [{("in", "in"): 1e-15}, {("d1", "vdd"): 1e-15}, {("d1",): 1e-15},
                                       {("d1", "n1"): -1e-15}, {("d1", "n1"): float("nan")}])
def test_a_coupling_off_the_signal_nodes_fails(couplings):
    with pytest.raises(ValueError):
        ideal_front_end(couplings=couplings)


def realistic_front_end(**changes):
    values = dict(
        gm1=30e-3, gds1=1.2e-3, c_gs1=0.3e-12, c_gd1=0.08e-12,
        gm_bleed=19e-3, gds_bleed=0.12e-3, c_n1=0.8e-12,
        input_cascode=dm.Cascode(gm=12.5e-3, gmbs=1.2e-3, gds=0.76e-3),
        gm2=8.2e-3, gds2=0.45e-3, c_p1=0.9e-12,
        load_cascode=dm.Cascode(gm=8.3e-3, gmbs=2.0e-3, gds=0.22e-3),
        c_d1=0.35e-12, gm3=31e-3, gds3=1.7e-3, c_gs3=0.3e-12, gm4=35e-3, gds4=0.55e-3, c_vo=0.6e-12,
        r_oe=20.0, g_out=1 / 310e3, cf=1.8e-12,
    )
    values.update(changes)
    return ideal_front_end(**values)


def nodal_matrix(front_end, s):
    """The stage's node equations for 1 V on IN, as a matrix and its right-hand side."""
    fe = front_end
    y_gate = 1 / (fe.r_oe + 1 / (fe.g_out + s * fe.c_out))
    y_f = 1 / fe.rf + s * fe.cf
    mc, m2c = fe.input_cascode, fe.load_cascode
    # unknowns N1, P1, D1, VO; each row sums the currents leaving its node
    matrix = np.zeros((4, 4), dtype=complex)
    rhs = np.zeros(4, dtype=complex)
    # N1: M1's drain, the bleed, the junctions, M1's gate-drain capacitance and the cascode's source
    matrix[0, 0] = fe.gds1 + fe.gds_bleed + s * (fe.c_n1 + fe.c_gd1) + mc.gm + mc.gmbs + mc.gds
    matrix[0, 2] = -mc.gds
    rhs[0] = -(fe.gm1 - s * fe.c_gd1)
    # P1: the load and the load cascode's source
    matrix[1, 1] = fe.gds2 + s * fe.c_p1 + m2c.gm + m2c.gmbs + m2c.gds
    matrix[1, 2] = -m2c.gds
    # D1: both cascodes' drains, its own capacitance and the follower's gate
    matrix[2, 0] = -(mc.gm + mc.gmbs + mc.gds)
    matrix[2, 1] = -(m2c.gm + m2c.gmbs + m2c.gds)
    matrix[2, 2] = mc.gds + m2c.gds + s * fe.c_d1 + s * fe.c_gs3
    matrix[2, 3] = -s * fe.c_gs3
    # VO: the follower's source, the sink, the output gate, and Rf with Cf to ground, as the open
    # loop is taken
    matrix[3, 2] = -(fe.gm3 + s * fe.c_gs3)
    matrix[3, 3] = fe.gm3 + s * fe.c_gs3 + fe.gds3 + fe.gds4 + s * fe.c_vo + y_gate + y_f
    return matrix, rhs


def nodal_stage(front_end, s):
    """V_N1, V_P1, V_D1 and V_VO for 1 V on IN."""
    return np.linalg.solve(*nodal_matrix(front_end, s))


@pytest.mark.parametrize("frequency", [1e5, 35e6, 300e6])
def test_cascoded_stage_against_its_node_equations(frequency):
    front_end = realistic_front_end()
    s = 2j * np.pi * frequency
    n1, p1, d1, vo = nodal_stage(front_end, s)
    assert front_end.stage_gain(s) == approx(d1, rel=1e-9)
    assert front_end.n1_gain(s) == approx(n1, rel=1e-9)
    assert front_end.open_loop_gain(s) == approx(-vo, rel=1e-9)


@pytest.mark.parametrize("frequency", [35e6, 300e6])
def test_input_sees_m1_gate_drain_capacitance_against_n1(frequency):
    front_end = realistic_front_end()
    s = 2j * np.pi * frequency
    n1 = nodal_stage(front_end, s)[0]
    own = front_end.input_admittance(s) - front_end.source_admittance(s)
    assert own == approx(s * 0.3e-12 + s * 0.08e-12 * (1 - n1), rel=1e-9)


def test_cascoded_stage_gain_at_low_frequency():
    # gm1 / (gds_c (gds1 + gds_bleed) / g_c + gds_2c gds2 / g_2c), with M1's current less N1's share
    front_end = realistic_front_end()
    s = 2j * np.pi * 1.0
    g_n1, g_p1 = 1.2e-3 + 0.12e-3, 0.45e-3
    g_c, g_2c = 12.5e-3 + 1.2e-3 + 0.76e-3, 8.3e-3 + 2.0e-3 + 0.22e-3
    r_out = 1 / (0.76e-3 * g_n1 / (g_n1 + g_c) + 0.22e-3 * g_p1 / (g_p1 + g_2c))
    expected = 30e-3 * g_c / (g_n1 + g_c) * r_out
    assert -front_end.stage_gain(s).real == approx(expected, rel=1e-6)


def test_transimpedance_with_infinite_gain_is_the_feedback_network():
    front_end = ideal_front_end()
    freq = np.array([1e6, 35e6, 100e6])
    expected = 1200 / np.abs(1 + 2j * np.pi * freq * 1200 * 0.3e-12)
    assert np.abs(front_end.transimpedance(freq)) == approx(expected, rel=1e-5)


def test_transimpedance_with_finite_gain_and_input_capacitance():
    # the load's 2 mS behind a cascode of 2 mS and no gm leave 1 mS at D1, so A = 40
    front_end = ideal_front_end(gm1=40e-3, gds2=2e-3, load_cascode=dm.Cascode(0.0, 0.0, 2e-3))
    freq = np.array([1e3, 35e6])
    s = 2j * np.pi * freq
    z_f = 1200 / (1 + s * 1200 * 0.3e-12)
    expected = z_f * 40 / (1 + 40 + z_f * s * 47e-12)
    assert np.abs(front_end.transimpedance(freq)) == approx(np.abs(expected), rel=1e-4)
    assert 20 * np.log10(np.abs(front_end.transimpedance(1e3))) == approx(
        20 * np.log10(1200 * 40 / 41), abs=1e-3)


def test_series_switch_and_output_gate_divide_as_expected():
    base = ideal_front_end()
    switched = ideal_front_end(r_on=5.0, r_oe=20.0)
    freq = 35e6
    s = 2j * np.pi * freq
    share = 1 / (1 + 5.0 * s * 47e-12)
    gate = 1 / (1 + 20.0 * s * 3.2e-12)
    assert switched.transimpedance(freq) == approx(base.transimpedance(freq) * share * gate, rel=1e-4)


def test_line_coupling_through_a_capacitive_line():
    # a line of 10 pF seen through 0.1 pF: k = 0.01 at every frequency
    freq = np.logspace(4, 9, 51)
    line = dm.LineCoupling(c_gd=0.1e-12, freq=freq, impedance=1 / (2j * np.pi * freq * 10e-12))
    s = 2j * np.pi * 35e6
    assert line.admittance(s, 0.02) == approx(s * 0.1e-12 * 0.99 + 0.02 * 0.01, rel=1e-6)
    with pytest.raises(ValueError):
        line.admittance(2j * np.pi * 5e9, 0.02)


def test_measured_admittance_of_a_capacitor_between_its_points():
    freq = np.logspace(4, 9, 6)
    hold = dm.MeasuredAdmittance(freq, 2j * np.pi * freq * 40e-12)
    s = 2j * np.pi * 35e6
    assert hold.admittance(s) == approx(s * 40e-12, rel=1e-9)
    with pytest.raises(ValueError):
        hold.admittance(2j * np.pi * 1e3)


def test_hold_adds_its_admittance_at_in():
    freq = np.logspace(4, 9, 51)
    base = ideal_front_end()
    held = ideal_front_end(hold=dm.MeasuredAdmittance(freq, 2j * np.pi * freq * 10e-12))
    s = 2j * np.pi * 35e6
    assert held.input_admittance(s) - base.input_admittance(s) == approx(s * 10e-12, rel=1e-6)


def test_line_transconductances_through_the_cascodes():
    front_end = realistic_front_end()
    s = 2j * np.pi * 35e6
    y_n1 = 1.2e-3 + 0.12e-3 + s * (0.8e-12 + 0.08e-12)
    y_p1 = 0.45e-3 + s * 0.9e-12
    g_c, g_2c = 12.5e-3 + 1.2e-3 + 0.76e-3, 8.3e-3 + 2.0e-3 + 0.22e-3
    lines = front_end.line_transconductances(s)
    assert lines["vbp"] == approx(19e-3 * g_c / (y_n1 + g_c) + 8.2e-3 * g_2c / (y_p1 + g_2c), rel=1e-9)
    assert lines["vcn"] == approx(12.5e-3 * y_n1 / (y_n1 + g_c), rel=1e-9)
    assert lines["vcp"] == approx(8.3e-3 * y_p1 / (y_p1 + g_2c), rel=1e-9)


# Noise

def quiet_lines(freq):
    return {line: np.zeros_like(freq) for line in bench.LINES}


def test_input_noise_of_voltage_noise_and_feedback_resistor():
    front_end = ideal_front_end()
    freq = np.linspace(17.5e6, 52.5e6, 36)
    s = 2j * np.pi * freq
    v_n = np.full_like(freq, 1e-9)
    i_rf = np.full_like(freq, math.sqrt(KT4 / 1200))
    sources = dm.NoiseSources(freq, v_n, i_rf, quiet_lines(freq), 27.0)
    y = s * 47e-12 + (1 + s * 1200 * 0.3e-12) / 1200
    expected = np.sqrt((1e-9 * np.abs(y)) ** 2 + KT4 / 1200)
    assert dm.input_noise(front_end, sources) == approx(expected, rel=1e-4)


def test_load_line_noise_is_referred_through_both_devices_on_it():
    # ideal cascodes pass the load's and the bleed's currents whole, so VBP counts (gm2 + gm_bleed) / gm1
    front_end = ideal_front_end(gm1=30e-3, gm2=8e-3, gm_bleed=19e-3, load_cascode=IDEAL_CASCODE, c_d1=1e-12)
    freq = np.linspace(17.5e6, 52.5e6, 36)
    s = 2j * np.pi * freq
    lines = quiet_lines(freq)
    lines["vbp"] = np.full_like(freq, 2e-9)
    sources = dm.NoiseSources(freq, np.zeros_like(freq), np.zeros_like(freq), lines, 27.0)
    y = s * 47e-12 + (1 + s * 1200 * 0.3e-12) / 1200
    expected = 2e-9 * 27e-3 / 30e-3 * np.abs(y)
    assert dm.input_noise(front_end, sources) == approx(expected, rel=1e-6)


def test_level_shift_line_noise_is_a_current_into_in():
    front_end = ideal_front_end(gm5=1e-3)
    freq = np.linspace(17.5e6, 52.5e6, 36)
    lines = quiet_lines(freq)
    lines["vsh"] = np.full_like(freq, 3e-9)
    sources = dm.NoiseSources(freq, np.zeros_like(freq), np.zeros_like(freq), lines, 27.0)
    assert dm.input_noise(front_end, sources) == approx(np.full_like(freq, 3e-12), rel=1e-9)


def write_noise_tables(folder, freq, skip=None, shift=0.0):
    names = {"amplifier": "amplifier_v", "input": "input_i", **{line: "line_v" for line in bench.LINES}}
    for name, column in names.items():
        if name == skip:
            continue
        grid = freq + (shift if name == "vcp" else 0.0)
        rows = [f" frequency {column}"] + [f" {f:.9e} 1.0e-9" for f in grid]
        (folder / f"noise_{name}.txt").write_text("\n".join(rows) + "\n")


def test_noise_sources_read_every_line(tmp_path):
    freq = np.linspace(17.5e6, 52.5e6, 36)
    write_noise_tables(tmp_path, freq)
    sources = bench.noise_sources(tmp_path, 27.0)
    assert set(sources.lines) == set(bench.LINES)
    assert sources.amplifier_v == approx(np.full(36, 1e-9))


def test_noise_sources_fail_on_a_missing_line(tmp_path):
    write_noise_tables(tmp_path, np.linspace(17.5e6, 52.5e6, 36), skip="vcn")
    with pytest.raises(spice.SimulationError):
        bench.noise_sources(tmp_path, 27.0)


def test_noise_sources_fail_on_another_frequency_grid(tmp_path):
    write_noise_tables(tmp_path, np.linspace(17.5e6, 52.5e6, 36), shift=1e3)
    with pytest.raises(spice.SimulationError):
        bench.noise_sources(tmp_path, 27.0)


# Distortion

class ResistiveLoop:
    """Every loop node on its own conductance g plus s c, with the echo current driven into OUT."""

    def __init__(self, g=1e-3, c=0.0):
        self.g, self.c = g, c

    def loop_matrix(self, s):
        return (self.g + s * self.c) * np.eye(len(dm.LOOP_NODES))

    def element_drive(self, s):
        drive = np.zeros(len(dm.LOOP_NODES), dtype=complex)
        drive[dm.LOOP_NODES.index("out")] = 1.0
        return drive


def out_polynomial(coefficients, span=0.1):
    return dm.Nonlinearity("test", "out", ({"out": 1},), coefficients, ((-span, span),))


def test_second_harmonic_of_a_square_term_into_a_conductance():
    # 0.02 Vpp is 10 mV peak; 1 mA/V^2 gives c2 A^2 / 2 = 50 nA at 2f into 1 kOhm
    distortion = dm.distortion_at_out_dbc(ResistiveLoop(), [out_polynomial([0, 0, 1e-3])], 35e6, 0.02)
    assert distortion["hd2"] == approx(20 * math.log10(5e-3), rel=1e-4)


def test_second_harmonic_sees_the_network_at_twice_the_frequency():
    loop = ResistiveLoop(c=10e-12)
    distortion = dm.distortion_at_out_dbc(loop, [out_polynomial([0, 0, 1e-3])], 35e6, 0.02)
    y2 = abs(1e-3 + 2j * math.pi * 70e6 * 10e-12)
    assert distortion["hd2"] == approx(20 * math.log10(1e-3 * 0.01 / 2 / y2), rel=1e-4)


@pytest.mark.parametrize("c3, total", [(4e-3, 1.5e-12), (-4e-3, -0.5e-12)])
def test_third_harmonic_adds_the_cube_to_the_square_through_the_second_harmonic(c3, total):
    # at 1 mV peak, V3 G = c3 A^3 / 4 + c2 A V2 with V2 = c2 A^2 / (2 G) = 0.5 uV: 1e-12 and 0.5e-12 A.
    # The next terms are a few parts in a thousand of these.
    distortion = dm.distortion_at_out_dbc(ResistiveLoop(), [out_polynomial([0, 0, 1e-3, c3])], 35e6, 0.002)
    assert 10 ** (distortion["hd3"] / 20) == approx(abs(total) / 1e-3 / 1e-3, rel=0.01)
    assert 10 ** (distortion["thd"] / 20) == approx(math.hypot(5e-4, total / 1e-6), rel=0.01)


def test_a_product_of_two_controls_is_evaluated_on_both():
    # x = out and y = -out, so c11 x y is -c11 out^2
    nonlinearity = dm.Nonlinearity("test", "out", ({"out": 1}, {"out": -1}), [[0, 0], [0, -1e-3]],
                                   ((-0.1, 0.1), (-0.1, 0.1)))
    distortion = dm.distortion_at_out_dbc(ResistiveLoop(), [nonlinearity], 35e6, 0.02)
    assert distortion["hd2"] == approx(20 * math.log10(5e-3), rel=1e-4)


def test_the_linear_terms_of_a_nonlinearity_are_dropped():
    nonlinearity = out_polynomial([1.0, 5e-3, 1e-3])
    assert list(nonlinearity.coefficients) == [0.0, 0.0, 1e-3]
    distortion = dm.distortion_at_out_dbc(ResistiveLoop(), [nonlinearity], 35e6, 0.02)
    assert distortion["hd2"] == approx(20 * math.log10(5e-3), rel=1e-4)


def test_a_swing_beyond_the_fitted_span_fails():
    with pytest.raises(dm.OutsideFit):
        dm.distortion_at_out_dbc(ResistiveLoop(), [out_polynomial([0, 0, 1e-3], span=0.009)], 35e6, 0.02)


@pytest.mark.parametrize("changes", [
    {"node": "vdd"},
    {"controls": ({"out": 1}, {"vo": 1})},
    {"controls": ({"x1": 1},)},
    {"coefficients": [0, 0, float("nan")]},
    {"span": ()},
])
def test_a_garbled_nonlinearity_fails(changes):
    fields = {"name": "test", "node": "out", "controls": ({"out": 1},), "coefficients": [0, 0, 1e-3],
              "span": ((-0.1, 0.1),), **changes}
    with pytest.raises(ValueError):
        dm.Nonlinearity(**fields)


@pytest.mark.parametrize("span", [1e9, 1e300])
def test_a_loop_that_does_not_settle_fails(span):
    # the square term's own gain round the loop is far above one, so the swing runs away
    with pytest.raises(ValueError):
        dm.distortion_at_out_dbc(ResistiveLoop(g=1e-6), [out_polynomial([0, 0, 1.0], span=span)], 35e6, 0.02)


@pytest.mark.parametrize("frequency", [1e6, 35e6, 105e6])
def test_loop_matrix_gives_the_transimpedance(frequency):
    front_end = realistic_front_end()
    s = 2j * np.pi * frequency
    out = np.linalg.solve(front_end.loop_matrix(s), front_end.element_drive(s))[dm.LOOP_NODES.index("out")]
    # the closed form leaves out what Rf and Cf feed forward from IN into VO
    assert out == pytest.approx(front_end.transimpedance(frequency), rel=2e-3)


def transfer_table(g1=30e-3, g2=0.4, g3=-5.0, lost_beyond=None):
    offset = np.arange(-60, 61) * 1e-3
    current = 2e-3 + g1 * offset + g2 * offset**2 + g3 * offset**3
    level = np.full_like(offset, 0.39)
    if lost_beyond is not None:
        level = np.where(np.abs(offset) > lost_beyond, 0.5, level)
    return {"v-sweep": list(offset), "current": list(current), "vo": list(level)}


def test_stage_polynomial_of_a_known_cubic():
    g1, g2, g3 = bench.stage_current_polynomial(transfer_table())
    assert g1 == approx(30e-3, rel=1e-6)
    assert g2 == approx(0.4, rel=1e-6)
    assert g3 == approx(-5.0, rel=1e-6)


def test_stage_polynomial_ignores_points_outside_the_window():
    assert bench.stage_current_polynomial(transfer_table(lost_beyond=30e-3))[0] == approx(30e-3, rel=1e-6)


def test_stage_polynomial_fails_where_vo_was_lost_inside_the_window():
    with pytest.raises(spice.SimulationError):
        bench.stage_current_polynomial(transfer_table(lost_beyond=10e-3))


def test_stage_polynomial_fails_on_a_falling_current():
    with pytest.raises(spice.SimulationError):
        bench.stage_current_polynomial(transfer_table(g1=-30e-3))


def test_stage_polynomial_fails_without_its_columns():
    table = transfer_table()
    del table["current"]
    with pytest.raises(spice.SimulationError):
        bench.stage_current_polynomial(table)


def test_stage_polynomial_fails_when_the_sweep_misses_zero():
    table = transfer_table()
    table["v-sweep"] = [value + 0.5e-3 for value in table["v-sweep"]]
    with pytest.raises(spice.SimulationError):
        bench.stage_current_polynomial(table)


# Sequencer timeline, settling and the pulse-echo train

SEQUENCER = dm.Sequencer(pre_cycles=3, settle_cycles=2, ready_cycles=2, sync_flops=2)


def test_timeline_counts_whole_cycles_from_the_first_edge_after_bias_ok():
    timeline = SEQUENCER.timeline(0.0, 10e-9, clock_phase=5e-9)
    assert timeline["on"] == approx(80e-9)
    assert timeline["release"] == approx(155e-9)
    assert timeline["oe"] == approx(205e-9)
    assert timeline["ready"] == approx(255e-9)


def test_timeline_waits_for_the_next_edge_when_awake_on_an_edge():
    timeline = SEQUENCER.timeline(0.0, 30e-9, clock_phase=5e-9)
    assert timeline["on"] == approx(105e-9)


def test_sequencer_counts_are_read_from_the_rtl():
    sequencer = bench.read_sequencer()
    text = (ROOT / "rtl" / "dultra_seq.sv").read_text()
    assert f"PRE_CYCLES = {sequencer.pre_cycles}" in text
    assert f"SETTLE_CYCLES = {sequencer.settle_cycles}" in text
    assert f"READY_CYCLES = {sequencer.ready_cycles}" in text
    assert sequencer.sync_flops >= 2


def test_sequencer_counts_from_a_small_module(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module s #(parameter int PRE_CYCLES = 4, parameter int SETTLE_CYCLES = 3,\n"
                   "parameter int READY_CYCLES = 1) (); logic [2:0] reset_sync; endmodule\n")
    assert bench.read_sequencer(rtl) == dm.Sequencer(4, 3, 1, 3)


def test_sequencer_without_counts_fails(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module dultra_seq; logic [1:0] reset_sync; endmodule\n")
    with pytest.raises(spice.SimulationError):
        bench.read_sequencer(rtl)


def linear_line(error, tau, slope_db_per_volt=-100.0):
    offsets = np.linspace(-0.2, 0.2, 41)
    return dm.BiasLine("vbp", tau, error, offsets, slope_db_per_volt * offsets)


def test_settling_of_one_line_has_its_closed_form():
    # -4 dB when OE rises, so within 1 dB after tau ln 4
    line = linear_line(0.04, 100e-9)
    timeline = {"release": 100e-9, "oe": 110e-9}
    times = np.arange(0, 1e-6, 0.1e-9)
    gain = dm.gain_error_after_en(times, timeline, [line])
    settle = dm.settled_from(times, gain)
    assert settle == approx(110e-9 + 100e-9 * math.log(4), abs=0.2e-9)


def test_settling_is_held_back_by_the_output_gate():
    line = linear_line(0.001, 100e-9)
    timeline = {"release": 100e-9, "oe": 150e-9}
    times = np.arange(0, 1e-6, 0.1e-9)
    settle = dm.settled_from(times, dm.gain_error_after_en(times, timeline, [line]))
    assert settle == approx(150e-9, abs=0.2e-9)


def test_line_outside_its_table_counts_as_unsettled():
    # the table's edge reads -0.8 dB, so only the range check keeps 0.8 V from passing at once
    line = linear_line(0.8, 100e-9, slope_db_per_volt=-4.0)
    timeline = {"release": 0.0, "oe": 0.0}
    times = np.arange(0, 1e-6, 0.1e-9)
    settle = dm.settled_from(times, dm.gain_error_after_en(times, timeline, [line]))
    assert settle == approx(100e-9 * math.log(4), abs=0.2e-9)


def test_two_lines_add_their_gain_errors():
    # -3 dB and +0.5 dB at OE: the sum is within 1 dB once 2.5 exp(-t / tau) is, t = tau ln 2.5
    falling = linear_line(0.03, 100e-9)
    rising = linear_line(-0.005, 100e-9)
    timeline = {"release": 0.0, "oe": 0.0}
    times = np.arange(0, 1e-6, 0.1e-9)
    settle = dm.settled_from(times, dm.gain_error_after_en(times, timeline, [falling, rising]))
    assert settle == approx(100e-9 * math.log(2.5), abs=0.2e-9)


def test_settled_from_takes_the_last_excursion():
    times = np.arange(10) * 1.0
    early = np.array([5, 0, 0, 3, 0, 0, 0, 0, 0, 0.0])
    late = np.array([0, 0, 0, 3, 0, 0, 5, 0, 0, 0.0])
    assert dm.settled_from(times, early) == 4.0
    assert dm.settled_from(times, late) == 7.0


def test_settled_from_fails_if_never_settled():
    times = np.arange(5) * 1.0
    with pytest.raises(ValueError):
        dm.settled_from(times, np.array([0, 0, 0, 0, 2.0]))


def test_earliest_received_rounds_up_to_the_next_echo():
    assert dm.earliest_received(212.4e-9, 2.5e-9) == approx(212.5e-9)
    assert dm.earliest_received(212.5e-9, 2.5e-9) == approx(212.5e-9)
    assert dm.earliest_received(210.1e-9, 2.5e-9) == approx(212.5e-9)


def test_train_reports_the_latest_of_its_earliest_echoes_in_either_order():
    records = [{"earliest": 200e-9}, {"earliest": 225e-9}, {"earliest": 210e-9}]
    assert dm.latest_earliest(records) == 225e-9
    assert dm.latest_earliest(list(reversed(records))) == 225e-9


def test_train_without_transmits_fails():
    with pytest.raises(ValueError):
        dm.latest_earliest([])


def test_train_spans_a_whole_clock_period_of_phases():
    line = linear_line(0.0, 100e-9)
    earliest, records = dm.run_train(dm.PulseEchoTrain(), SEQUENCER, 10e-9, [line])
    phases = np.mod([record["phase"] for record in records], 25e-9)
    assert np.ptp(phases) > 20e-9
    # OE follows EN by bias_ok, up to one period to the first edge, then 2 + 3 + 2 cycles
    assert earliest == approx(dm.earliest_received(10e-9 + 8 * 25e-9, 2.5e-9), abs=2.6e-9)
    assert min(record["settle"] for record in records) >= 10e-9 + 7 * 25e-9 - 0.3e-9


def test_loop_recovery_slews_then_settles():
    loop = dm.LoopRecovery(in_error=-0.06, drive=0.6, rf=1000.0, c_in=50e-12, a0=40.0, tau=2e-9)
    assert loop.slew_time == approx((0.06 - 0.6 / 40) * 1000 * 50e-12 / 0.6)
    error = loop.output_error(np.array([0.0, loop.slew_time + loop.tau]))
    assert np.isnan(error[0])
    # IN low leaves VO high
    assert error[1] == approx(0.6 * math.exp(-1))


def test_loop_recovery_within_its_linear_range_does_not_slew():
    # 5 mV at IN against the 6 mV that 0.6 V of drive covers at a gain of 100
    loop = dm.LoopRecovery(in_error=0.005, drive=0.6, rf=1000.0, c_in=50e-12, a0=100.0, tau=2e-9)
    assert loop.slew_time == 0.0
    assert loop.output_error(np.array([0.0, 2e-9])) == approx([-0.5, -0.5 * math.exp(-1)])


# Wake-up run

def wake_table(vdd=1.8, releases=(100e-9,), ok_rise=30e-9, values=None):
    """wake.txt as read_table gives it: pre high from 40 ns to each release, bias_ok ramping up at ok_rise."""
    time = np.arange(0, 300e-9, 1e-9)
    pre = np.zeros_like(time)
    start = 40e-9
    for release in releases:
        pre = np.where((time >= start) & (time < release), vdd, pre)
        start = release + 40e-9
    ok = np.clip((time - ok_rise) / 2e-9 + 0.5, 0, 1) * vdd
    table = {"time": list(time), "v(pre)": list(pre), "v(bias_ok)": list(ok)}
    for name in ("in", "vo", *bench.LINES):
        column = (values or {}).get(name, lambda t: np.full_like(t, 0.5))
        table[f"v({bench.WAKE_COLUMNS[name]})"] = list(column(time))
    return table


def test_ok_delay_interpolates_the_rise_after_en():
    # bias_ok crosses half the supply exactly at 30 ns
    assert bench.ok_delay(wake_table(ok_rise=30e-9), 1.8, 20e-9) == approx(10e-9, abs=1e-15)


def test_ok_delay_fails_without_a_rise_after_en():
    with pytest.raises(spice.SimulationError):
        bench.ok_delay(wake_table(ok_rise=10e-9), 1.8, 20e-9)


def test_wake_errors_are_read_against_the_ready_levels():
    # each line ramps at its own rate, so a value read at the wrong time or with a swapped sign shows
    rates = {"vbp": 1e6, "vbn": -2e6, "vcp": 3e6, "vcn": -4e6, "vsh": 5e6, "in": 6e6, "vo": -7e6}
    values = {name: (lambda t, rate=rate: 0.5 + rate * t) for name, rate in rates.items()}
    levels = {name: 0.5 for name in rates}
    errors = bench.wake_errors(wake_table(releases=(99.5e-9,), values=values), levels, 1.8, 200e-9)
    # pre falls through half the supply halfway between the samples at 99 and 100 ns
    assert errors["release"] == approx(99.5e-9, abs=1e-15)
    for line in bench.LINES:
        assert errors[f"{line}_oe"] == approx(rates[line] * 200e-9, rel=1e-9)
    for name in ("in", "vo"):
        assert errors[f"{name}_release"] == approx(rates[name] * (99.5e-9 + bench.SETTLE_GUARD), rel=1e-9)


def test_wake_run_with_two_releases_fails():
    levels = {name: 0.5 for name in ("in", "vo", *bench.LINES)}
    with pytest.raises(spice.SimulationError):
        bench.wake_errors(wake_table(releases=(100e-9, 200e-9)), levels, 1.8, 250e-9)


def test_wake_run_ending_before_oe_fails():
    levels = {name: 0.5 for name in ("in", "vo", *bench.LINES)}
    with pytest.raises(spice.SimulationError):
        bench.wake_errors(wake_table(), levels, 1.8, 400e-9)


def test_wake_run_without_a_line_fails():
    table = wake_table()
    del table["v(xafe.vcn)"]
    levels = {name: 0.5 for name in ("in", "vo", *bench.LINES)}
    with pytest.raises(spice.SimulationError):
        bench.wake_errors(table, levels, 1.8, 200e-9)


# Bias lines

def test_line_time_constants_of_rc_lines():
    freq = np.logspace(4, np.log10(2e9), 400)
    taus = {"vbp": 200e-9, "vbn": 150e-9, "vcp": 1e-9, "vcn": 6e-9, "vsh": 100e-9}
    table = {"frequency": list(freq)}
    for line, tau in taus.items():
        impedance = rc_response(freq, 10e3, tau / 10e3)
        table[f"{line}_real"], table[f"{line}_imag"] = list(impedance.real), list(impedance.imag)
    result = bench.line_time_constants(table)
    # the band edge lies exactly 3 dB down, a hair below the RC corner
    for line, tau in taus.items():
        assert result[line] == approx(tau / math.sqrt(10**0.3 - 1), rel=2e-3)


def test_line_time_constants_fail_without_a_line():
    freq = np.logspace(4, 9, 100)
    table = {"frequency": list(freq)}
    impedance = rc_response(freq, 10e3, 1e-12)
    for line in ("vbp", "vbn", "vsh"):
        table[f"{line}_real"], table[f"{line}_imag"] = list(impedance.real), list(impedance.imag)
    with pytest.raises(spice.SimulationError):
        bench.line_time_constants(table)


def test_sensitivity_table_must_be_complete():
    with pytest.raises(spice.SimulationError):
        bench.read_sensitivities((CASES / "forced_missing_line.log").read_text())


def test_sensitivity_table_fails_on_an_unreadable_number():
    text = (CASES / "forced_sensitivity.log").read_text() + "gain vbp 0.02 nan?\n"
    with pytest.raises(spice.SimulationError):
        bench.read_sensitivities(text)


def test_sensitivity_table_is_relative_to_the_unforced_line():
    table = bench.read_sensitivities((CASES / "forced_sensitivity.log").read_text())
    assert list(table["vbp"]["offsets"]) == [-0.01, 0.0, 0.01]
    assert list(table["vbp"]["gain"]) == approx([-0.06, 0.0, 0.06])
    assert list(table["vbn"]["level"]) == approx([0.002, 0.0, -0.002])
    assert list(table["vcn"]["gain"]) == approx([-0.02, 0.0, 0.02])


def test_usable_range_stops_where_the_gain_first_leaves_6_db():
    offsets = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])
    gain = np.array([-20.0, -5.0, -1.0, 0.0, 2.0, 7.0, 1.0])
    assert offsets[bench.usable_range(offsets, gain)].tolist() == [-0.2, -0.1, 0.0, 0.1]
    backwards = offsets[::-1]
    assert backwards[bench.usable_range(backwards, gain[::-1])].tolist() == [0.1, 0.0, -0.1, -0.2]


# Devices and capacitors found in the netlist

LVT = "sky130_fd_pr__nfet_01v8_lvt"


def fingers_netlist(change=None):
    text = (CASES / "fingers.spice").read_text()
    if change:
        old, new = change
        assert old in text
        text = text.replace(old, new)
    return spice.read_subcircuits(text, "fingers.spice")


def schematic_netlist():
    text = "".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in ("dultra_core", "dultra_oe"))
    return spice.read_subcircuits(text, "schematic")


def test_fingers_group_into_one_device_whichever_way_round():
    circuit = bench.locate(fingers_netlist())
    assert [(finger.instance, finger.reversed) for finger in circuit.fingers["m1"]] == [
        ("xafe.xcore.x0", False), ("xafe.xcore.x1", True), ("xafe.xcore.x2", False)]
    assert [finger.instance for finger in circuit.fingers["mb"]] == ["xafe.xcore.x4"]
    assert circuit.fingers["mb"][0].reversed and not circuit.fingers["m2"][0].reversed
    assert circuit.fingers["m3"][0].reversed and circuit.fingers["m2c"][0].reversed
    assert {name: len(fingers) for name, fingers in circuit.fingers.items()} == {
        "m1": 3, "mc": 1, "mb": 1, "m2": 1, "m2c": 1, "m3": 1, "m4": 1, "m5": 1, "tg_n": 1, "tg_p": 1}


def test_schematic_gives_each_device_as_one_instance():
    circuit = bench.locate(schematic_netlist())
    for name, fingers in circuit.fingers.items():
        assert len(fingers) == 1 and not fingers[0].reversed, name
    assert circuit.fingers["m1"][0].vector("gm") == "@m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert circuit.fingers["tg_p"][0].vector("gm") == "@m.xafe.xoe.xtg_p.msky130_fd_pr__pfet_01v8[gm]"
    assert circuit.resistor_ends == {"rf_in": "@c.xafe.xcore.xrf.xc0.c0[capacitance]",
                                     "rf_vo": "@c.xafe.xcore.xrf.xc1.c0[capacitance]"}


def test_reversed_finger_reads_as_the_same_device():
    # ngspice's values for one finger drawn both ways round, at the same bias
    values = spice.read_values((CASES / "reversed_finger.log").read_text())
    forward = bench.Circuit({"m1": [bench.Finger("xa", LVT)]}, {}, {})
    backward = bench.Circuit({"m1": [bench.Finger("xb", LVT, reversed=True)]}, {}, {})
    for parameter in bench.DEVICE_PARAMETERS:
        assert bench.OperatingPoint(values, backward).device("m1", parameter) == approx(
            bench.OperatingPoint(values, forward).device("m1", parameter), rel=1e-9), parameter
    assert bench.OperatingPoint(values, backward).device("m1", "vgs") == approx(0.69943584572, rel=1e-9)
    assert bench.OperatingPoint(values, backward).device("m1", "capbd") == approx(1.3838182036e-15, rel=1e-9)


def test_operating_point_sums_the_fingers():
    fingers = [bench.Finger("xa", LVT), bench.Finger("xb", LVT, reversed=True), bench.Finger("xc", LVT)]
    circuit = bench.Circuit({"m1": fingers}, {}, {})
    values = {}
    for scale, finger in zip((1, 2, 4), fingers):
        path = f"@m.{finger.instance}.m{LVT}"
        values.update({f"{path}[gm]": scale * 1e-3, f"{path}[capbd]": scale * 1e-15,
                       f"{path}[capbs]": scale * 8e-15, f"{path}[cgdo]": scale * 64e-15})
    op = bench.OperatingPoint(values, circuit)
    assert op.device("m1", "gm") == approx(7e-3)
    assert op.device("m1", "capbd") == approx(21e-15)
    assert op.device("m1", "capbs") == approx(42e-15)
    with pytest.raises(spice.SimulationError):
        op.device("m1", "cgso")


def test_voltages_come_from_the_first_finger_seen_from_its_source():
    circuit = bench.Circuit({"m1": [bench.Finger("xb", LVT, reversed=True), bench.Finger("xa", LVT)]}, {}, {})
    path = f"@m.xb.m{LVT}"
    op = bench.OperatingPoint({f"{path}[vgs]": 0.4, f"{path}[vds]": -0.3, f"{path}[vbs]": -0.4}, circuit)
    assert op.device("m1", "vgs") == approx(0.7)
    assert op.device("m1", "vds") == approx(0.3)
    assert op.device("m1", "vbs") == approx(-0.1)


def element_names(group):
    return {key: [vector.split(".")[-1].split("[")[0] for vector in vectors] for key, vectors in group.items()}


def test_core_wiring_is_grounded_or_couples_two_signal_nodes():
    circuit = bench.locate(fingers_netlist())
    assert element_names(circuit.wiring) == {"cw_out": ["cw_out"]}
    # FB to VSS loads VO; IN to FB is the feedback network's, VO to FB one node, VBP to VDD no signal's
    assert element_names(circuit.core_wiring) == {"in": ["cw8"], "vo": ["cw7"], "n1": [], "d1": ["cw1"],
                                                  "p1": ["cw4"]}
    assert element_names(circuit.couplings) == {("d1", "n1"): ["cw2"], ("d1", "p1"): ["cw3"],
                                                ("in", "n1"): ["cw5"], ("d1", "vo"): ["cw9"],
                                                ("n1", "p1"): ["cw10"]}


def test_core_wiring_sums_by_node_and_pair():
    circuit = bench.locate(fingers_netlist(("Cw4 VDD p1", "Cw4 VDD p1 1.5e-13\nCw12 d1 n1")))
    values = {f"@c.xafe.xcore.cw{index}[capacitance]": 2.0**index * 1e-15 for index in range(13)}
    op = bench.OperatingPoint(values, circuit)
    assert op.core_wiring("d1") == approx(2e-15)
    assert op.core_wiring("p1") == approx(16e-15)
    assert op.core_wiring("n1") == 0.0
    assert op.couplings()[("d1", "n1")] == approx(4e-15 + 4096e-15)
    assert op.couplings()[("n1", "p1")] == approx(1024e-15)


def test_core_without_a_signal_net_fails():
    element = spice.Element("cw0", ["in", "vss", "1e-15"], {})
    subcircuits = {"dultra_core": spice.Subcircuit("dultra_core", ["in", "fb", "vo"], [element])}
    with pytest.raises(spice.SimulationError):
        bench.core_wiring_probes(subcircuits)


def test_schematic_core_has_no_wiring():
    circuit = bench.locate(schematic_netlist())
    op = bench.OperatingPoint({}, circuit)
    assert all(op.core_wiring(node) == 0.0 for node in ("in", "n1", "d1", "p1", "vo"))
    assert op.couplings() == {}


def test_feedback_resistor_ends_follow_its_terminals():
    values = {"@c.xafe.xcore.x12.x0.xc0.c0[capacitance]": 1e-15, "@c.xafe.xcore.x12.x0.xc1.c0[capacitance]": 2e-15}
    op = bench.OperatingPoint(values, bench.locate(fingers_netlist()))
    assert op.capacitor("rf_in") == 2e-15 and op.capacitor("rf_vo") == 1e-15
    turned = bench.locate(fingers_netlist(("X12 FB IN VSS", "X12 IN FB VSS")))
    op = bench.OperatingPoint(values, turned)
    assert op.capacitor("rf_in") == 1e-15 and op.capacitor("rf_vo") == 2e-15


@pytest.mark.parametrize("change", [
    ("X12 FB IN VSS sky130_fd_pr__res_high_po_1p41 l=4.4", ""),
    ("X12 FB IN VSS sky130_fd_pr__res_high_po_1p41 l=4.4",
     "X12 FB IN VSS sky130_fd_pr__res_high_po_1p41 l=4.4\nX13 IN FB VSS sky130_fd_pr__res_high_po w=1.41 l=4.4"),
])
def test_feedback_resistor_missing_or_doubled_fails(change):
    with pytest.raises(spice.SimulationError):
        bench.locate(fingers_netlist(change))


@pytest.mark.parametrize("change", [
    ("X9 IN VSH VDD VDD sky130_fd_pr__pfet_01v8", "X9 IN VSH VDD VDD sky130_fd_pr__pfet_01v8_hvt"),
    ("Xtg_p OUT oe_bar VO VDD", "Xtg_p OUT oe_buf VO VDD"),
])
def test_missing_device_fails(change):
    with pytest.raises(spice.SimulationError):
        bench.locate(fingers_netlist(change))


@pytest.mark.parametrize("change", [
    # a load finger from D1, a follower finger on the wrong body, a doubled finger
    ("X5 p1 VBP VDD VDD", "X5 d1 VBP VDD VDD"),
    ("X7 VO d1 VDD VO", "X7 VO d1 VDD VSS"),
    ("X8 VO VBN VSS VSS sky130_fd_pr__nfet_01v8", "X8 VO VBN VSS VSS sky130_fd_pr__nfet_01v8 m=2"),
])
def test_ambiguous_finger_fails(change):
    with pytest.raises(spice.SimulationError):
        bench.locate(fingers_netlist(change))


@pytest.mark.parametrize("change", [
    ("X0 n1 IN VSS VSS", "X0 n1 IN VSS"),
    ("X3 d1 VCN n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45", "X3 ad=1.45"),
    ("Cw2 d1 n1 4.3e-14", "Cw2 d1 4.3e-14"),
    (".ends dultra_oe", ""),
    ("Cw5 IN n1 1.2e-14", "Rw5 IN n1 12"),
    ("X11 IN FB sky130_fd_pr__cap_mim_m3_1", "X11 IN FB dultra_oe"),
])
def test_garbled_netlist_fails(change):
    with pytest.raises(spice.SimulationError):
        bench.locate(fingers_netlist(change))


def test_continuation_before_any_line_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_subcircuits("+ w=5\n.subckt a b\n.ends\n", "t.spice")


def test_missing_cell_fails():
    subcircuits = fingers_netlist()
    del subcircuits["dultra_oe"]
    with pytest.raises(spice.SimulationError):
        bench.locate(subcircuits)


# Probes

def single_circuit():
    """One finger for each device, named after it, and one capacitor for each wiring entry."""
    fingers = {name: [bench.Finger(f"x{name}", device.model)] for name, device in bench.DEVICES.items()}
    wiring = {name: [f"@c.{name}[capacitance]"] for name in bench.WIRING}
    ends = {name: f"@c.{name}[capacitance]" for name in bench.RESISTOR_ENDS}
    nodes = sorted(set(bench.CORE_SIGNALS.values()))
    core_wiring = {node: [f"@c.c{node}[capacitance]"] for node in nodes}
    couplings = {("d1", "n1"): ["@c.cd1n1[capacitance]"], ("d1", "p1"): ["@c.cd1p1[capacitance]"]}
    return bench.Circuit(fingers, wiring, ends, core_wiring, couplings)


def test_ready_probes_print_every_node_finger_parameter_and_passive():
    circuit = bench.locate(fingers_netlist())
    lines = bench.ready_probes(circuit)
    assert all(line.startswith("print ") for line in lines)
    text = " ".join(lines)
    for name in bench.NODES:
        assert bench.node_vector(name) in text
    for fingers in circuit.fingers.values():
        for finger in fingers:
            for parameter in bench.DEVICE_PARAMETERS:
                assert finger.vector(parameter) in text
    for path in bench.CAPACITORS.values():
        assert f"@c.{path}[capacitance]" in text
    for vector in [*circuit.resistor_ends.values(), *circuit.core_wiring["d1"], *circuit.couplings[("n1", "p1")]]:
        assert vector in text


def test_wake_probes_write_every_column():
    (line,) = bench.wake_probes()
    assert line.startswith("wrdata wake.txt ")
    assert line.split()[2:] == [f"v({node})" for node in bench.WAKE_COLUMNS.values()]


def test_deck_gets_its_probes_in_place_of_the_marker():
    text = "title\n.include benches/lib/cmut.spice\n.control\nop\n* probes\n.endc\n.end\n"
    deck = spice.render_deck(text, "t.sp", ["/h.spice"], {"vdd": 1.8}, ["print v(a)"]).splitlines()
    assert deck[:3] == ["title", ".include /h.spice", ".param vdd=1.8"]
    assert f".include {ROOT / 'benches/lib/cmut.spice'}" in deck
    assert "print v(a)" in deck and "* probes" not in deck


def test_deck_without_the_marker_fails_when_probes_are_given():
    with pytest.raises(spice.SimulationError):
        spice.render_deck("title\n.end\n", "t.sp", [], {}, ["print v(a)"])


def test_model_decks_hold_the_probe_marker():
    for deck in ("ready.sp", "wake.sp"):
        assert spice.PROBE_MARKER in (spice.DECKS / deck).read_text().splitlines()


def device_vector(name, parameter):
    return single_circuit().fingers[name][0].vector(parameter)


def test_operating_point_fails_on_a_missing_probe():
    op = bench.OperatingPoint({device_vector("m1", "gm"): 0.03}, single_circuit())
    assert op.device("m1", "gm") == 0.03
    with pytest.raises(spice.SimulationError):
        op.device("m1", "gds")


def test_gate_capacitance_negates_the_intrinsic_term():
    op = bench.OperatingPoint({device_vector("m1", "cgs"): -2e-13, device_vector("m1", "cgso"): 5e-14},
                              single_circuit())
    assert op.gate_capacitance("m1", "s") == approx(2.5e-13)


def synthetic_op(values):
    """Every probe at zero except the given ones, keyed as (device, parameter), node or capacitor name."""
    circuit = single_circuit()
    probes = {bench.node_vector(name): 0.0 for name in bench.NODES}
    for line in bench.ready_probes(circuit):
        probes.update({vector: 0.0 for vector in line.split()[1:]})
    for key, value in values.items():
        if isinstance(key, tuple):
            probes[device_vector(*key)] = value
        elif key in bench.NODES:
            probes[bench.node_vector(key)] = value
        elif key in bench.CAPACITORS:
            probes[f"@c.{bench.CAPACITORS[key]}[capacitance]"] = value
        else:
            probes[f"@c.{key}[capacitance]"] = value
    return bench.OperatingPoint(probes, circuit)


def test_block_levels_add_the_gate_loads_on_each_line():
    op = synthetic_op({"vbp": 0.75, "vcn": 0.89, ("m2", "cgg"): 2e-12, ("mb", "cgg"): 3e-12,
                       ("mb", "cgdo"): 0.1e-12, ("mc", "cgg"): 0.12e-12})
    levels = bench.block_levels(op)
    assert levels["v_vbp"] == 0.75 and levels["v_vcn"] == 0.89
    assert levels["c_gate_vbp"] == approx(5.1e-12)
    assert levels["c_gate_vcn"] == approx(0.12e-12)


def test_front_end_takes_each_capacitance_from_its_node():
    # powers of two, so every sum names exactly the terms that went into it
    unit = 1e-15
    op = synthetic_op({
        ("m1", "gm"): 30e-3, ("m3", "gm"): 31e-3, ("tg_n", "gds"): 0.02, ("tg_p", "gds"): 0.03,
        ("m1", "capbd"): 1 * unit, ("mb", "capbd"): 2 * unit, ("mc", "capbs"): 4 * unit,
        ("mc", "cgso"): 8 * unit, "cn1": 16 * unit,
        ("mc", "capbd"): 32 * unit, ("m2c", "capbd"): 64 * unit, ("m3", "cgdo"): 128 * unit, "cd1": 256 * unit,
        ("m2", "capbd"): 512 * unit, ("m2c", "capbs"): 1024 * unit, ("m2c", "cgs"): -2048 * unit,
        "cp1": 4096 * unit, "cd1n1": 8192 * unit, "cd1p1": 16384 * unit,
        ("m1", "cgd"): -3 * unit, ("m1", "cgdo"): 5 * unit,
    })
    omega = 2 * np.pi * bench.CENTRE
    network = {"sel_through_real": 0.5, "sel_through_imag": 0.0, "sel_from_in_real": 0.5,
               "sel_from_in_imag": omega * 2e-12, "sel_through_el_real": -0.5, "sel_through_el_imag": 0.0,
               "sel_from_el_real": 0.5, "sel_from_el_imag": omega * 3e-12,
               "feedback_real": 1 / 1200, "feedback_imag": omega * 1.8e-12}
    parts = {"C0": 44e-12, "Cbond": 1e-12, "Rm": 1e3, "Lm": 4.7e-6, "Cm": 4.4e-12, "Cload": 3.2e-12, "Rload": 310e3}
    freq = np.logspace(4, 9, 11)
    lines = (freq, {line: np.full(11, 100.0 + 0j) for line in bench.LINES})
    hold = (freq, 2j * np.pi * freq * 1e-12)
    front_end = bench.front_end_from(op, network, parts, lines, hold)
    assert front_end.c_n1 == approx(31 * unit)
    assert front_end.c_d1 == approx(480 * unit)
    assert front_end.c_p1 == approx(7680 * unit)
    assert front_end.c_gd1 == approx(8 * unit)
    assert front_end.couplings == {("d1", "n1"): approx(8192 * unit), ("d1", "p1"): approx(16384 * unit)}
    assert front_end.r_on == approx(2.0)
    assert front_end.rf == approx(1200.0)
    assert front_end.cf == approx(1.8e-12)
    assert front_end.c_sel_in == approx(2e-12)
    assert front_end.c_sel_element == approx(3e-12)
    assert front_end.r_oe == approx(20.0)


def test_front_end_takes_the_follower_output_and_input_capacitances():
    unit = 1e-15
    op = synthetic_op({
        ("m1", "gm"): 30e-3, ("m3", "gm"): 31e-3, ("tg_n", "gds"): 0.02, ("tg_p", "gds"): 0.03,
        ("m3", "capbd"): 1 * unit, ("m4", "capbd"): 2 * unit, "cw_vo": 8 * unit,
        ("tg_n", "capbs"): 16 * unit, ("tg_p", "capbs"): 32 * unit, ("tg_n", "cgso"): 64 * unit,
        ("tg_p", "cgso"): 128 * unit, "rf_vo": 256 * unit,
        ("m5", "capbd"): 512 * unit, "cw_in": 1024 * unit, "rf_in": 2048 * unit,
        "cw_out": 4096 * unit, ("tg_n", "capbd"): 8192 * unit, ("tg_p", "capbd"): 16384 * unit,
        ("tg_n", "cgdo"): 32768 * unit, ("tg_p", "cgdo"): 65536 * unit,
        ("m1", "cgs"): -3 * unit, ("m1", "cgb"): -5 * unit, ("m3", "cgso"): 7 * unit, ("m3", "cgbo"): 11 * unit,
        "cvo": 131072 * unit, "cin": 262144 * unit,
    })
    omega = 2 * np.pi * bench.CENTRE
    network = {f"{name}_{part}": 1.0 for name in ("sel_through", "sel_from_in", "sel_through_el", "sel_from_el")
               for part in ("real", "imag")}
    network.update({"feedback_real": 1 / 1200, "feedback_imag": omega * 1.8e-12})
    parts = {"C0": 44e-12, "Cbond": 1e-12, "Rm": 1e3, "Lm": 4.7e-6, "Cm": 4.4e-12, "Cload": 3.2e-12, "Rload": 310e3}
    freq = np.logspace(4, 9, 11)
    front_end = bench.front_end_from(op, network, parts, (freq, {line: np.ones(11) for line in bench.LINES}),
                                     (freq, np.ones(11)))
    assert front_end.c_vo == approx((507 + 131072) * unit)
    assert front_end.c_in == approx((3584 + 262144) * unit)
    assert front_end.c_out == approx(3.2e-12 + 126976 * unit)
    assert front_end.c_gs1 == approx(8 * unit)
    assert front_end.c_gs3 == approx(18 * unit)
    assert front_end.g_out == approx(1 / 310e3)


def test_front_end_fails_on_a_negative_feedback_resistance():
    op = synthetic_op({("m1", "gm"): 30e-3, ("m3", "gm"): 31e-3, ("tg_n", "gds"): 0.02})
    network = {f"{name}_{part}": 1.0 for name in ("sel_through", "sel_from_in", "sel_through_el", "sel_from_el")
               for part in ("real", "imag")}
    network.update({"feedback_real": -1 / 1200, "feedback_imag": 1e-4})
    parts = {"C0": 44e-12, "Cbond": 1e-12, "Rm": 1e3, "Lm": 4.7e-6, "Cm": 4.4e-12, "Cload": 3.2e-12, "Rload": 310e3}
    freq = np.logspace(4, 9, 11)
    with pytest.raises(spice.SimulationError):
        bench.front_end_from(op, network, parts, (freq, {line: np.ones(11) for line in bench.LINES}),
                             (freq, np.ones(11)))


def test_bench_parts_are_read_from_the_shared_library():
    parts = bench.read_bench_parts()
    assert parts["C0"] == approx(44e-12)
    assert parts["Lm"] == approx(4.7e-6)
    assert parts["Rload"] == approx(310e3)


def test_bench_parts_fail_on_a_missing_value(tmp_path):
    path = tmp_path / "cmut.spice"
    path.write_text(".subckt cmut_element PIN\nC0 PIN 0 44p\n.ends\n")
    with pytest.raises(spice.SimulationError):
        bench.read_bench_parts(path)


# Readers: missing or garbled input must fail

def test_read_values_takes_name_number_lines():
    values = spice.read_values("zt35_dbohm = 61.02\nnot a value\n@m.x[gm] = 2.0e-02\nv(xafe.in) = 6.6e-01\n")
    assert values == {"zt35_dbohm": 61.02, "@m.x[gm]": 0.02, "v(xafe.in)": 0.66}


def test_require_fails_on_a_missing_value():
    with pytest.raises(spice.SimulationError):
        spice.require(spice.read_values((CASES / "ready_no_zt.log").read_text()), ["zt35_dbohm"], "ready.sp")


def test_log_with_an_error_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log((CASES / "ready_error.log").read_text(), "ready.sp")


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_read_table_fails_on_a_garbled_table():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "wake_garbled.txt")
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "wake_short_row.txt")


def test_command_without_its_environment_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_figures_that_are_not_numbers_fail():
    values = {"zt35_error_db": float("nan")}
    with pytest.raises(spice.SimulationError):
        bench.check_figures(values)


# Follower and D1 curves from follower.txt

class SwingPoint:
    """The READY levels that follower.txt is read against."""
    levels = {"in": 0.666, "vo": 0.386, "d1": 0.938}

    def node(self, name):
        return self.levels[name]


class SwingFrontEnd:
    def __init__(self, gm3=30e-3):
        self.gm3, self.gds3, self.gds4 = gm3, 1.5e-3, 0.5e-3

    def transconductance(self, s):
        return 0.1

    def d1_admittance(self, s):
        return 74e-6


FOLLOWER_TERMS = {(1, 0): 30e-3, (0, 1): -2e-3, (2, 0): 0.2, (1, 1): -0.05, (3, 0): -1.5, (0, 2): 4e-3}
D1_TERMS = (74e-6, 30e-6, -20e-6)


def swing_table(drop=None, x_range=(-0.1, 0.08), y_range=(-0.35, 0.45)):
    op = SwingPoint.levels
    x, y = np.meshgrid(np.linspace(*x_range, 37), np.linspace(*y_range, 33))
    x, y = x.ravel(), y.ravel()
    current = -0.2e-3 + sum(value * x**i * y**j for (i, j), value in FOLLOWER_TERMS.items())
    vo = op["vo"] + y
    d1 = vo + (op["d1"] - op["vo"]) + x
    swing = d1 - op["d1"]
    conductance = sum(value * swing ** (k + 1) for k, value in enumerate(D1_TERMS))
    offset = -conductance / 0.1
    # one point where the servo lost VO, whose current must not enter the fit
    offset[0], current[0] = 0.05, 1.0
    table = {"current": current, "v(large_vo)": vo, "v(large_in)": op["in"] + offset, "v(xlarge_core.d1)": d1}
    if drop:
        del table[drop]
    return {name: list(values) for name, values in table.items()}


def test_follower_curve_recovers_its_terms_and_leaves_out_the_linear_ones():
    nonlinearity = bench.follower_nonlinearity(swing_table(), SwingPoint(), SwingFrontEnd())
    assert nonlinearity.node == "vo"
    assert nonlinearity.controls == ({"d1": 1, "vo": -1}, {"vo": 1})
    for (i, j), value in FOLLOWER_TERMS.items():
        assert nonlinearity.coefficients[i, j] == approx(value if i + j >= 2 else 0.0, rel=1e-6, abs=1e-9)


def test_d1_curve_is_the_stage_current_read_against_d1_and_drawn_from_it():
    nonlinearity = bench.d1_nonlinearity(swing_table(), SwingPoint(), SwingFrontEnd(), (28e-3, 0.0, 0.0))
    assert nonlinearity.node == "d1"
    assert nonlinearity.coefficients[2] == approx(-D1_TERMS[1], rel=1e-6)
    assert nonlinearity.coefficients[3] == approx(-D1_TERMS[2], rel=1e-6)


def test_follower_curve_fails_on_a_slope_far_from_the_ready_point():
    with pytest.raises(spice.SimulationError, match="gm"):
        bench.follower_nonlinearity(swing_table(), SwingPoint(), SwingFrontEnd(gm3=60e-3))


@pytest.mark.parametrize("drop", ["current", "v(xlarge_core.d1)"])
def test_follower_curve_fails_without_a_column(drop):
    with pytest.raises(spice.SimulationError, match="no column"):
        bench.follower_nonlinearity(swing_table(drop=drop), SwingPoint(), SwingFrontEnd())


def test_follower_curve_fails_when_the_sweep_misses_the_window():
    with pytest.raises(spice.SimulationError, match="window"):
        bench.follower_nonlinearity(swing_table(y_range=(-0.1, 0.45)), SwingPoint(), SwingFrontEnd())


def test_follower_curve_fails_on_a_value_that_is_not_a_number():
    table = swing_table()
    table["current"][5] = float("nan")
    with pytest.raises(spice.SimulationError, match="not a number"):
        bench.follower_nonlinearity(table, SwingPoint(), SwingFrontEnd())
