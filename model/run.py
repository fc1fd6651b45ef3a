"""The model's command bench: block runs at the sign-off corner, then the model's figures."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import dultra_model as dm
from .spice import ROOT, Runner, SimulationError, read_subcircuits, read_table, require

BAND = (17.5e6, 52.5e6)
CENTRE = 35e6
# the distortion figures are referred to the thd bench's tone, 0.4 Vpp at OUT and 35 MHz
THD_VPP_OUT = 0.4
SETTLE_GUARD = 1e-9
# the follower's fit: degree, VGS and VO windows about READY (V), and how far VO may miss its target
FOLLOWER_DEGREE = 5
FOLLOWER_WINDOW = ((-0.09, 0.07), (-0.3, 0.45))
# the part of that window the held points must reach at every corner
FOLLOWER_LEAST = ((-0.05, 0.04), (-0.25, 0.3))
D1_DEGREE = 4
D1_WINDOW = 0.35
HELD_TOLERANCE = 2e-3
# M1's fitted window on IN (V)
STAGE_WINDOW = 20e-3
# the fitted slopes must land this close to the READY point's small-signal values
SLOPE_TOLERANCE = 0.1
EN_TIME = 20e-9
# the wake deck's clock edges fall at 5 ns + k 25 ns
CLOCK_PHASE = 5e-9


# Probe templates

NODE_PROBE = "v({node})"
MOS_PROBE = "@m.{instance}.m{model}[{parameter}]"
CAPACITOR_PROBE = "@c.{element}[capacitance]"

# substrate capacitance at end r0 or r1; the fixed-width resistors wrap the scalable one as x0
RESISTOR_END_PROBES = {
    r"sky130_fd_pr__res_high_po": "@c.{instance}.xc{end}.c0[capacitance]",
    r"sky130_fd_pr__res_high_po_\d+p\d+": "@c.{instance}.x0.xc{end}.c0[capacitance]",
}


# Nodes and elements of the front end, as the READY and wake decks instantiate it (Xafe)

NODES = {
    "in": "xafe.in",
    "n1": "xafe.xcore.n1",
    "d1": "xafe.xcore.d1",
    "p1": "xafe.xcore.p1",
    "vo": "vo",
    "out": "out",
    "vbp": "xafe.vbp",
    "vbn": "xafe.vbn",
    "vcp": "xafe.vcp",
    "vcn": "xafe.vcn",
    "vsh": "xafe.vsh",
}

# cells whose devices the model reads, with their instances in the decks
CELLS = {
    "core": ("xafe.xcore", "dultra_core"),
    "oe": ("xafe.xoe", "dultra_oe"),
}

# routing estimates between the leaves
CAPACITORS = {
    "cw_in": "xafe.cw_in",
    "cw_vo": "xafe.cw_vo",
}

# the output gate's own wiring on OUT, whatever the other end
WIRING = {"cw_out": ("oe", "out")}

# The core's extracted wiring. A capacitor from one of these nets to any other net (a supply, a
# bias line, the enable) is grounded at the model's node; one between two of them is a coupling.
# FB is VO in the front end.
CORE_SIGNALS = {"in": "in", "fb": "vo", "vo": "vo", "n1": "n1", "d1": "d1", "p1": "p1"}

# IN to FB is Rf and Cf's own wiring, which the input deck measures with them
FEEDBACK_NETS = frozenset({"in", "fb"})

# Rf, the core's res_high_po from IN to FB, and its two ends
FEEDBACK_RESISTOR = ("core", "in", "fb")
RESISTOR_ENDS = {"rf_in": "in", "rf_vo": "fb"}

# bias lines and the core's devices whose gates sit on them
LINES = {
    "vbp": ("m2", "mb"),
    "vbn": ("m4",),
    "vcp": ("m2c",),
    "vcn": ("mc",),
    "vsh": ("m5",),
}


# Devices the model reads

@dataclass(frozen=True)
class Device:
    cell: str
    model: str
    gate: str
    drain: str
    source: str
    body: str


# A device is every kit MOS instance in its cell with its model, gate and body, and with drain and
# source on its two nets in either order. The extracted core has one instance for each finger.
DEVICES = {
    "m1": Device("core", "sky130_fd_pr__nfet_01v8_lvt", gate="in", drain="n1", source="vss", body="vss"),
    "mc": Device("core", "sky130_fd_pr__nfet_01v8_lvt", gate="vcn", drain="d1", source="n1", body="vss"),
    "mb": Device("core", "sky130_fd_pr__pfet_01v8", gate="vbp", drain="n1", source="vdd", body="vdd"),
    "m2": Device("core", "sky130_fd_pr__pfet_01v8", gate="vbp", drain="p1", source="vdd", body="vdd"),
    "m2c": Device("core", "sky130_fd_pr__pfet_01v8", gate="vcp", drain="d1", source="p1", body="vdd"),
    "m3": Device("core", "sky130_fd_pr__nfet_01v8_lvt", gate="d1", drain="vdd", source="vo", body="vo"),
    "m4": Device("core", "sky130_fd_pr__nfet_01v8", gate="vbn", drain="vo", source="vss", body="vss"),
    "m5": Device("core", "sky130_fd_pr__pfet_01v8", gate="vsh", drain="in", source="vdd", body="vdd"),
    "tg_n": Device("oe", "sky130_fd_pr__nfet_01v8", gate="oe_buf", drain="out", source="vo", body="vss"),
    "tg_p": Device("oe", "sky130_fd_pr__pfet_01v8", gate="oe_bar", drain="out", source="vo", body="vdd"),
}

DEVICE_PARAMETERS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "cgg", "cgs", "cgd", "cgb",
                     "cgso", "cgdo", "cgbo", "capbd", "capbs")
VOLTAGES = ("vgs", "vds", "vbs")

# ngspice gives a reversed finger's current, conductances and intrinsic capacitances as it conducts,
# but its overlap and junction capacitances and its voltages by terminal, so those are turned round
TERMINAL_SWAPS = {"cgso": "cgdo", "cgdo": "cgso", "capbd": "capbs", "capbs": "capbd"}


# What the decks print and write

# the block decks' parameters: READY levels, the core's gate loads on each line, the wake deck's times
LEVEL_PARAMETER = "v_{node}"
GATE_LOAD_PARAMETER = "c_gate_{line}"
WAKE_TIMES = ("t_en", "t_on", "t_release", "t_oe", "t_stop")

READY_FIGURE = "zt35_dbohm"
# input.sp prints each of these as NAME_real and NAME_imag
INPUT_PORTS = {"through": "sel_through", "from_in": "sel_from_in", "through_element": "sel_through_el",
               "from_element": "sel_from_el", "feedback": "feedback"}
FORCED_LOG = "forced.log"
# forced.log's lines: kind, line, offset, value
FORCED_KINDS = ("gain", "level")
TABLES = {
    "ready_ac": "ready_ac.txt",
    "hold": "hold.txt",
    "lines": "lines.txt",
    "transfer": "transfer.txt",
    "wake": "wake.txt",
    "follower": "follower.txt",
}
NOISE_TABLE = "noise_{name}.txt"
NOISE_COLUMNS = {"amplifier": "amplifier_v", "input": "input_i", **{line: "line_v" for line in LINES}}
FREQUENCY = "frequency"
TIME = "time"
TRANSISTOR_ZT = "zt"
HOLD_ADMITTANCE = "hold"
TRANSFER_COLUMNS = {"offset": "v-sweep", "current": "current", "level": "vo"}

# follower.sp's core and the columns of follower.txt
FOLLOWER_NODES = {"in": "large_in", "vo": "large_vo", "d1": "xlarge_core.d1"}
FOLLOWER_CURRENT = "current"

# wake.txt's columns
WAKE_COLUMNS = {"pre": "pre", "ok": "bias_ok", "in": NODES["in"], "vo": NODES["vo"],
                **{line: NODES[line] for line in LINES}}


def node_vector(name):
    return NODE_PROBE.format(node=NODES[name])


# Devices and capacitors in the netlist

@dataclass(frozen=True)
class Finger:
    instance: str
    model: str
    reversed: bool = False

    def vector(self, parameter):
        if self.reversed:
            parameter = TERMINAL_SWAPS.get(parameter, parameter)
        return MOS_PROBE.format(instance=self.instance, model=self.model, parameter=parameter)


@dataclass
class Circuit:
    """Each device's fingers and the capacitors' probes, as the simulated netlist holds them.

    core_wiring holds the core's grounded wiring by model node, couplings its capacitors between
    two model nodes by the sorted pair.
    """

    fingers: dict
    wiring: dict
    resistor_ends: dict
    core_wiring: dict = field(default_factory=dict)
    couplings: dict = field(default_factory=dict)


MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def element_nodes(element):
    return element.fields[:2] if element.name.startswith("c") else element.fields[:-1]


def cell_of(subcircuits, key):
    """The cell's instance path and subcircuit, which must be flat and hold only calls and capacitors."""
    path, name = CELLS[key]
    if name not in subcircuits:
        raise SimulationError(f"the netlist holds no {name}")
    cell = subcircuits[name]
    for element in cell.elements:
        if element.name[0] not in "xc":
            raise SimulationError(f"{name}: {element.name} is neither a subcircuit nor a capacitor")
        if element.name.startswith("x") and element.fields[-1] in subcircuits:
            raise SimulationError(f"{name}: {element.name} calls {element.fields[-1]}, and only flat cells are read")
    return path, cell


