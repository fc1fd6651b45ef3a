"""Behavioural model of the DULTRA front end: transimpedance, noise, distortion and wake-up."""

from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23
CLOCK_PERIOD = 25e-9
SOUND_SPEED = 1540.0


# Band edge and noise integration

def band_edge(freq, magnitude_db, reference_db, drop_db=3.0):
    """Last frequency where the response falls through reference - drop, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if freq.size < 2 or freq.shape != magnitude_db.shape or not np.all(np.isfinite(magnitude_db)):
        raise ValueError("band edge needs a finite response on at least two frequencies")
    level = reference_db - drop_db
    above = magnitude_db >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError(f"the response never falls through {level:.2f} dB")
    index = falls[-1]
    fraction = (magnitude_db[index] - level) / (magnitude_db[index] - magnitude_db[index + 1])
    log_f = np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index]))
    return float(np.exp(log_f))


def integrate_band(freq, density, low, high, points=2001):
    """RMS of an amplitude density (unit per root hertz) between low and high, by the trapezoid rule."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape or not np.all(np.isfinite(density)):
        raise ValueError("noise integration needs a finite density on at least two frequencies")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    grid = np.linspace(low, high, points)
    power = np.interp(grid, freq, density**2)
    return float(np.sqrt(trapezoid(power, grid)))


# Small-signal parameters

@dataclass
class Element:
    c0: float
    c_bond: float
    rm: float
    lm: float
    cm: float

    def admittance(self, s):
        return s * (self.c0 + self.c_bond) + 1 / (self.rm + s * self.lm + 1 / (s * self.cm))


