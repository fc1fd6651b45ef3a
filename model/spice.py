"""ngspice runs for the model's block simulations."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# ngspice reads this from its working folder, so every run gets one thread and the
# kit's HSPICE-flavoured model files parse as they do under the sign-off command
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# a deck line that the model replaces with its probe lines
PROBE_MARKER = "* probes"

KIT_CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]


class SimulationError(RuntimeError):
    pass


def read_values(log_text):
    """Every 'name = number' line of an ngspice log, the last one winning."""
    values = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def check_log(log_text, source):
    for line in log_text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error") or "simulation(s) aborted" in stripped:
            raise SimulationError(f"{source}: {stripped}")


def read_table(path):
    """A wrdata table written with wr_vecnames and wr_singlescale, as named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path.name}, line {number}: {len(fields)} fields for {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path.name}, line {number}: {error}") from None
    columns = list(zip(*rows))
    return {name: list(column) for name, column in zip(header, columns)}


@dataclass
class Element:
    """One element line of a subcircuit, lower case: its name, the fields up to its parameters, and those."""

    name: str
    fields: list
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


PARAMETER_START = re.compile(r"\s\w+\s*=")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def logical_lines(text, source):
    """Lines with their continuations joined, without comments or blank lines, numbered as in the file."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError(f"{source}, line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def read_element(line, number, source):
    start = PARAMETER_START.search(line)
    head = line[:start.start()] if start else line
    tail = line[start.start():] if start else ""
    fields = head.lower().split()
    parameters = {name.lower(): value for name, value in PARAMETER.findall(tail)}

    # a subcircuit call needs a node and its subcircuit, a capacitor two nodes and a value or model
    kind = fields[0][0]
    subcircuit_short = kind == "x" and len(fields) < 3
    capacitor_short = kind == "c" and not (len(fields) == 4 or (len(fields) == 3 and parameters))
    if subcircuit_short or capacitor_short:
        raise SimulationError(f"{source}, line {number}: unreadable element {line!r}")
    return Element(fields[0], fields[1:], parameters)


def read_subcircuits(text, source):
    """Every subcircuit of a netlist by its lower-case name."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise SimulationError(f"{source}, line {number}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise SimulationError(f"{source}, line {number}: .subckt without a name")
            ports = PARAMETER_START.split(" " + " ".join(fields[2:]), 1)[0].split()
            current = Subcircuit(fields[1], ports)
        elif fields[0] == ".ends":
            if current is None:
                raise SimulationError(f"{source}, line {number}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not fields[0].startswith("."):
            current.elements.append(read_element(line, number, source))
    if current is not None:
        raise SimulationError(f"{source}: {current.name} has no .ends")
    return subcircuits


def extract_kit_cells(run_dir):
    """Copy the few kit standard cells that the bench drivers use into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELL_LIBRARY
    if not library.is_file():
        raise SimulationError(f"kit cell library {library} not found")
    text = library.read_text()
    found = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{cell} not found in {library}")
        found.append(match.group(0))
    target = Path(run_dir) / "kit_cells.spice"
    target.write_text("\n\n".join(found) + "\n")
    return target


def render_deck(text, template, includes, params, probes=None):
    """The deck with the corner's includes and parameters after its title, its own includes made
    absolute, and the probe marker replaced by the probe lines."""
    lines = text.splitlines()
    if probes is not None and PROBE_MARKER not in lines:
        raise SimulationError(f"{template}: no '{PROBE_MARKER}' line for the probes")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        if line == PROBE_MARKER and probes is not None:
            body.extend(probes)
            continue
        body.append(line)
    head = [lines[0]] + [f".include {path}" for path in includes]
    head += [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


class Runner:
    """Writes each deck into the run folder with the corner's header and cells, and runs it."""

    def __init__(self, run_dir, header, netlist):
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} not found")
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.kit_cells = extract_kit_cells(self.run_dir)

    def deck(self, template, params, probes=None):
        includes = [self.header, self.netlist, self.kit_cells]
        return render_deck((DECKS / template).read_text(), template, includes, params, probes)

    def run(self, template, params=None, probes=None):
        name = Path(template).stem
        deck = self.run_dir / f"{name}.sp"
        log = self.run_dir / f"{name}.log"
        deck.write_text(self.deck(template, params or {}, probes))
        # ngspice's notes on stderr can land in the middle of a printed line, so the two streams
        # are kept apart and only stdout is read for values
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.run_dir,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
        check_log(result.stdout + result.stderr, deck.name)
        return read_values(result.stdout)