def find_fingers(subcircuits):
    fingers = {name: [] for name in DEVICES}
    for key in CELLS:
        path, cell = cell_of(subcircuits, key)
        devices = {name: device for name, device in DEVICES.items() if device.cell == key}
        for element in cell.elements:
            model = element.fields[-1]
            if not element.name.startswith("x") or not MOS_MODEL.fullmatch(model):
                continue
            nodes = element_nodes(element)
            if len(nodes) != 4:
                raise SimulationError(f"{cell.name}: {element.name} has {len(nodes)} terminals")
            if any(element.parameters.get(name, "1") != "1" for name in ("m", "mult")):
                raise SimulationError(f"{cell.name}: {element.name} has a multiplier")

            # An instance that shares model, gate and a channel net with a device must be one of its
            # fingers, so a finger wired or read wrongly stops the run rather than going missing.
            drain, gate, source, body = nodes
            sides = {drain, source}
            candidates = [name for name, device in devices.items() if device.model == model and device.gate == gate
                          and sides & {device.drain, device.source}]
            matches = [name for name in candidates
                       if sides == {devices[name].drain, devices[name].source} and body == devices[name].body]
            if candidates and len(matches) != 1:
                raise SimulationError(f"{cell.name}: {element.name} ({' '.join(nodes)} {model}) is ambiguous, "
                                      f"near {', '.join(candidates)} and matching {len(matches)}")
            if matches:
                name = matches[0]
                fingers[name].append(Finger(f"{path}.{element.name}", model, drain != devices[name].drain))

    empty = [name for name, found in fingers.items() if not found]
    if empty:
        raise SimulationError(f"no instances found for {', '.join(empty)}")
    return fingers


