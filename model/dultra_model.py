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

    With y_source the rest of the source node's admittance and g = gm + gmbs + gds, a current
    into the source node reaches D1 as g / (y_source + g), and D1 sees gds y_source / (y_source + g).
    """
    gm: float
    gmbs: float
    gds: float
    coupling: "LineCoupling | None" = None

    def conductance(self):
        return self.gm + self.gmbs + self.gds

    def current_gain(self, y_source):
        return self.conductance() / (y_source + self.conductance())

    def gate_transconductance(self, y_source):
        """Drain current per volt on the gate; the source node follows the gate and absorbs the rest."""
        return self.gm * y_source / (y_source + self.conductance())

    def feedthrough(self, s):
        """Current into the held source per volt on the drain: gds, and gm on the gate's share."""
        return self.gds + (0 if self.coupling is None else self.gm * self.coupling.gate_share(s))

    def drain_admittance(self, s, y_source):
        own = self.gds * y_source / (y_source + self.conductance())
        return own + coupling_admittance(self.coupling, s, self.gate_transconductance(y_source))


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

    def feedback(self, s):
        return self.rf / (1 + s * self.rf * self.cf)

    def follower_gain(self, s):
        y_out = self.g_out + s * self.c_out
        y_gate = 1 / (self.r_oe + 1 / y_out)
        y_vo = (self.gds3 + self.gds4 + s * self.c_vo + y_gate + 1 / self.feedback(s)
                + coupling_admittance(self.sink_coupling, s, self.gm4))
        return (self.gm3 + s * self.c_gs3) / (self.gm3 + s * self.c_gs3 + y_vo)

    # cascoded stage

    def n1_admittance(self, s):
        """N1 without the cascode: M1, the bleed, the junctions and M1's gate-drain capacitance."""
        return (self.gds1 + self.gds_bleed + s * (self.c_n1 + self.c_gd1)
                + coupling_admittance(self.bleed_coupling, s, self.gm_bleed))

    def p1_admittance(self, s):
        return self.gds2 + s * self.c_p1 + coupling_admittance(self.load_coupling, s, self.gm2)

    def transconductance(self, s):
        """Current drawn from D1 per volt at IN: M1's current, less what N1 keeps."""
        return (self.gm1 - s * self.c_gd1) * self.input_cascode.current_gain(self.n1_admittance(s))

    def d1_admittance(self, s):
        follower = self.follower_gain(s)
        return (self.input_cascode.drain_admittance(s, self.n1_admittance(s))
                + self.load_cascode.drain_admittance(s, self.p1_admittance(s))
                + s * self.c_d1 + s * self.c_gs3 * (1 - follower))

    def stage_gain(self, s):
        """V_D1 / V_IN."""
        return -self.transconductance(s) / self.d1_admittance(s)

    def n1_gain(self, s):
        """V_N1 / V_IN, from N1's node equation with D1 at the stage's gain."""
        y_n1 = self.n1_admittance(s)
        cascode = self.input_cascode
        drive = cascode.feedthrough(s) * self.stage_gain(s) - (self.gm1 - s * self.c_gd1)
        return drive / (y_n1 + cascode.conductance())

    def open_loop_gain(self, s):
        """A(s), positive at low frequency: VO = -A V_IN."""
        return -self.stage_gain(s) * self.follower_gain(s)

    # input and loop

    def source_admittance(self, s):
        return 1 / (self.r_on + 1 / (self.element.admittance(s) + s * self.c_sel_element))

    def input_admittance(self, s):
        """Everything from IN to ground, with M1's gate-drain capacitance against N1's swing."""
        miller = s * self.c_gd1 * (1 - self.n1_gain(s))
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

    def line_transconductances(self, s):
        """Current drawn from D1 per volt on VBP, VCN and VCP."""
        y_n1, y_p1 = self.n1_admittance(s), self.p1_admittance(s)
        bleed = self.gm_bleed * self.input_cascode.current_gain(y_n1)
        load = self.gm2 * self.load_cascode.current_gain(y_p1)
        return {
            "vbp": bleed + load,
            "vcn": self.input_cascode.gate_transconductance(y_n1),
            "vcp": self.load_cascode.gate_transconductance(y_p1),
        }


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

def third_harmonic_dbc(front_end, coefficients, frequency, amplitude):
    """HD3 of the closed loop at an output amplitude (V peak), from the stage's current polynomial.

    The stage is taken as a memoryless transconductor, i = g1 v + g2 v^2 + g3 v^3, into the linear
    load of D1, so the open loop's terms at the fundamental are a_k = -A(s) g_k / g1. The loop
    reduces them as b3/b1^3 = (a3 (1 + T) + 2 a2^2 beta) / (a1^3 (1 + T)^2). Only M1's curvature
    enters, because D1's junctions and the follower are taken as linear.
    """
    g1, g2, g3 = coefficients
    s = 2j * np.pi * frequency
    gain = front_end.open_loop_gain(s)
    a1, a2, a3 = -gain, -gain * g2 / g1, -gain * g3 / g1
    beta = front_end.feedback_fraction(s)
    loop = -a1 * beta
    ratio = (a3 * (1 + loop) + 2 * a2**2 * beta) / (a1**3 * (1 + loop) ** 2)
    return float(20 * np.log10(np.abs(ratio) * amplitude**2 / 4))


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