def interpolate_response(freq, values, s):
    """A measured complex response at s, from its magnitude and phase against log f."""
    log_f = np.log(np.abs(s) / (2 * np.pi))
    grid = np.log(freq)
    if np.any(log_f < grid[0] - 1e-9) or np.any(log_f > grid[-1] + 1e-9):
        raise ValueError("response asked for outside its measured band")
    # both follow an RC network's response closely between points
    magnitude = np.exp(np.interp(log_f, grid, np.log(np.abs(values))))
    phase = np.interp(log_f, grid, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


@dataclass
class MeasuredAdmittance:
    freq: np.ndarray
    values: np.ndarray

    def admittance(self, s):
        return interpolate_response(self.freq, self.values, s)


@dataclass
class LineCoupling:
    """A bias line seen through a device's gate-drain capacitance.

    The drain's swing couples into the line's impedance, and the device turns the line's swing
    back into drain current, so the drain sees c_gd (1 - k) + gm k with k = s c_gd Z_line.
    """
    c_gd: float
    freq: np.ndarray
    impedance: np.ndarray

    def line_impedance(self, s):
        return interpolate_response(self.freq, self.impedance, s)

    def gate_share(self, s):
        """k: the gate's swing per volt on the drain."""
        return s * self.c_gd * self.line_impedance(s)

    def admittance(self, s, gm):
        k = self.gate_share(s)
        return s * self.c_gd * (1 - k) + gm * k


def coupling_admittance(coupling, s, gm):
    return 0 if coupling is None else coupling.admittance(s, gm)


@dataclass
class Cascode:
    """A common-gate device between a low-impedance source node and D1.

    Its drain current is gm (v_gate - v_source) + gds (v_drain - v_source) - gmbs v_source, with the
    gate on a bias line that follows the drain through the line coupling.
    """
    gm: float
    gmbs: float
    gds: float
    coupling: "LineCoupling | None" = None

    def conductance(self):
        """Seen from the source node, with the drain and the gate held."""
        return self.gm + self.gmbs + self.gds

    def feedthrough(self, s):
        """Current into the held source per volt on the drain: gds, and gm on the gate's share."""
        return self.gds + (0 if self.coupling is None else self.gm * self.coupling.gate_share(s))

    def drain_load(self, s):
        """Current out of the drain per volt on it, with the source held."""
        return self.gds + coupling_admittance(self.coupling, s, self.gm)


# the stage's nodes, solved with IN driven; IN and these are the nodes a coupling capacitor may join
STAGE_NODES = ("n1", "p1", "d1", "vo")
SIGNAL_NODES = ("in", *STAGE_NODES)


@dataclass
class FrontEnd:
    element: Element
    # selector
    r_on: float
    c_sel_in: float
    c_sel_element: float
    # feedback network
    rf: float
    cf: float
    # input device, with the bleed into N1 and the cascode onto D1
    gm1: float
    gds1: float
    c_gs1: float
    c_gd1: float
    gm_bleed: float
    gds_bleed: float
    c_n1: float
    input_cascode: Cascode
    # load, with its cascode onto D1
    gm2: float
    gds2: float
    c_p1: float
    load_cascode: Cascode
    # D1 itself, apart from the cascodes' gate-drain coupling and the follower's gate
    c_d1: float
    # follower and sink
    gm3: float
    gds3: float
    c_gs3: float
    gm4: float
    gds4: float
    c_vo: float
    # level shift and the rest of IN
    gm5: float
    g_in: float
    c_in: float
    # output gate and TGC input
    r_oe: float
    c_out: float
    g_out: float
    # hold capacitor block on IN, as measured from IN
    hold: "MeasuredAdmittance | None" = None
    # gate-drain coupling into the bias lines: bleed on N1, load on P1, sink on VO, level shift on IN
    bleed_coupling: "LineCoupling | None" = None
    load_coupling: "LineCoupling | None" = None
    sink_coupling: "LineCoupling | None" = None
    shift_coupling: "LineCoupling | None" = None
    # capacitors between two signal nodes, by node pair; the grounded ones are in the c_ terms
    couplings: dict = field(default_factory=dict)

    def __post_init__(self):
        for pair, capacitance in self.couplings.items():
            if len(pair) != 2 or pair[0] == pair[1] or not set(pair) <= set(SIGNAL_NODES):
                raise ValueError(f"coupling {pair!r} does not join two signal nodes")
            if not np.isfinite(capacitance) or capacitance < 0:
                raise ValueError(f"coupling {pair!r} of {capacitance!r} F")

    def feedback(self, s):
        return self.rf / (1 + s * self.rf * self.cf)

    def vo_admittance(self, s):
        """VO apart from the follower: the sink, the output gate, and Rf with Cf to ground."""
        y_out = self.g_out + s * self.c_out
        y_gate = 1 / (self.r_oe + 1 / y_out)
        return (self.gds3 + self.gds4 + s * self.c_vo + y_gate + 1 / self.feedback(s)
                + coupling_admittance(self.sink_coupling, s, self.gm4))

    def n1_admittance(self, s):
        """N1 without the cascode: M1, the bleed, the junctions and M1's gate-drain capacitance."""
        return (self.gds1 + self.gds_bleed + s * (self.c_n1 + self.c_gd1)
                + coupling_admittance(self.bleed_coupling, s, self.gm_bleed))

    def p1_admittance(self, s):
        return self.gds2 + s * self.c_p1 + coupling_admittance(self.load_coupling, s, self.gm2)

    # cascoded stage, solved on its nodes

    def stage_matrix(self, s):
        """Node admittances of N1, P1, D1 and VO, each row the currents leaving its node."""
        s = np.asarray(s, dtype=complex)
        n1, p1, d1, vo = range(len(STAGE_NODES))
        mc, m2c = self.input_cascode, self.load_cascode
        matrix = np.zeros(s.shape + (4, 4), dtype=complex)
        matrix[..., n1, n1] = self.n1_admittance(s) + mc.conductance()
        matrix[..., n1, d1] = -mc.feedthrough(s)
        matrix[..., p1, p1] = self.p1_admittance(s) + m2c.conductance()
        matrix[..., p1, d1] = -m2c.feedthrough(s)
        matrix[..., d1, n1] = -mc.conductance()
        matrix[..., d1, p1] = -m2c.conductance()
        matrix[..., d1, d1] = mc.drain_load(s) + m2c.drain_load(s) + s * (self.c_d1 + self.c_gs3)
        matrix[..., d1, vo] = -s * self.c_gs3
        matrix[..., vo, d1] = -(self.gm3 + s * self.c_gs3)
        matrix[..., vo, vo] = self.gm3 + s * self.c_gs3 + self.vo_admittance(s)
        for pair, capacitance in self.couplings.items():
            ends = [STAGE_NODES.index(node) for node in pair if node != "in"]
            for end in ends:
                matrix[..., end, end] += s * capacitance
            if len(ends) == 2:
                matrix[..., ends[0], ends[1]] -= s * capacitance
                matrix[..., ends[1], ends[0]] -= s * capacitance
        return matrix

    def input_drive(self, s):
        """Currents into N1, P1, D1 and VO per volt on IN: M1 and every capacitor from IN."""
        s = np.asarray(s, dtype=complex)
        drive = np.zeros(s.shape + (4,), dtype=complex)
        drive[..., STAGE_NODES.index("n1")] = -(self.gm1 - s * self.c_gd1)
        for pair, capacitance in self.couplings.items():
            if "in" in pair:
                other = pair[1] if pair[0] == "in" else pair[0]
                drive[..., STAGE_NODES.index(other)] += s * capacitance
        return drive

    def solve(self, s, currents):
        return np.linalg.solve(self.stage_matrix(s), currents[..., None])[..., 0]

    def node_gains(self, s):
        """V_N1, V_P1, V_D1 and V_VO per volt on IN, as a dict of the stage's nodes."""
        voltages = self.solve(s, self.input_drive(s))
        return {node: voltages[..., index] for index, node in enumerate(STAGE_NODES)}

    def d1_admittance(self, s):
        """D1 with IN held, every node of the stage around it."""
        s = np.asarray(s, dtype=complex)
        current = np.zeros(s.shape + (4,), dtype=complex)
        current[..., STAGE_NODES.index("d1")] = 1.0
        return 1 / self.solve(s, current)[..., STAGE_NODES.index("d1")]

    def stage_gain(self, s):
        """V_D1 / V_IN."""
        return self.node_gains(s)["d1"]

    def n1_gain(self, s):
        return self.node_gains(s)["n1"]

    def transconductance(self, s):
        """Current drawn from a held D1 per volt at IN."""
        return -self.stage_gain(s) * self.d1_admittance(s)

    def open_loop_gain(self, s):
        """A(s), positive at low frequency: VO = -A V_IN."""
        return -self.node_gains(s)["vo"]

    def line_transconductances(self, s):
        """Current drawn from a held D1 per volt on VBP, VCN and VCP."""
        s = np.asarray(s, dtype=complex)
        n1, p1, d1 = (STAGE_NODES.index(node) for node in ("n1", "p1", "d1"))
        mc, m2c = self.input_cascode, self.load_cascode
        injections = {"vbp": {n1: -self.gm_bleed, p1: -self.gm2},
                      "vcn": {d1: -mc.gm, n1: mc.gm},
                      "vcp": {d1: -m2c.gm, p1: m2c.gm}}
        y_d1 = self.d1_admittance(s)
        result = {}
        for line, injection in injections.items():
            current = np.zeros(s.shape + (4,), dtype=complex)
            for node, value in injection.items():
                current[..., node] = value
            result[line] = -self.solve(s, current)[..., d1] * y_d1
        return result

    # input and loop

    def source_admittance(self, s):
        return 1 / (self.r_on + 1 / (self.element.admittance(s) + s * self.c_sel_element))

    def input_admittance(self, s):
        """Everything from IN to ground, with each capacitor from IN against its far node's swing."""
        gains = self.node_gains(s)
        miller = s * self.c_gd1 * (1 - gains["n1"])
        for pair, capacitance in self.couplings.items():
            if "in" in pair:
                other = pair[1] if pair[0] == "in" else pair[0]
                miller = miller + s * capacitance * (1 - gains[other])
        shift = coupling_admittance(self.shift_coupling, s, self.gm5)
        hold = 0 if self.hold is None else self.hold.admittance(s)
        return (self.source_admittance(s) + s * (self.c_sel_in + self.c_gs1 + self.c_in) + self.g_in
                + miller + shift + hold)

    def input_capacitance(self, frequency=1e6):
        s = 2j * np.pi * frequency
        return float(np.imag(self.input_admittance(s)) / (2 * np.pi * frequency))

    def element_share(self, s):
        """Share of the element's current that reaches IN past the series switch."""
        y_element = self.element.admittance(s) + s * self.c_sel_element
        return 1 / (1 + self.r_on * y_element)

    def output_share(self, s):
        return 1 / (1 + self.r_oe * (self.g_out + s * self.c_out))

    def feedback_fraction(self, s):
        z_in = 1 / self.input_admittance(s)
        return z_in / (z_in + self.feedback(s))

    def transimpedance(self, freq):
        """Zt(s) from the element's current to OUT, in ohms."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        z_f = self.feedback(s)
        gain = self.open_loop_gain(s)
        z_in_node = -z_f * gain / (1 + gain + z_f * self.input_admittance(s))
        return z_in_node * self.element_share(s) * self.output_share(s)

    # the whole loop, for the distortion

    def loop_matrix(self, s):
        """Node admittances of IN, the stage's nodes and OUT, with Rf, Cf and the output gate floating."""
        s = complex(s)
        size = len(LOOP_NODES)
        index = {node: LOOP_NODES.index(node) for node in LOOP_NODES}
        matrix = np.zeros((size, size), dtype=complex)
        stage = [index[node] for node in STAGE_NODES]
        matrix[np.ix_(stage, stage)] = self.stage_matrix(s)
        matrix[stage, index["in"]] = -self.input_drive(s)

        # VO's feedback and output gate, which vo_admittance holds as grounded
        y_gate = 1 / (self.r_oe + 1 / (self.g_out + s * self.c_out))
        y_feedback = 1 / self.feedback(s)
        vo, out, node_in = index["vo"], index["out"], index["in"]
        matrix[vo, vo] += 1 / self.r_oe - y_gate
        matrix[vo, out] = -1 / self.r_oe
        matrix[vo, node_in] -= y_feedback
        matrix[out, out] = 1 / self.r_oe + self.g_out + s * self.c_out
        matrix[out, vo] = -1 / self.r_oe

        # IN: its own admittance, with M1's gate-drain, the couplings from IN and the feedback
        shift = coupling_admittance(self.shift_coupling, s, self.gm5)
        hold = 0 if self.hold is None else self.hold.admittance(s)
        matrix[node_in, node_in] = (self.source_admittance(s) + s * (self.c_sel_in + self.c_gs1 + self.c_in)
                                    + self.g_in + shift + hold + s * self.c_gd1 + y_feedback)
        matrix[node_in, index["n1"]] -= s * self.c_gd1
        matrix[node_in, vo] -= y_feedback
        for pair, capacitance in self.couplings.items():
            if "in" in pair:
                other = index[pair[1] if pair[0] == "in" else pair[0]]
                matrix[node_in, node_in] += s * capacitance
                matrix[node_in, other] -= s * capacitance
        return matrix

    def element_drive(self, s):
        """Currents into the loop's nodes per ampere of echo current in the element."""
        drive = np.zeros(len(LOOP_NODES), dtype=complex)
        drive[LOOP_NODES.index("in")] = self.element_share(complex(s))
        return drive


# Noise

@dataclass
class NoiseSources:
    """Densities on a common frequency grid: the open-loop amplifier's input voltage noise, the
    current noise into IN with Rf's far end held, and each bias line's own voltage noise."""
    freq: np.ndarray
    amplifier_v: np.ndarray
    input_i: np.ndarray
    lines: dict
    temperature_c: float


def input_noise(front_end, sources):
    """Input-referred noise current density at the element, A/rtHz, on the sources' frequencies."""
    s = 2j * np.pi * sources.freq
    kt4 = 4 * BOLTZMANN * (sources.temperature_c + 273.15)

    # lines acting on D1, referred to IN through the stage's transconductance
    v_total2 = sources.amplifier_v**2
    stage_gm = front_end.transconductance(s)
    for name, gm in front_end.line_transconductances(s).items():
        v_total2 = v_total2 + np.abs(gm / stage_gm * sources.lines[name]) ** 2

    # the sink's line acts on VO, so it is referred back through the stage
    stage = np.abs(front_end.stage_gain(s))
    v_total2 = v_total2 + (front_end.gm4 / front_end.gm3 * sources.lines["vbn"] / stage) ** 2
    y_total = front_end.input_admittance(s) + 1 / front_end.feedback(s)

    # currents into IN: Rf, the level shift and its line
    i_total2 = sources.input_i**2 + (front_end.gm5 * sources.lines["vsh"]) ** 2

    at_in2 = v_total2 * np.abs(y_total) ** 2 + i_total2
    share = np.abs(front_end.element_share(s))
    switch2 = kt4 * front_end.r_on * np.abs(front_end.element.admittance(s) + s * front_end.c_sel_element) ** 2
    return np.sqrt(at_in2 / share**2 + switch2)


# Distortion

# the whole loop's nodes, IN and OUT around the stage's
LOOP_NODES = ("in", *STAGE_NODES, "out")


class OutsideFit(ValueError):
    """The swing leaves the range a nonlinearity was fitted on."""


@dataclass
class Nonlinearity:
    """A static current into node, a polynomial in one or two control voltages.

    Each control is a weighted sum of loop nodes, such as {"d1": 1, "vo": -1} for the follower's
    VGS. coefficients[i, j] multiplies x^i y^j (coefficients[i] x^i for one control). Only the
    terms of degree two and up are kept, because the loop's matrix already holds the linear ones.
    span gives each control's fitted range about its operating point.
    """
    name: str
    node: str
    controls: tuple
    coefficients: np.ndarray
    span: tuple

    def __post_init__(self):
        coefficients = np.array(self.coefficients, dtype=float)
        if self.node not in LOOP_NODES:
            raise ValueError(f"{self.name}: no loop node {self.node!r}")
        if len(self.controls) not in (1, 2) or coefficients.ndim != len(self.controls):
            raise ValueError(f"{self.name}: {len(self.controls)} controls for a {coefficients.ndim}-D polynomial")
        if len(self.span) != len(self.controls):
            raise ValueError(f"{self.name}: one span for each control is needed")
        for control in self.controls:
            if not control or not set(control) <= set(LOOP_NODES):
                raise ValueError(f"{self.name}: control {control!r} is not on the loop's nodes")
        if not np.all(np.isfinite(coefficients)):
            raise ValueError(f"{self.name}: coefficients are not finite")
        degree = np.indices(coefficients.shape).sum(axis=0)
        self.coefficients = np.where(degree >= 2, coefficients, 0.0)

    def current(self, waveforms):
        values = [sum(weight * waveforms[node] for node, weight in control.items()) for control in self.controls]
        for value, (low, high), number in zip(values, self.span, range(len(values))):
            if value.min() < low - 1e-12 or value.max() > high + 1e-12:
                raise OutsideFit(f"{self.name}: control {number} swings {value.min():.4g} to {value.max():.4g} V, "
                                 f"outside its fitted {low:.4g} to {high:.4g} V")
        if len(values) == 1:
            return np.polynomial.polynomial.polyval(values[0], self.coefficients)
        return np.polynomial.polynomial.polyval2d(values[0], values[1], self.coefficients)


def harmonic_balance(front_end, nonlinearities, frequency, vpp_out, harmonics=3, samples=64,
                     tolerance=1e-12, iterations=200):
    """Node phasors at f, 2f and 3f for an echo tone giving vpp_out at OUT in the linear loop.

    The static nonlinearities' currents are evaluated on one period of the waveforms and fed back
    through the linear loop at each harmonic until the phasors stop moving. The DC shift is left
    out, since the loop's DC gain of several hundred holds the levels.
    """
    s = 2j * np.pi * frequency
    matrices = [front_end.loop_matrix(k * s) for k in range(1, harmonics + 1)]
    drive = front_end.element_drive(s)
    linear = np.linalg.solve(matrices[0], drive)
    out = LOOP_NODES.index("out")
    drive = drive * (vpp_out / 2 / np.abs(linear[out]))
    phasors = np.zeros((harmonics, len(LOOP_NODES)), dtype=complex)
    phasors[0] = np.linalg.solve(matrices[0], drive)

    order = np.arange(1, harmonics + 1)
    rotation = np.exp(2j * np.pi * np.outer(np.arange(samples), order) / samples)
    for _ in range(iterations):
        waveforms = np.real(rotation @ phasors)
        waves = {node: waveforms[:, index] for index, node in enumerate(LOOP_NODES)}
        injected = np.zeros((samples, len(LOOP_NODES)))
        for nonlinearity in nonlinearities:
            injected[:, LOOP_NODES.index(nonlinearity.node)] += nonlinearity.current(waves)
        currents = 2 / samples * (np.conj(rotation).T @ injected)
        currents[0] += drive
        updated = np.array([np.linalg.solve(matrix, current) for matrix, current in zip(matrices, currents)])
        if not np.all(np.isfinite(updated)):
            raise ValueError("harmonic balance diverged")
        change = np.max(np.abs(updated - phasors))
        phasors = updated
        if change <= tolerance * np.abs(phasors[0, out]):
            return {node: phasors[:, index] for index, node in enumerate(LOOP_NODES)}
    raise ValueError(f"harmonic balance did not converge in {iterations} iterations")


def distortion_at_out_dbc(front_end, nonlinearities, frequency, vpp_out):
    """HD2, HD3 and their root-sum at OUT, in dBc, for vpp_out peak to peak there."""
    out = harmonic_balance(front_end, nonlinearities, frequency, vpp_out)["out"]
    hd2, hd3 = (np.abs(out[k]) / np.abs(out[0]) for k in (1, 2))
    db = lambda ratio: float(20 * np.log10(ratio))
    return {"hd2": db(hd2), "hd3": db(hd3), "thd": db(np.hypot(hd2, hd3))}


# Wake-up

@dataclass
class Sequencer:
    pre_cycles: int
    settle_cycles: int
    ready_cycles: int
    sync_flops: int
    period: float = CLOCK_PERIOD

    def timeline(self, en_time, ok_delay, clock_phase=0.0):
        """Times of bias on, release, OE and READY for EN at en_time, with clock edges at phase + k T.

        The reset synchroniser starts at the first edge after both EN and bias_ok are high, and the
        state flops act on the edge after it.
        """
        awake = en_time + ok_delay
        first = clock_phase + np.floor((awake - clock_phase) / self.period + 1) * self.period
        edge = lambda number: first + (number - 1) * self.period
        on = edge(self.sync_flops + 1)
        release = on + self.pre_cycles * self.period
        oe = release + self.settle_cycles * self.period
        ready = oe + self.ready_cycles * self.period
        return {"on": on, "release": release, "oe": oe, "ready": ready}


@dataclass
class BiasLine:
    """A bias line off its settled level by error when OE rises, decaying with its own tau."""
    name: str
    tau: float
    error: float
    offsets: np.ndarray
    gain_db: np.ndarray

    def gain_error(self, elapsed):
        """Gain change in dB at elapsed since OE, NaN where the line lies outside its gain table."""
        error = self.error * np.exp(-np.maximum(elapsed, 0) / self.tau)
        inside = (error >= self.offsets[0]) & (error <= self.offsets[-1])
        change = np.interp(error, self.offsets, self.gain_db)
        return np.where(inside, change, np.nan)


@dataclass
class LoopRecovery:
    """IN's error at release closes by slewing through Rf, then settles with the closed loop's tau.

    While the error exceeds what the open loop's gain a0 can correct with VO's drive, VO drives
    Rf into the input capacitance at its full error.
    """
    in_error: float
    drive: float
    rf: float
    c_in: float
    a0: float
    tau: float
    level_offsets: np.ndarray = field(default_factory=lambda: np.array([0.0]))
    level_gain_db: np.ndarray = field(default_factory=lambda: np.array([0.0]))

    @property
    def slew_time(self):
        linear = self.drive / self.a0
        excess = abs(self.in_error) - linear
        if excess <= 0 or self.drive <= 0:
            return 0.0
        return excess * self.rf * self.c_in / self.drive

    def output_error(self, elapsed):
        """VO's offset at elapsed since release, NaN while slewing."""
        start = min(abs(self.in_error), self.drive / self.a0) * self.a0
        settling = np.maximum(elapsed - self.slew_time, 0)
        error = np.sign(-self.in_error) * start * np.exp(-settling / self.tau)
        return np.where(elapsed < self.slew_time, np.nan, error)

    def gain_error(self, elapsed):
        error = self.output_error(elapsed)
        inside = (error >= self.level_offsets[0]) & (error <= self.level_offsets[-1])
        change = np.interp(np.nan_to_num(error), self.level_offsets, self.level_gain_db)
        return np.where(inside, change, np.nan)


def gain_error_after_en(times, timeline, lines, loop=None):
    """Gain against settled, in dB, at times after EN; NaN while OUT is gated or a block is out of range."""
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    for line in lines:
        total = total + line.gain_error(times - timeline["oe"])
    if loop is not None:
        total = total + loop.gain_error(times - timeline["release"])
    return np.where(times >= timeline["oe"], total, np.nan)


def settled_from(times, gain_db, tolerance_db=1.0):
    """First time from which every later sample is within tolerance of settled gain."""
    times = np.asarray(times, dtype=float)
    good = np.abs(np.nan_to_num(np.asarray(gain_db, dtype=float), nan=np.inf)) <= tolerance_db
    if not good[-1]:
        raise ValueError("the gain is not within tolerance at the end of the window")
    bad = np.nonzero(~good)[0]
    return float(times[0] if bad.size == 0 else times[bad[-1] + 1])


@dataclass
class PulseEchoTrain:
    """Transmits at the PRF with EN low while the pulser fires, and a column of point reflectors
    whose echoes arrive every arrival_step after EN."""
    # 9.9 kHz is not a multiple of the clock's period, so EN lands on a new clock phase each transmit
    prf: float = 9.9e3
    transmit: float = 1e-6
    transmits: int = 99
    arrival_step: float = 2.5e-9
    window: float = 3e-6
    step: float = 0.25e-9


def earliest_received(settle, arrival_step):
    """The first echo arrival on the reflectors' grid at or after the gain has settled."""
    return float(np.ceil(settle / arrival_step - 1e-9) * arrival_step)


def run_train(train, sequencer, ok_delay, lines, loop=None, tolerance_db=1.0):
    """Per transmit, the earliest echo received within tolerance of settled gain, after EN.

    Returns the latest of these over the train, which every transmit meets whatever its clock phase,
    and the per-transmit records.
    """
    times = np.arange(0.0, train.window, train.step)
    records = []
    for number in range(train.transmits):
        en_time = number / train.prf + train.transmit
        phase = -np.fmod(en_time, sequencer.period)
        timeline = sequencer.timeline(0.0, ok_delay, clock_phase=phase)
        gain = gain_error_after_en(times, timeline, lines, loop)
        settle = settled_from(times, gain, tolerance_db)
        records.append({"phase": phase, "settle": settle,
                        "earliest": earliest_received(settle, train.arrival_step)})
    return latest_earliest(records), records


def latest_earliest(records):
    if not records:
        raise ValueError("the train has no transmits")
    return max(record["earliest"] for record in records)


def depth_mm(arrival):
    return arrival * SOUND_SPEED / 2 * 1e3