def has_net(cell, net):
    return net in cell.ports or any(net in element_nodes(element) for element in cell.elements)


def wiring_probes(subcircuits):
    probes = {}
    for name, (key, net) in WIRING.items():
        path, cell = cell_of(subcircuits, key)
        if not has_net(cell, net):
            raise SimulationError(f"{cell.name} has no net {net}")
        probes[name] = [CAPACITOR_PROBE.format(element=f"{path}.{element.name}") for element in cell.elements
                        if element.name.startswith("c") and net in element.fields[:2]
                        and element.fields[0] != element.fields[1]]
    return probes


def core_wiring_probes(subcircuits):
    """The core's capacitors, grounded at one model node or coupling two, as probe lists."""
    path, cell = cell_of(subcircuits, "core")
    missing = [net for net in CORE_SIGNALS if not has_net(cell, net)]
    if missing:
        raise SimulationError(f"{cell.name} has no net {', '.join(missing)}")
    grounded = {node: [] for node in sorted(set(CORE_SIGNALS.values()))}
    couplings = {}
    for element in cell.elements:
        if not element.name.startswith("c"):
            continue
        ends = element.fields[:2]
        probe = CAPACITOR_PROBE.format(element=f"{path}.{element.name}")
        nodes = [CORE_SIGNALS[net] for net in ends if net in CORE_SIGNALS]
        if set(ends) == FEEDBACK_NETS or len(nodes) == 0 or (len(nodes) == 2 and nodes[0] == nodes[1]):
            continue
        if len(nodes) == 1:
            grounded[nodes[0]].append(probe)
        else:
            couplings.setdefault(tuple(sorted(nodes)), []).append(probe)
    return grounded, couplings


def resistor_template(model):
    for pattern, template in RESISTOR_END_PROBES.items():
        if re.fullmatch(pattern, model):
            return template
    return None


def resistor_end_probes(subcircuits):
    key, one, other = FEEDBACK_RESISTOR
    path, cell = cell_of(subcircuits, key)
    found = [element for element in cell.elements
             if element.name.startswith("x") and resistor_template(element.fields[-1])
             and len(element.fields) == 4 and set(element.fields[:2]) == {one, other}]
    if len(found) != 1:
        raise SimulationError(f"{cell.name}: {len(found)} res_high_po between {one} and {other}, not one")
    element = found[0]
    template = resistor_template(element.fields[-1])
    return {name: template.format(instance=f"{path}.{element.name}", end=element.fields.index(net))
            for name, net in RESISTOR_ENDS.items()}


def locate(subcircuits):
    grounded, couplings = core_wiring_probes(subcircuits)
    return Circuit(find_fingers(subcircuits), wiring_probes(subcircuits), resistor_end_probes(subcircuits),
                   grounded, couplings)


def read_circuit(path):
    path = Path(path)
    return locate(read_subcircuits(path.read_text(), path.name))


# Probes and the values they read

def ready_probes(circuit):
    """The READY deck's print lines, one for the nodes, one a finger and one for the passives."""
    lines = ["print " + " ".join(node_vector(name) for name in NODES)]
    for fingers in circuit.fingers.values():
        for finger in fingers:
            lines.append("print " + " ".join(finger.vector(parameter) for parameter in DEVICE_PARAMETERS))
    passives = [CAPACITOR_PROBE.format(element=path) for path in CAPACITORS.values()]
    for group in (circuit.wiring, circuit.core_wiring, circuit.couplings):
        passives += [vector for vectors in group.values() for vector in vectors]
    passives += list(circuit.resistor_ends.values())
    lines.append("print " + " ".join(passives))
    return lines


def follower_probes():
    columns = " ".join(NODE_PROBE.format(node=node) for node in FOLLOWER_NODES.values())
    return [f"wrdata {TABLES['follower']} {FOLLOWER_CURRENT} {columns}"]


def wake_probes():
    columns = " ".join(NODE_PROBE.format(node=node) for node in WAKE_COLUMNS.values())
    return [f"wrdata {TABLES['wake']} {columns}"]


class OperatingPoint:
    """The READY deck's printed values, looked up by the names above and summed over fingers."""

    def __init__(self, values, circuit):
        self.values = values
        self.circuit = circuit

    def lookup(self, vector):
        if vector not in self.values:
            raise SimulationError(f"ready.sp: no value for {vector}")
        return self.values[vector]

    def node(self, name):
        return self.lookup(node_vector(name))

    def device(self, name, parameter):
        fingers = self.circuit.fingers[name]
        if parameter not in VOLTAGES:
            return sum(self.lookup(finger.vector(parameter)) for finger in fingers)

        # voltages from one finger, seen from the device's own source
        finger = fingers[0]
        value = self.lookup(finger.vector(parameter))
        if not finger.reversed:
            return value
        vds = self.lookup(finger.vector("vds"))
        return -vds if parameter == "vds" else value - vds

    def capacitor(self, name):
        if name in CAPACITORS:
            return self.lookup(CAPACITOR_PROBE.format(element=CAPACITORS[name]))
        if name in WIRING:
            return sum(self.lookup(vector) for vector in self.circuit.wiring[name])
        return self.lookup(self.circuit.resistor_ends[name])

    def core_wiring(self, node):
        return sum(self.lookup(vector) for vector in self.circuit.core_wiring.get(node, []))

    def couplings(self):
        return {pair: sum(self.lookup(vector) for vector in vectors) for pair, vectors in self.circuit.couplings.items()}

    def gate_capacitance(self, name, terminal):
        """Gate to source, drain or body: the model's intrinsic term, which it gives negated, and the overlap."""
        return -self.device(name, f"cg{terminal}") + self.device(name, f"cg{terminal}o")

    def gate_load(self, name):
        return sum(self.device(name, parameter) for parameter in ("cgg", "cgso", "cgdo", "cgbo"))


# Inputs from the repository

def parse_spice_value(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def read_bench_parts(path=ROOT / "benches" / "lib" / "cmut.spice"):
    """Element and TGC load values from the shared bench parts."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] in ("C0", "Rm", "Lm", "Cm", "Cbond", "Cload", "Rload"):
            values[fields[0]] = parse_spice_value(fields[3])
    missing = {"C0", "Rm", "Lm", "Cm", "Cbond", "Cload", "Rload"} - set(values)
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(sorted(missing))}")
    return values


def read_sequencer(path=ROOT / "rtl" / "dultra_seq.sv"):
    text = Path(path).read_text()
    counts = {}
    for name in ("PRE_CYCLES", "SETTLE_CYCLES", "READY_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise SimulationError(f"{path}: no default for {name}")
        counts[name] = int(match.group(1))
    match = re.search(r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*reset_sync\b", text)
    if not match:
        raise SimulationError(f"{path}: no reset synchroniser found")
    return dm.Sequencer(counts["PRE_CYCLES"], counts["SETTLE_CYCLES"], counts["READY_CYCLES"], int(match.group(1)) + 1)


# Runs

@dataclass
class Runs:
    run_dir: Path
    vdd: float
    temperature: float
    op: OperatingPoint
    zt35_transistor: float
    input_network: dict
    forced_log: str
    sequencer: dm.Sequencer
    ok_delay: float
    timeline: dict


def block_levels(op):
    """The block decks' parameters: the READY levels and the core's gate loads on each line."""
    levels = {LEVEL_PARAMETER.format(node=node): op.node(node) for node in ("in", "vo", *LINES)}
    for line, gates in LINES.items():
        levels[GATE_LOAD_PARAMETER.format(line=line)] = sum(op.gate_load(name) for name in gates)
    return levels


def simulate(env):
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    runner = Runner(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    sequencer = read_sequencer()
    circuit = read_circuit(env["SIGNOFF_NETLIST"])

    # READY operating point and the transistors' transimpedance
    ready = runner.run("ready.sp", probes=ready_probes(circuit))
    require(ready, [READY_FIGURE], "ready.sp")
    op = OperatingPoint(ready, circuit)

    # block runs at the READY levels
    levels = block_levels(op)
    input_network = runner.run("input.sp", levels)
    require(input_network, [f"{name}_{part}" for name in INPUT_PORTS.values() for part in ("real", "imag")],
            "input.sp")
    runner.run("amplifier.sp", levels)
    runner.run("lines.sp", levels)
    runner.run("forced.sp", levels)
    runner.run("follower.sp", levels, probes=follower_probes())

    # bias_ok's delay, then the wake-up with the sequencer's timing
    runner.run("wake.sp", dict(zip(WAKE_TIMES, (EN_TIME, 1, 2, 3, EN_TIME + 200e-9))), probes=wake_probes())
    delay = ok_delay(read_table(run_dir / TABLES["wake"]), vdd, EN_TIME)
    timeline = sequencer.timeline(EN_TIME, delay, clock_phase=CLOCK_PHASE)
    times = (EN_TIME, timeline["on"], timeline["release"], timeline["oe"], timeline["oe"] + 20e-9)
    runner.run("wake.sp", dict(zip(WAKE_TIMES, times)), probes=wake_probes())

    return Runs(run_dir=run_dir, vdd=vdd, temperature=float(env["SIGNOFF_TEMP"]), op=op,
                zt35_transistor=ready[READY_FIGURE], input_network=input_network,
                forced_log=(run_dir / FORCED_LOG).read_text(), sequencer=sequencer, ok_delay=delay,
                timeline=timeline)


# Extraction

def complex_column(table, name):
    missing = [f"{name}_{part}" for part in ("real", "imag") if f"{name}_{part}" not in table]
    if missing:
        raise SimulationError(f"no column {', '.join(missing)}")
    return np.array(table[f"{name}_real"]) + 1j * np.array(table[f"{name}_imag"])


def complex_value(values, name):
    return values[f"{name}_real"] + 1j * values[f"{name}_imag"]


def positive(value, name):
    if not value > 0:
        raise SimulationError(f"{name} came out as {value:g}")
    return value


def line_impedances(table):
    freq = np.array(table[FREQUENCY])
    return freq, {line: complex_column(table, line) for line in LINES}


def front_end_from(op, input_network, parts, lines, hold):
    """The model's small-signal parameters from the READY operating point and the blocks' ac runs.

    input_network holds the selector's and the feedback network's admittances at 35 MHz, lines the
    bias lines' impedances, and hold the hold capacitor's admittance from IN, both against frequency.
    """
    omega = 2 * np.pi * CENTRE
    port = lambda name: complex_value(input_network, INPUT_PORTS[name])
    through = port("through")
    from_in = port("from_in")
    through_element = -port("through_element")
    from_element = port("from_element")
    feedback = port("feedback")
    freq, impedance = lines
    coupling = lambda device, line: dm.LineCoupling(op.gate_capacitance(device, "d"), freq, impedance[line])
    device = op.device

    input_cascode = dm.Cascode(gm=device("mc", "gm"), gmbs=device("mc", "gmbs"), gds=device("mc", "gds"),
                               coupling=coupling("mc", "vcn"))
    load_cascode = dm.Cascode(gm=device("m2c", "gm"), gmbs=device("m2c", "gmbs"), gds=device("m2c", "gds"),
                              coupling=coupling("m2c", "vcp"))
    return dm.FrontEnd(
        element=dm.Element(parts["C0"], parts["Cbond"], parts["Rm"], parts["Lm"], parts["Cm"]),
        r_on=float(np.real(1 / through)),
        c_sel_in=float(np.imag(from_in - through) / omega),
        c_sel_element=float(np.imag(from_element - through_element) / omega),
        rf=positive(float(1 / np.real(feedback)), "Rf"),
        cf=positive(float(np.imag(feedback) / omega), "Cf"),
        gm1=positive(device("m1", "gm"), "gm of M1"),
        gds1=device("m1", "gds"),
        c_gs1=op.gate_capacitance("m1", "s") + op.gate_capacitance("m1", "b"),
        c_gd1=op.gate_capacitance("m1", "d"),
        gm_bleed=device("mb", "gm"),
        gds_bleed=device("mb", "gds"),
        c_n1=(device("m1", "capbd") + device("mb", "capbd") + device("mc", "capbs")
              + op.gate_capacitance("mc", "s") + op.core_wiring("n1")),
        input_cascode=input_cascode,
        gm2=device("m2", "gm"),
        gds2=device("m2", "gds"),
        c_p1=(device("m2", "capbd") + device("m2c", "capbs") + op.gate_capacitance("m2c", "s")
              + op.core_wiring("p1")),
        load_cascode=load_cascode,
        c_d1=(device("mc", "capbd") + device("m2c", "capbd") + op.gate_capacitance("m3", "d")
              + op.core_wiring("d1")),
        gm3=positive(device("m3", "gm"), "gm of M3"),
        gds3=device("m3", "gds"),
        c_gs3=op.gate_capacitance("m3", "s") + op.gate_capacitance("m3", "b"),
        gm4=device("m4", "gm"),
        gds4=device("m4", "gds"),
        # The follower's p-well diode to its deep n-well is left out: Magic does not extract it, and the
        # schematic no longer draws it, so the transistor runs do not see it either.
        c_vo=(device("m3", "capbd") + device("m4", "capbd") + op.capacitor("cw_vo")
              + device("tg_n", "capbs") + device("tg_p", "capbs") + device("tg_n", "cgso") + device("tg_p", "cgso")
              + op.capacitor("rf_vo") + op.core_wiring("vo")),
        gm5=device("m5", "gm"),
        g_in=device("m5", "gds"),
        c_in=device("m5", "capbd") + op.capacitor("cw_in") + op.capacitor("rf_in") + op.core_wiring("in"),
        r_oe=1 / (device("tg_n", "gds") + device("tg_p", "gds")),
        c_out=(parts["Cload"] + op.capacitor("cw_out") + device("tg_n", "capbd") + device("tg_p", "capbd")
               + device("tg_n", "cgdo") + device("tg_p", "cgdo")),
        g_out=1 / parts["Rload"],
        hold=dm.MeasuredAdmittance(*hold),
        bleed_coupling=coupling("mb", "vbp"),
        load_coupling=coupling("m2", "vbp"),
        sink_coupling=coupling("m4", "vbn"),
        shift_coupling=coupling("m5", "vsh"),
        couplings=op.couplings(),
    )


def noise_sources(run_dir, temperature):
    tables = {name: read_table(run_dir / NOISE_TABLE.format(name=name)) for name in NOISE_COLUMNS}
    freq = np.array(require(tables["amplifier"], [FREQUENCY], NOISE_TABLE.format(name="amplifier"))[FREQUENCY])
    for name, table in tables.items():
        if FREQUENCY not in table or len(table[FREQUENCY]) != freq.size or not np.allclose(table[FREQUENCY], freq):
            raise SimulationError(f"{NOISE_TABLE.format(name=name)}: frequencies differ from the amplifier's")
    column = lambda name: np.array(require(tables[name], [NOISE_COLUMNS[name]],
                                           NOISE_TABLE.format(name=name))[NOISE_COLUMNS[name]])
    return dm.NoiseSources(
        freq=freq,
        amplifier_v=column("amplifier"),
        input_i=column("input"),
        lines={line: column(line) for line in LINES},
        temperature_c=temperature,
    )


def read_sensitivities(log_text):
    """The forced-line table: per line, offsets with the gain at 35 MHz and the output level."""
    table = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in FORCED_KINDS:
            kind, name = fields[0], fields[1]
            try:
                offset, value = float(fields[2]), float(fields[3])
            except ValueError:
                raise SimulationError(f"{FORCED_LOG}: unreadable line {line!r}") from None
            table.setdefault(name, {}).setdefault(offset, {})[kind] = value
    result = {}
    for name in LINES:
        rows = table.get(name, {})
        if len(rows) < 3 or any(set(row) != set(FORCED_KINDS) for row in rows.values()) or 0.0 not in rows:
            raise SimulationError(f"{FORCED_LOG}: incomplete sensitivity table for {name}")
        offsets = np.array(sorted(rows))
        result[name] = {
            "offsets": offsets,
            "gain": np.array([rows[offset]["gain"] for offset in offsets]) - rows[0.0]["gain"],
            "level": np.array([rows[offset]["level"] for offset in offsets]) - rows[0.0]["level"],
        }
    return result


def usable_range(offsets, gain, tolerance_db=6.0):
    """The stretch of the table around zero that the model may interpolate.

    Far out the loop peaks or collapses, and the table's next point can jump by tens of dB, so
    the table is cut where the gain first leaves 6 dB of its settled value. An error beyond the
    cut then counts as not settled.
    """
    centre = int(np.argmin(np.abs(offsets)))
    low = high = centre
    while low > 0 and abs(gain[low - 1]) <= tolerance_db:
        low -= 1
    while high < offsets.size - 1 and abs(gain[high + 1]) <= tolerance_db:
        high += 1
    return slice(low, high + 1)


def line_time_constants(table):
    """Each line's time constant, from the -3 dB point of its impedance."""
    freq = np.array(table[FREQUENCY])
    result = {}
    for line in LINES:
        magnitude = 20 * np.log10(np.abs(complex_column(table, line)))
        edge = dm.band_edge(freq, magnitude, magnitude[0])
        result[line] = 1 / (2 * np.pi * edge)
    return result


def crossing(time, values, level, rising):
    """Times where values cross level in one direction, interpolated between samples."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_column(table, name):
    vector = NODE_PROBE.format(node=WAKE_COLUMNS[name])
    if vector not in table:
        raise SimulationError(f"{TABLES['wake']}: no column {vector}")
    return np.array(table[vector])


def ok_delay(table, vdd, en_time):
    """bias_ok's delay after EN, at half the supply."""
    time = np.array(table[TIME])
    rising = crossing(time, wake_column(table, "ok"), vdd / 2, rising=True)
    rising = rising[rising > en_time]
    if rising.size == 0:
        raise SimulationError(f"{TABLES['wake']}: bias_ok never rises after EN")
    return float(rising[0] - en_time)


def wake_errors(table, levels, vdd, oe_time):
    """The release time, IN and VO just after it, and each line when OE rises, all off their READY levels."""
    time = np.array(table[TIME])
    falling = crossing(time, wake_column(table, "pre"), vdd / 2, rising=False)
    if falling.size != 1:
        raise SimulationError(f"{TABLES['wake']}: pre falls {falling.size} times, expected once")
    release = float(falling[0])
    if oe_time > time[-1] or release + SETTLE_GUARD > time[-1]:
        raise SimulationError(f"{TABLES['wake']} ends before the sampling time")
    value = lambda name, at: float(np.interp(at, time, wake_column(table, name))) - levels[name]
    result = {"release": release}
    for name in ("in", "vo"):
        result[f"{name}_release"] = value(name, release + SETTLE_GUARD)
    for line in LINES:
        result[f"{line}_oe"] = value(line, oe_time)
    return result


def stage_current_polynomial(table, window=STAGE_WINDOW, level_tolerance=0.01):
    """g1, g2 and g3 of M1's current against IN's offset, from a fifth-order fit over the window.

    The window is wide enough that the fit's curvature stands well above the solver's noise.
    Points where the servo lost VO by more than level_tolerance are left out, since the stage
    then leaves its operating region.
    """
    source = TABLES["transfer"]
    for name in TRANSFER_COLUMNS.values():
        if name not in table:
            raise SimulationError(f"{source}: no {name} column")
    offset, current, level = (np.array(table[TRANSFER_COLUMNS[name]]) for name in ("offset", "current", "level"))
    centre = int(np.argmin(np.abs(offset)))
    if abs(offset[centre]) > 1e-9:
        raise SimulationError(f"{source}: the sweep misses the operating point")
    keep = (np.abs(offset) <= window * (1 + 1e-9)) & (np.abs(level - level[centre]) <= level_tolerance)
    if keep.sum() < 9 or offset[keep].min() > -0.9 * window or offset[keep].max() < 0.9 * window:
        raise SimulationError(f"{source}: too few points held around the operating point")
    fit = np.polynomial.polynomial.polyfit(offset[keep], current[keep] - current[centre], 5)
    return positive(fit[1], "the stage's transconductance"), fit[2], fit[3]


def follower_columns(table):
    source = TABLES["follower"]
    names = {"current": FOLLOWER_CURRENT, **{name: NODE_PROBE.format(node=node) for name, node in FOLLOWER_NODES.items()}}
    missing = [column for column in names.values() if column not in table]
    if missing:
        raise SimulationError(f"{source}: no column {', '.join(missing)}")
    columns = {name: np.array(table[column], dtype=float) for name, column in names.items()}
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise SimulationError(f"{source}: a value is not a number")
    return columns


def held(columns, v_in):
    """Points where IN's servo held VO on its target. IN moves by VO's error there, at unit gain."""
    return np.abs(columns["in"] - v_in) <= HELD_TOLERANCE


def covers(values, low, high):
    return values.size >= 9 and values.min() <= low and values.max() >= high


def check_slope(fitted, expected, name):
    if not abs(fitted - expected) <= SLOPE_TOLERANCE * abs(expected):
        raise SimulationError(f"{TABLES['follower']}: {name} fits as {fitted:.4g}, against {expected:.4g} at READY")


def follower_nonlinearity(table, op, front_end):
    """The follower and sink's net current into VO against VGS3 and VO, about READY.

    follower.txt gives, at each held point, the current that VO drives into Rf and the test source.
    """
    columns = follower_columns(table)
    vgs = (columns["d1"] - columns["vo"]) - (op.node("d1") - op.node("vo"))
    vo = columns["vo"] - op.node("vo")
    (vgs_low, vgs_high), (vo_low, vo_high) = FOLLOWER_WINDOW
    keep = held(columns, op.node("in")) & (vgs >= vgs_low) & (vgs <= vgs_high) & (vo >= vo_low) & (vo <= vo_high)
    (vgs_least, vgs_most), (vo_least, vo_most) = FOLLOWER_LEAST
    if not (covers(vgs[keep], vgs_least, vgs_most) and covers(vo[keep], vo_least, vo_most)):
        raise SimulationError(f"{TABLES['follower']}: the held points do not cover the follower's window")

    terms = [(i, j) for i in range(FOLLOWER_DEGREE + 1) for j in range(FOLLOWER_DEGREE + 1 - i)]
    basis = np.array([vgs[keep] ** i * vo[keep] ** j for i, j in terms]).T
    solution = np.linalg.lstsq(basis, columns["current"][keep], rcond=None)[0]
    coefficients = np.zeros((FOLLOWER_DEGREE + 1, FOLLOWER_DEGREE + 1))
    for (i, j), value in zip(terms, solution):
        coefficients[i, j] = value
    check_slope(coefficients[1, 0], front_end.gm3, "the follower's gm")
    check_slope(-coefficients[0, 1], front_end.gds3 + front_end.gds4, "VO's output conductance")
    span = ((float(vgs[keep].min()), float(vgs[keep].max())), (float(vo[keep].min()), float(vo[keep].max())))
    return dm.Nonlinearity("follower", "vo", ({"d1": 1, "vo": -1}, {"vo": 1}), coefficients, span)


def d1_nonlinearity(table, op, front_end, stage):
    """D1's static conductance against its swing, from where the stage balances it in follower.txt.

    At each held point the stage's current at IN's offset flows in D1's own conductance, so that
    conductance's curve is the stage's current read against D1.
    """
    columns = follower_columns(table)
    offset = columns["in"] - op.node("in")
    swing = columns["d1"] - op.node("d1")
    keep = held(columns, op.node("in")) & (np.abs(swing) <= D1_WINDOW)
    if not covers(swing[keep], -0.9 * D1_WINDOW, 0.9 * D1_WINDOW):
        raise SimulationError(f"{TABLES['follower']}: the held points do not cover D1's window")
    g1, g2, g3 = stage
    gm = float(np.real(front_end.transconductance(2j * np.pi * 1e5)))
    current = -gm * (offset + g2 / g1 * offset**2 + g3 / g1 * offset**3)
    fit = np.polynomial.polynomial.polyfit(swing[keep], current[keep], D1_DEGREE)
    check_slope(fit[1], float(np.real(front_end.d1_admittance(2j * np.pi * 1e5))), "D1's conductance")
    return dm.Nonlinearity("d1", "d1", ({"d1": 1},), -fit, ((float(swing[keep].min()), float(swing[keep].max())),))


def input_nonlinearity(stage, window=STAGE_WINDOW):
    """M1's curvature, drawn from N1."""
    g1, g2, g3 = stage
    return dm.Nonlinearity("m1", "n1", ({"in": 1},), [0.0, -g1, -g2, -g3], ((-window, window),))


def wake_lines(runs, taus):
    """Each line's error when OE rises, with the usable part of its gain table."""
    table = read_table(runs.run_dir / TABLES["wake"])
    levels = {name: runs.op.node(name) for name in ("in", "vo", *LINES)}
    errors = wake_errors(table, levels, runs.vdd, runs.timeline["oe"])
    sensitivities = read_sensitivities(runs.forced_log)
    lines = []
    for line in LINES:
        gains = sensitivities[line]
        keep = usable_range(gains["offsets"], gains["gain"])
        lines.append(dm.BiasLine(line, taus[line], errors[f"{line}_oe"], gains["offsets"][keep], gains["gain"][keep]))
    return errors, sensitivities, lines


@dataclass
class Model:
    front_end: dm.FrontEnd
    sources: dm.NoiseSources
    coefficients: tuple
    nonlinearities: list
    taus: dict
    errors: dict
    lines: list
    loop: dm.LoopRecovery


def extract(runs):
    parts = read_bench_parts()
    line_table = read_table(runs.run_dir / TABLES["lines"])
    hold_table = read_table(runs.run_dir / TABLES["hold"])
    hold = (np.array(hold_table[FREQUENCY]), complex_column(hold_table, HOLD_ADMITTANCE))
    front_end = front_end_from(runs.op, runs.input_network, parts, line_impedances(line_table), hold)

    coefficients = stage_current_polynomial(read_table(runs.run_dir / TABLES["transfer"]))
    swing = read_table(runs.run_dir / TABLES["follower"])
    nonlinearities = [input_nonlinearity(coefficients), d1_nonlinearity(swing, runs.op, front_end, coefficients),
                      follower_nonlinearity(swing, runs.op, front_end)]

    # lines and the loop after release
    # The loop's recovery after release kicks the lines through the gate-drain capacitances, so
    # each line's error is read when OE rises and decays from there along its own time constant.
    taus = line_time_constants(line_table)
    errors, sensitivities, lines = wake_lines(runs, taus)
    shift = sensitivities["vsh"]
    keep = usable_range(shift["offsets"], shift["gain"])
    order = np.argsort(shift["level"][keep])
    loop = dm.LoopRecovery(
        in_error=errors["in_release"],
        drive=abs(errors["vo_release"]),
        rf=front_end.rf,
        c_in=front_end.input_capacitance(),
        a0=float(np.real(front_end.open_loop_gain(2j * np.pi * 1e5))),
        tau=1 / (2 * np.pi * closed_loop_edge(front_end)),
        level_offsets=shift["level"][keep][order],
        level_gain_db=shift["gain"][keep][order],
    )
    return Model(front_end=front_end, sources=noise_sources(runs.run_dir, runs.temperature),
                 coefficients=coefficients, nonlinearities=nonlinearities, taus=taus, errors=errors, lines=lines,
                 loop=loop)


# Figures

def in_band_edge(freq, magnitude_db):
    in_band = (freq >= BAND[0]) & (freq <= BAND[1])
    return dm.band_edge(freq, magnitude_db, magnitude_db[in_band].max())


def closed_loop_edge(front_end):
    freq = np.logspace(6, np.log10(2e9), 801)
    return in_band_edge(freq, 20 * np.log10(np.abs(front_end.transimpedance(freq))))


def cascode_pole(cascode, source_admittance):
    """Where the cascode's source node, with the cascode's own conductance, turns capacitive."""
    s = 2j * np.pi * CENTRE
    y = source_admittance(s) + cascode.conductance()
    return float(np.real(y) / (2 * np.pi * np.imag(y) / np.imag(s)))


def figures(runs, model):
    front_end, loop = model.front_end, model.loop
    transistor_ac = read_table(runs.run_dir / TABLES["ready_ac"])
    freq = np.array(transistor_ac[FREQUENCY])
    zt_model = 20 * np.log10(np.abs(front_end.transimpedance(freq)))
    zt_transistor = 20 * np.log10(np.abs(complex_column(transistor_ac, TRANSISTOR_ZT)))
    zt35_model = float(20 * np.log10(np.abs(front_end.transimpedance(CENTRE))))

    density = dm.input_noise(front_end, model.sources)
    in_rms = dm.integrate_band(model.sources.freq, density, *BAND)
    distortion = dm.distortion_at_out_dbc(front_end, model.nonlinearities, CENTRE, THD_VPP_OUT)

    earliest, records = dm.run_train(dm.PulseEchoTrain(), runs.sequencer, runs.ok_delay, model.lines, loop)
    settles = [record["settle"] for record in records]
    timeline = runs.timeline
    s35 = 2j * np.pi * CENTRE

    values = {
        "zt35_dbohm": zt35_model,
        "zt35_transistor_dbohm": runs.zt35_transistor,
        "zt35_error_db": abs(zt35_model - runs.zt35_transistor),
        "f3db_mhz": in_band_edge(freq, zt_model) / 1e6,
        "f3db_transistor_mhz": in_band_edge(freq, zt_transistor) / 1e6,
        "a0": loop.a0,
        "a35": float(np.abs(front_end.open_loop_gain(s35))),
        "loop_gain35": float(np.abs(front_end.open_loop_gain(s35) * front_end.feedback_fraction(s35))),
        "rout_d1_kohm": float(1 / np.real(front_end.d1_admittance(2j * np.pi * 1e5))) / 1e3,
        "cd1_pf": float(np.imag(front_end.d1_admittance(s35)) / np.imag(s35)) * 1e12,
        "pole_n1_mhz": cascode_pole(front_end.input_cascode, front_end.n1_admittance) / 1e6,
        "pole_p1_mhz": cascode_pole(front_end.load_cascode, front_end.p1_admittance) / 1e6,
        "cin_pf": loop.c_in * 1e12,
        "rf_ohm": front_end.rf,
        "ron_ohm": front_end.r_on,
        "in_rms_ua": in_rms * 1e6,
        "in35_pa_rthz": float(np.interp(CENTRE, model.sources.freq, density)) * 1e12,
        "vn35_nv_rthz": float(np.interp(CENTRE, model.sources.freq, model.sources.amplifier_v)) * 1e9,
        "hd2_dbc": distortion["hd2"],
        "hd3_dbc": distortion["hd3"],
        "thd_model_dbc": distortion["thd"],
        "bias_ok_ns": runs.ok_delay * 1e9,
        "release_ns": (timeline["release"] - EN_TIME) * 1e9,
        "oe_ns": (timeline["oe"] - EN_TIME) * 1e9,
        "ready_ns": (timeline["ready"] - EN_TIME) * 1e9,
        **{f"tau_{line.name}_ns": line.tau * 1e9 for line in model.lines},
        **{f"error_{line.name}_mv": line.error * 1e3 for line in model.lines},
        "error_in_mv": loop.in_error * 1e3,
        "loop_tau_ns": loop.tau * 1e9,
        "loop_slew_ns": loop.slew_time * 1e9,
        "gain_settle_min_ns": min(settles) * 1e9,
        "gain_settle_max_ns": max(settles) * 1e9,
        "earliest_echo_ns": earliest * 1e9,
        "earliest_echo_mm": dm.depth_mm(earliest),
    }
    return check_figures(values)


def check_figures(values):
    for name, value in values.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not a number")
    return values


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    runs = simulate(environment())
    model = extract(runs)
    report(figures(runs, model))
    return 0


def run():
    try:
        return main()
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
