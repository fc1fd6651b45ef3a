#!/usr/bin/env python3
"""Write the DULTRA datasheet and its plots from sign-off runs, the datasheet benches and the model's records."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

CONFIGS = ("signoff/dultra.toml", "signoff/dultra_core.toml")
PENDING = "signoff/pending"
MACRO = "netlist/dultra.spice"
TYPICAL = "tt"
BAND_MHZ = (17.5, 52.5)
CENTRE_MHZ = 35.0
THD_VPP = 0.4
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 80_000
RECORD_PLOTS = ("thd_amplitude.png", "thd_frequency.png", "echo_train.png")
NO_RECORDS = ("The model's long records were not given to this run of `scripts/datasheet.py` "
              "(`--no-records`), so this version of the datasheet has no curve from them.")

FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<at>(?: [A-Za-z_]\w*=[^\s=]+)*)(?: sample (?P<sample>\d+))?")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PSRR_COLUMNS = ("frequency", "psr_db", "psrr_in_dbohm")
THD_HEADER = ["corner", "frequency_mhz", "amplitude_vpp", "hd2_dbc", "hd3_dbc", "thd_dbc", "modelled"]
ECHO_HEADER = ["corner", "arrival_ns", "depth_mm", "gain_error_db", "received"]

PIN_USE = {
    "ELEM_A": ("analog in", "CMUT element A, selected while SEL is low. Grounded while unselected or asleep"),
    "ELEM_B": ("analog in", "CMUT element B, selected while SEL is high. Grounded while unselected or asleep"),
    "IBIAS": ("analog in", "40 to 60 uA (50 uA nominal) from the chip's PMOS bias source. Held at VDD while asleep, "
                           "so the source stops"),
    "CLK": ("in", "36 to 44 MHz clock (40 MHz nominal), gated off inside the macro while asleep"),
    "EN": ("in", "High wakes the macro, low puts it to sleep at once. May be high while VDD ramps. "
                 "The wake-up time holds once VDD has been in range for 2 us, five time constants of the "
                 "series gates' filtered supply VDDG. EN raised sooner, or held high through the ramp, "
                 "gives a later READY."),
    "SEL": ("in", "Element select, synchronised inside, so it may change at any time"),
    "OUT": ("analog out", "To the TGC input. Pulled to VSS while the output is not enabled"),
    "READY": ("out", "High only while gain and output level are settled"),
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("supply", "Ground"),
}

# model figure, transistor bench and its figure, for the model-reach table
REACH = (
    ("Transimpedance at 35 MHz (dBOhm)", "zt35_dbohm", "model", "zt35_transistor_dbohm"),
    ("Upper -3 dB frequency (MHz)", "f3db_mhz", "ac", "f3db_mhz"),
    ("Noise density at 35 MHz (pA/rtHz)", "in35_pa_rthz", "noise", "in_density_35_pa"),
    ("HD3 at 0.4 Vpp and 35 MHz (dBc)", "hd3_dbc", "thd", "hd3_dbc"),
    ("THD at 0.4 Vpp and 35 MHz (dBc)", "thd_model_dbc", "thd", "thd_dbc"),
)


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error


# Configurations and open items

def load_config(path, root):
    """The configuration and everything it includes, as one list of tables."""
    try:
        table = tomllib.loads(read_text(root / path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from error
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = [table]
    for include in includes:
        tables += load_config(include, root)
    return tables


class Config:
    def __init__(self, path, root):
        self.path = path
        self.name = Path(path).stem
        self.tables = load_config(path, root)
        self.rows = {spec["name"]: spec for table in self.tables for spec in table.get("spec", [])}
        self.benches = {bench["name"]: bench for table in self.tables for bench in table.get("bench", [])}
        self.corners = [corner for table in self.tables for corner in table.get("corner", [])]
        library = next((table["library"] for table in self.tables if "library" in table), {})
        self.cells = list(library.get("cells", []))
        drawn = {entry["name"] for table in self.tables for entry in table.get("cell", []) if entry.get("layout")}
        self.drawn = set(self.cells) if library.get("layout") else drawn
        if not self.rows:
            raise DatasheetError(f"{path} holds no [[spec]] row")
        if not self.corners:
            raise DatasheetError(f"{path} defines no corner")


def read_pending(path):
    """[(key, reason)] from the open items."""
    items = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {line_number}: an open item needs a key and a reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(items, config, row):
    for key, reason in items:
        fields = key.split(":")
        if len(fields) == 3 and fields[1] == "spec":
            if fnmatch.fnmatchcase(config, fields[0]) and fnmatch.fnmatchcase(row, fields[2]):
                return reason
        elif key == row:
            return reason
    return None


# Where a row's figure comes from

INCLUDE = re.compile(r"(?im)^\.include\s+\"?([^\s\"]+)\"?")


def deck_instances(path, root, seen=None):
    """Names of the subcircuits that a deck and its includes instantiate."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    text = read_text(path)
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            plain = [field for field in fields[1:] if "=" not in field]
            if plain:
                found.add(plain[-1].lower())
    for include in INCLUDE.findall(text):
        beside = path.parent / include
        target = beside if beside.is_file() else root / include
        if not target.is_file():
            raise DatasheetError(f"{path} includes {include}, which is missing")
        found |= deck_instances(target.resolve(), root, seen)
    return found


def netlist_words(config, cells, sequencer=False):
    """How the runs of these cells are simulated: extracted where drawn, schematic elsewhere."""
    drawn = [cell for cell in cells if cell in config.drawn]
    named = "core" if drawn == ["dultra_core"] else ", ".join(drawn)
    if not drawn:
        words = "schematic"
    elif len(drawn) == len(cells):
        words = f"extracted {named}" + " alone" * (len(cells) == 1)
    else:
        words = f"extracted {named}, other blocks schematic"
    return words + ", with the sequencer" * sequencer


def bench_source(config, bench_name, root):
    if bench_name not in config.benches:
        raise DatasheetError(f"{config.path} has no bench {bench_name}")
    bench = config.benches[bench_name]
    if "command" in bench:
        if bench.get("no_corners"):
            return "logic"
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if not cells:
            raise DatasheetError(f"{config.path}: the command bench {bench_name} lists no cell")
        return "model, parameters from " + netlist_words(config, [cell for cell in config.cells if cell in cells])
    held = deck_instances((root / bench["deck"]).resolve(), root)
    cells = [cell for cell in config.cells if cell.lower() in held]
    if not cells:
        raise DatasheetError(f"{bench['deck']} holds none of the cells of {config.path}")
    return netlist_words(config, cells, "dultra_seq" in held)


def row_source(config, row_name, root):
    return bench_source(config, config.rows[row_name]["figure"].split(".")[0], root)


# Sign-off run folders

def read_values(folder, config):
    """{row: [(value, where)]} in the order of values.csv, which is the order of table.md."""
    path = folder / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        where = f"{path} line {line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, value, _, _ = fields
        if name not in config.rows:
            raise DatasheetError(f"{where}: row {name} is not in {config.path}")
        check_place(config, name, place, where)
        if not value.strip():
            raise DatasheetError(f"{where}: row {name} has no value")
        values.setdefault(name, []).append((number(value, where), place))
    missing = [name for name in config.rows if name not in values]
    if missing:
        raise DatasheetError(f"{path} has no value for {', '.join(missing)}")
    return values


def at_values(row):
    """{parameter: [values as text]} of a row's at table, in the order the row lists them."""
    return {key: [str(value) for value in (values if isinstance(values, list) else [values])]
            for key, values in row.get("at", {}).items()}


def check_place(config, name, place, where):
    """A place must be a corner, the at values and the sample that the row is run at."""
    match = WHERE.fullmatch(place)
    if not match:
        raise DatasheetError(f"{where}: cannot read the place {place!r}")
    row = config.rows[name]
    corners = row.get("corners", [corner["name"] for corner in config.corners])
    if match["corner"] not in corners:
        raise DatasheetError(f"{where}: row {name} is not run at {match['corner']}")

    # every at key, each at one of its listed values
    at = at_values(row)
    given = dict(pair.split("=", 1) for pair in match["at"].split())
    if sorted(given) != sorted(at):
        raise DatasheetError(f"{where}: the place {place!r} does not set exactly {', '.join(at) or 'no parameter'}")
    for key, value in given.items():
        if value not in at[key]:
            raise DatasheetError(f"{where}: row {name} is not run at {key}={value}")

    if match["sample"] and not row.get("samples"):
        raise DatasheetError(f"{where}: row {name} has no mismatch samples")


def read_table(folder, config, values):
    """{row: {limit, worst, unit, where, status}} from table.md, matched to values.csv by order and description."""
    path = folder / "spec" / "table.md"
    order = list(values)
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not begin with the table header of signoff")
    body = lines[2:]
    if len(body) != len(order):
        raise DatasheetError(f"{path} holds {len(body)} rows and values.csv {len(order)}")
    table = {}
    for line_number, (line, name) in enumerate(zip(body, order), 3):
        fields = split_row(line)
        where = f"{path} line {line_number}"
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: cannot read {line!r}")
        about, limit, worst, unit, place, _, _, status = fields
        if about != config.rows[name].get("about", name):
            raise DatasheetError(f"{where} is {about!r}, where values.csv has row {name}")
        if not worst:
            raise DatasheetError(f"{where}: row {name} has no worst value")
        if not re.fullmatch(r"(met|missed|measured)( on the schematic)?( \(stretch\))?", status):
            raise DatasheetError(f"{where}: cannot read the status {status!r}")
        worst = number(worst, where)

        # table.md rounds to five digits
        found = [value for value, other in values[name] if other == place]
        if not any(math.isclose(value, worst, rel_tol=1e-4) for value in found):
            raise DatasheetError(f"{where}: row {name} has no value {worst:g} at {place!r} in values.csv")
        table[name] = {"limit": limit, "worst": worst, "unit": unit, "where": place, "status": status.split()[0]}
    return table


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_figures(folder, bench, point):
    """{name: value} of what a run printed as 'name = number'.

    A deck prints in run.log and its post script in post.log, a command bench in command.log.
    """
    run = folder / "spec" / bench / point
    logs = [run / name for name in ("run.log", "post.log", "command.log") if (run / name).is_file()]
    if not any(path.name != "post.log" for path in logs):
        raise DatasheetError(f"{run} holds no run.log or command.log")
    figures = Figures(run)
    for path in logs:
        for line_number, line in enumerate(read_text(path).splitlines(), 1):
            match = FIGURE.fullmatch(line.strip())
            if match:
                name, value = match.groups()
                figures.setdefault(name, []).append(number(value, f"{path} line {line_number}"))
    return figures


class Figures(dict):
    """Printed figures by name. A figure that is used must have been printed once."""

    def __init__(self, run):
        super().__init__()
        self.run = run

    def __getitem__(self, name):
        if name not in self:
            raise DatasheetError(f"the run in {self.run} printed no {name}")
        values = super().__getitem__(name)
        if len(values) != 1:
            raise DatasheetError(f"the run in {self.run} printed {name} {len(values)} times")
        return values[0]


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


class Run:
    """One configuration's sign-off run folder, read against the configuration."""

    def __init__(self, folder, config, root):
        self.folder = Path(folder)
        self.config = config
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder} holds no spec folder of a sign-off run")
        self.values = read_values(self.folder, config)
        self.table = read_table(self.folder, config, self.values)
        self.root = root
        self.sources = {name: row_source(config, name, root) for name in config.rows}

    def bench_source(self, bench):
        return bench_source(self.config, bench, self.root)

    def corner_names(self):
        return [corner["name"] for corner in self.config.corners]

    def wave(self, bench, corner, name):
        return self.folder / "spec" / bench / folder_name(corner) / name


# Curves and records

def read_columns(path, names=None):
    """Columns of a wrdata file, by name from its header, or by the given names where it has none."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0].split()
    if names is None:
        if not all(re.fullmatch(r"[A-Za-z_]\w*", word) for word in header):
            raise DatasheetError(f"{path} has no header of column names")
        names, lines = header, lines[1:]
    rows = []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields for {len(names)} columns")
        rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path} has fewer than two rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_records(folder, corners):
    folder = Path(folder)
    thd = read_thd(folder / "thd_total.csv", corners)
    echo = read_csv(folder / "echo_train.csv", ECHO_HEADER, corners)
    for row in echo:
        if row["received"] not in (0, 1):
            raise DatasheetError(f"{folder / 'echo_train.csv'}: received is {row['received']:g}, not 0 or 1")
    run = read_text(folder / "run.txt").strip()
    if not run:
        raise DatasheetError(f"{folder / 'run.txt'} names no run")
    return thd, echo, " ".join(run.split())


def csv_rows(path, header, corners):
    """(where, fields by name) for each line of a record, after its header, field count and corner are checked."""
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != header:
        raise DatasheetError(f"{path} does not begin with {','.join(header)}")
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        where = f"{path} line {line_number}"
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(header)}")
        if fields[0] not in corners:
            raise DatasheetError(f"{where}: {fields[0]!r} is not a corner")
        yield where, dict(zip(header, fields))


def read_thd(path, corners):
    """The model's distortion sweep; a point the model cannot reach has modelled 0 and no figures."""
    rows = []
    for where, row in csv_rows(path, THD_HEADER, corners):
        if row["modelled"] not in ("0", "1"):
            raise DatasheetError(f"{where}: modelled is {row['modelled']!r}, not 0 or 1")
        if row["modelled"] == "0":
            if any(row[name] for name in ("hd2_dbc", "hd3_dbc", "thd_dbc")):
                raise DatasheetError(f"{where}: a point the model did not reach carries figures")
            continue
        rows.append({"corner": row["corner"], **{name: number(row[name], where) for name in THD_HEADER[1:-1]}})
    if not rows:
        raise DatasheetError(f"{path} holds no modelled point")
    return rows


def read_csv(path, header, corners):
    rows = [{"corner": row["corner"], **{name: number(row[name], where) for name in header[1:]}}
            for where, row in csv_rows(path, header, corners)]
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def worst_thd(rows):
    """The row of highest THD, the first of equals in record order."""
    return max(rows, key=lambda row: row["thd_dbc"])


def at_value(rows, key, value):
    return [row for row in rows if math.isclose(row[key], value, rel_tol=1e-6)]


def earliest_received(rows, corner):
    received = [row for row in rows if row["corner"] == corner and row["received"] == 1]
    return min(received, key=lambda row: row["arrival_ns"]) if received else None


# Supply rejection

def read_psrr(path):
    wave = read_columns(path)
    missing = [name for name in PSRR_COLUMNS if name not in wave]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    frequency = wave["frequency"]
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise DatasheetError(f"{path}: the frequency does not rise on every line")
    return wave


def at_frequency(wave, column, hertz, path):
    """A column at one frequency, interpolated linearly between the sweep's points."""
    frequency, values = wave["frequency"], wave[column]
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= hertz <= high:
            return values[index] + (values[index + 1] - values[index]) * (hertz - low) / (high - low)
    raise DatasheetError(f"{path} does not reach {hertz / 1e6:g} MHz")


def supply_rejection(run):
    """Gain from VDD to OUT at each corner: at the band's edges and centre, the psrr rows' worst, and the curve."""
    lines = []
    for corner in run.corner_names():
        figures = read_figures(run.folder, "psrr", folder_name(corner))
        path = run.wave("psrr", corner, "psrr.txt")
        wave = read_psrr(path)
        gains = [at_frequency(wave, "psr_db", mhz * 1e6, path) for mhz in (BAND_MHZ[0], CENTRE_MHZ, BAND_MHZ[1])]
        worst = figures["psrr_worst_db"]

        # The worst comes from the bench's finer sweep, so it can sit only slightly below these readings.
        if worst < max(gains) - 0.5:
            raise DatasheetError(f"the psrr run at {corner} printed psrr_worst_db = {worst:g}, below "
                                 f"{max(gains):.4g} dB read from {path}")
        lines.append({"corner": corner, "wave": wave, "gains_db": gains, "worst_db": worst,
                      "referred_dbohm": at_frequency(wave, "psrr_in_dbohm", CENTRE_MHZ * 1e6, path)})
    return lines


# Model reach

def reach(folder, corners):
    """Rows of the model-reach table at each corner, and the figures that no run printed."""
    table, missing = [], []
    for corner in corners:
        model = read_figures(folder, "model", folder_name(corner))
        for label, model_name, bench, bench_name in REACH:
            other = model if bench == "model" else read_figures(folder, bench, folder_name(corner))
            cells = []
            for figures, name, where in ((model, model_name, "model"), (other, bench_name, bench)):
                if name in figures:
                    cells.append(f"{figures[name]:.4g}")
                else:
                    cells.append("not printed")
                    missing.append(f"{where}.{name} at {corner}")
            table.append((corner, label, *cells))
    return table, missing


def reach_markdown(folder, corners):
    rows, missing = reach(Path(folder), corners)
    lines = ["| Corner | Figure | Model | Transistors |", "|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    if missing:
        lines += ["", "These figures were not printed by their runs: " + ", ".join(missing) + "."]
    return lines, missing


# Plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(pyplot, figure, path, run_name, source):
    footer = textwrap.wrap(f"Run: {run_name}. Source: {source}.", 120)
    figure.text(0.01, 0.01, "\n".join(footer), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(footer), 1, 1))
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": "scripts/datasheet.py"})
    pyplot.close(figure)
    if path.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, more than {PLOT_BYTES}")


def band(axes):
    axes.axvspan(*BAND_MHZ, color="0.92", zorder=0)


def plot_zt(pyplot, run, path, run_name):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in run.corner_names():
        curve = read_columns(run.wave("ac", corner, "zt.txt"), ["frequency", "zt"])
        axes.semilogx([f / 1e6 for f in curve["frequency"]], curve["zt"], label=corner)
    band(axes)
    for limit in (59, 63):
        axes.axhline(limit, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(1, 2000)
    axes.set_ylim(30, 70)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    save(pyplot, figure, path, run_name, "ac bench, " + run.bench_source("ac"))


def plot_noise(pyplot, run, path, run_name):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in run.corner_names():
        wave = run.wave("noise", corner, "noise.txt")
        if corner != TYPICAL and not wave.is_file():
            continue
        curve = read_columns(wave, ["frequency", "density"])
        axes.plot([f / 1e6 for f in curve["frequency"]], [d * 1e12 for d in curve["density"]], label=corner)
    axes.set_xlim(*BAND_MHZ)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Input noise density (pA/rtHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    save(pyplot, figure, path, run_name, "noise bench, .noise, " + run.bench_source("noise"))


def plot_wakeup(pyplot, run, path, run_name):
    wave = read_columns(run.wave("wakeup", TYPICAL, "wakeup.txt"))
    for name in ("time", "out", "ready", "en"):
        if name not in wave:
            raise DatasheetError(f"{run.wave('wakeup', TYPICAL, 'wakeup.txt')} has no column {name}")
    level = max(wave["en"]) / 2
    start = next((t for t, v in zip(wave["time"], wave["en"]) if v > level), None)
    if start is None:
        raise DatasheetError("EN never rises in the wake-up run at tt")
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    time = [(t - start) * 1e9 for t in wave["time"]]
    axes.plot(time, wave["out"], label="OUT", linewidth=0.8)
    axes.plot(time, wave["ready"], label="READY")
    axes.set_xlim(-50, 1000)
    axes.set_xlabel("Time after EN (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    save(pyplot, figure, path, run_name, "wakeup bench at tt, " + run.bench_source("wakeup"))


def plot_thd(pyplot, rows, corners, path_amplitude, path_frequency, records_run):
    at_centre = at_value(rows, "frequency_mhz", CENTRE_MHZ)
    at_swing = at_value(rows, "amplitude_vpp", THD_VPP)
    if not at_centre:
        raise DatasheetError("thd_total.csv holds no row at 35 MHz")
    if not at_swing:
        raise DatasheetError("thd_total.csv holds no row at 0.4 Vpp")
    for path, chosen, key, label in ((path_amplitude, at_centre, "amplitude_vpp", "Output amplitude (Vpp)"),
                                     (path_frequency, at_swing, "frequency_mhz", "Frequency (MHz)")):
        figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
        for corner in corners:
            points = sorted((row[key], row["thd_dbc"]) for row in chosen if row["corner"] == corner)
            if points:
                axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
        axes.axhline(-40, color="0.5", linestyle=":", linewidth=1)
        axes.set_xlabel(label)
        axes.set_ylabel("THD (dBc)")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper left")
        save(pyplot, figure, path, records_run, "model")


def plot_echo(pyplot, rows, corners, path, records_run):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in corners:
        points = sorted((row["depth_mm"], row["gain_error_db"]) for row in rows if row["corner"] == corner)
        if points:
            axes.semilogx(*zip(*points), marker="o" if len(points) < 200 else None, markersize=2,
                          linewidth=0.8, label=corner)
    for bound in (-1, 1):
        axes.axhline(bound, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Depth (mm)")
    axes.set_ylabel("Gain error (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save(pyplot, figure, path, records_run, "model")


def plot_psrr(pyplot, run, rejection, path, run_name):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for line in rejection:
        axes.semilogx([f / 1e6 for f in line["wave"]["frequency"]], line["wave"]["psr_db"], label=line["corner"])
    band(axes)
    axes.hlines(psrr_limit(run), *BAND_MHZ, colors="0.5", linestyles=":", linewidth=1)
    axes.set_xlim(0.1, 200)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain from VDD to OUT (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    save(pyplot, figure, path, run_name, "psrr bench, " + run.bench_source("psrr"))


def psrr_limit(run):
    row = run.config.rows.get("psrr", {})
    if "max" not in row:
        raise DatasheetError(f"{run.config.path} has no row psrr with a max")
    return row["max"]


# The document

def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def status_text(run, name, pending, notes):
    row = run.config.rows[name]
    words = run.table[name]["status"]
    if row.get("stretch"):
        words += ", stretch"
    reason = pending_reason(pending, run.config.name, name)
    if reason and words.startswith("missed"):
        notes.append((name, reason))
        words += f", pending ({len(notes)})"
    return words


def corner_cell(run, name, corner):
    """The row's figures at one corner: a value, each at value, or the range over the samples."""
    entries = [(value, WHERE.fullmatch(place)) for value, place in run.values[name]]
    entries = [(value, match) for value, match in entries if match["corner"] == corner]
    plain = [value for value, match in entries if not match["at"] and not match["sample"]]
    parts = [fmt(value) for value in plain]
    # at values in the order the row lists them, whatever the order of values.csv
    at = at_values(run.config.rows[name])

    def listed(text):
        return [at[key].index(value) for key, value in (pair.split("=", 1) for pair in text.split())]

    for text in sorted({match["at"].strip() for _, match in entries if match["at"]}, key=listed):
        values = [value for value, match in entries if match["at"].strip() == text and not match["sample"]]
        parts += [f"{text}: {fmt(value)}" for value in values]
    samples = [value for value, match in entries if match["sample"]]
    if samples:
        parts.append(f"{fmt(min(samples))} to {fmt(max(samples))} ({len(samples)} samples)")
    return "; ".join(parts)


def spec_lines(runs, pending):
    corners = runs[0].corner_names()
    lines = ["| Row | Description | Limit | " + " | ".join(corners) + " | Source | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    notes = []
    for run in runs:
        for name in run.values:
            entry = run.table[name]
            about = run.config.rows[name].get("about", name).replace("|", r"\|")
            limit = f"{entry['limit']} {entry['unit']}".strip()
            cells = [corner_cell(run, name, corner) for corner in corners]
            lines.append(f"| {name} | {about} | {limit} | " + " | ".join(cells) + " | "
                         f"{run.sources[name]} | {status_text(run, name, pending, notes)} |")
    return lines, notes


def corner_lines(config):
    lines = ["| Corner | Process | VDD | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                     f"{corner.get('res', 'typical')} |")
    return lines


def macro_ports(path):
    match = re.search(r"(?im)^\.subckt\s+dultra\s+([^\n]+)", read_text(path))
    if not match:
        raise DatasheetError(f"{path} defines no subcircuit dultra")
    ports = match.group(1).split()
    unknown = [port for port in ports if port not in PIN_USE]
    if unknown:
        raise DatasheetError(f"{path}: no pin description for {', '.join(unknown)}")
    extra = [port for port in PIN_USE if port not in ports]
    if extra:
        raise DatasheetError(f"{path}: the macro has no pin {', '.join(extra)}")
    return ports


def bench_figures(folder, bench, wanted):
    figures = read_figures(Path(folder) / bench, bench, TYPICAL)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"the {bench} run in {Path(folder) / bench} printed no {', '.join(missing)}")
    return {name: figures[name] for name in wanted}


def picture(path, alt, run_name, source):
    return [f"![{alt}]({path})", "", f"*Run: {run_name}. Source: {source}.*"]


def distortion_lines(records):
    lines = ["### Distortion", ""]
    if records is None:
        return lines + [NO_RECORDS]
    thd, _, records_run = records
    worst = worst_thd(thd)
    worst_swing = worst_thd(at_value(thd, "amplitude_vpp", THD_VPP))
    return lines + [
        f"THD from the model, against output amplitude at 35 MHz and against frequency at "
        f"0.4 Vpp (run: {records_run}). The highest THD at 0.4 Vpp is {fmt(worst_swing['thd_dbc'])} dBc at "
        f"{worst_swing['corner']} and {fmt(worst_swing['frequency_mhz'])} MHz, and over the whole sweep "
        f"{fmt(worst['thd_dbc'])} dBc at {worst['corner']}, {fmt(worst['frequency_mhz'])} MHz and "
        f"{fmt(worst['amplitude_vpp'])} Vpp. The model's fitted curves end near 0.55 Vpp, where the sink "
        f"leaves saturation, so larger swings have no point. The model reads 0.6 to 2.6 dB below the "
        f"transistors at 0.4 Vpp (see Model reach), and the transistor figure is the thd row above.",
        "",
        *picture("datasheet/thd_amplitude.png", "THD against output amplitude", records_run, "model"),
        "",
        *picture("datasheet/thd_frequency.png", "THD against frequency", records_run, "model"),
    ]


def supply_lines(run, rejection, run_name):
    lines = [
        "### Supply rejection",
        "",
        "The gain from VDD to OUT at each sign-off corner, with 1 V of AC on VDD and on the bias source and "
        "control drivers that share it, and the front end held as when READY. The band is shaded and the "
        "dotted line is the limit of the psrr row. The gains at 17.5, 35 and 52.5 MHz are read from the "
        "plotted sweep, and the worst over the band is the psrr row's own figure, from a finer sweep of the "
        "band. The input-referred figure is the ripple in volts over the echo current that gives the same "
        "output, in dBOhm, so a larger number is better.",
        "",
        "| Corner | 17.5 MHz | 35 MHz | 52.5 MHz | Worst, 17.5 to 52.5 MHz | Input-referred at 35 MHz |",
        "|---|---|---|---|---|---|",
    ]
    for line in rejection:
        gains = " | ".join(f"{fmt(gain)} dB" for gain in line["gains_db"])
        lines.append(f"| {line['corner']} | {gains} | {fmt(line['worst_db'])} dB | "
                     f"{fmt(line['referred_dbohm'])} dBOhm |")
    return lines + ["", *picture("datasheet/psrr.png", "Supply rejection", run_name,
                                 "psrr bench, " + run.bench_source("psrr"))]


def echo_lines(records, corners):
    lines = ["### Pulse-echo train", ""]
    if records is None:
        return lines + [NO_RECORDS]
    _, echo, records_run = records
    lines += [
        f"The model's duty-cycled pulse-echo train (run: {records_run}): the gain error of each echo against "
        f"its depth, with the 1 dB bounds dotted.",
        "",
        "| Corner | Echoes | Received within 1 dB | Earliest received |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        mine = [row for row in echo if row["corner"] == corner]
        if not mine:
            continue
        first = earliest_received(echo, corner)
        text = f"{fmt(first['arrival_ns'])} ns ({fmt(first['depth_mm'])} mm)" if first else "none"
        lines.append(f"| {corner} | {len(mine)} | {sum(int(row['received']) for row in mine)} | {text} |")
    return lines + ["", *picture("datasheet/echo_train.png", "Gain error against depth", records_run, "model")]


def render(context):
    main, core = context["runs"]
    run_name = context["run_name"]
    recovery, cin = context["benches"]
    corners = main.corner_names()
    spec, notes = spec_lines(context["runs"], context["pending"])
    records_run = context["records"][2] if context["records"] else None
    integrator_source = context["integrator_source"]

    lines = [
        "# DULTRA datasheet",
        "",
        f"This file and the plots in `datasheet/` are generated by `scripts/datasheet.py` (`make datasheet`) "
        f"from the inputs of one run (run: {run_name}). Edits by hand are lost on the next run.",
        "",
        "DULTRA is the receive preamplifier of a CMUT probe chip, built in SKY130. One of two CMUT elements "
        "is switched onto a resistive-feedback transimpedance amplifier, which gives about 61 dBOhm over "
        "17.5 to 52.5 MHz and drives the TGC input through an output gate. The macro sleeps while the "
        "pulser fires and draws only leakage. When EN rises, a small sequencer clocked at 40 MHz turns "
        "the bias on, pre-charges the input and the bias filters, and raises READY once gain and output "
        "level have settled. `doc/design.md` explains the circuit block by block.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Use |",
        "|---|---|---|",
    ]
    lines += [f"| {port} | {PIN_USE[port][0]} | {PIN_USE[port][1]} |" for port in context["ports"]]

    lines += [
        "",
        "## Operating conditions",
        "",
        "The macro works from a supply of 1.62 to 1.98 V at 0 to 85 C. The chip must supply a bias current of "
        "40 to 60 uA (50 uA nominal) from a PMOS source into IBIAS, and a clock of 36 to 44 MHz (40 MHz "
        "nominal) on CLK. The sign-off benches run at the nominal current and clock, and the row thd_ibias "
        "repeats the distortion test at both ends of the current's range. Each element is modelled, as "
        "the specification gives it, as 44 pF with a motional branch resonant at 35 MHz and 1 pF of bond "
        "parasitic, and its echo as a current I = V_bias dC/dt (2.12 aF/Pa at a 60 V bias). OUT drives the TGC input, 3.2 pF in parallel with 310 kOhm. The sign-off corners are "
        "these:",
        "",
        *corner_lines(main.config),
        "",
        "## Specification",
        "",
        f"Every row of both sign-off configurations at each corner (run: {run_name}). A cell gives the "
        f"figure, each value of a parameter that the row is run at, or the range over the mismatch samples, "
        f"and it is empty where the row is not run at that corner. The README gives each row's worst "
        f"figure. `signoff/dultra.toml` judges the macro, where the core is the "
        f"netlist extracted from its layout and the other blocks are schematic netlists with junction areas "
        f"and estimated wire loads. `signoff/dultra_core.toml` judges the drawn core alone. The model rows "
        f"come from the Python model, whose parameters are read from block runs at the same corner. A "
        f"stretch row gates nothing.",
        "",
        *spec,
    ]
    if notes:
        lines += ["", "These rows are missed and stand open in `signoff/pending`:", ""]
        lines += [f"{index}. {name}: {reason}" for index, (name, reason) in enumerate(notes, 1)]

    lines += [
        "",
        "## Curves",
        "",
        f"Every curve below comes from the sign-off run (run: {run_name}), except the model's long records"
        + (f" (run: {records_run})" if records_run else "") + ". Each plot names its run and source underneath.",
        "",
        "### Transimpedance",
        "",
        "The transimpedance from element A's echo current to OUT at each sign-off corner, with the front end "
        "held as when READY. The band is shaded and the dotted lines are the limits at 35 MHz.",
        "",
        *picture("datasheet/zt.png", "Transimpedance against frequency", run_name, "ac bench, " + main.bench_source("ac")),
        "",
        "### Input noise",
        "",
        "The input-referred noise current density over the band, from `.noise` with noiseless motional "
        "resistors, so it is the macro's own noise.",
        "",
        *picture("datasheet/noise.png", "Input noise density", run_name,
                 "noise bench, .noise, " + main.bench_source("noise")),
        "",
        *supply_lines(main, context["rejection"], run_name),
        "",
        *distortion_lines(context["records"]),
        "",
        "### Wake-up",
        "",
        "OUT and READY after EN rises at tt, with a 35 MHz echo tone on element A throughout. OUT is held "
        "low until the output gate closes, and READY follows once gain and level have settled.",
        "",
        *picture("datasheet/wakeup.png", "Wake-up at tt", run_name, "wakeup bench at tt, " + main.bench_source("wakeup")),
        "",
        *echo_lines(context["records"], corners),
        "",
        "### Layout",
        "",
        "The drawn core amplifier, as `scripts/layout_png.py` pictures the GDS that `layout/dultra_core.py` writes.",
        "",
        "![dultra_core layout](dultra_core_layout.png)",
        "",
        "## Integration figures",
        "",
        f"Two benches of the datasheet's own configuration, `signoff/datasheet/dultra_datasheet.toml`, "
        f"cover what no sign-off row does. They run at tt only, with the front end held as when READY, on "
        f"the netlists of the sign-off benches ({integrator_source}). They gate nothing (run: {run_name}).",
        "",
        f"Overload recovery is read after an eight-cycle 35 MHz burst of {fmt(recovery['burst_ua'])} uA, "
        f"ten times the echo current that gives 0.4 Vpp at OUT, over that echo tone. The time runs from the "
        f"burst's end to the end of the first one-period window after which OUT's mean stays within 20 mV, "
        f"and the tone's amplitude within 1 dB, of their values before the burst.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| OUT during the burst | {fmt(recovery['burst_vpp_out'])} Vpp |",
        f"| Level back within 20 mV | {fmt(recovery['t_level_ns'])} ns |",
        f"| Gain back within 1 dB | {fmt(recovery['t_gain_ns'])} ns |",
        f"| Recovered | {fmt(recovery['t_recover_ns'])} ns |",
        "",
        "The input admittance is read at element A's pin with the element removed and the rest as when "
        "READY. The loop holds the pin nearly still, so the element sees a low impedance that rises with "
        "frequency, an inductive one, and its equivalent parallel capacitance is negative.",
        "",
        "| Frequency | Parallel capacitance | Parallel resistance |",
        "|---|---|---|",
    ]
    for label, suffix in (("17.5 MHz", "17p5"), ("35 MHz", "35"), ("52.5 MHz", "52p5")):
        lines.append(f"| {label} | {fmt(cin[f'cp_{suffix}_pf'])} pF | {fmt(cin[f'rp_{suffix}_ohm'])} Ohm |")
    lines += [
        "",
        f"At 35 MHz the pin's impedance is {fmt(cin['zin_35_ohm'])} Ohm, and its reactance is that of "
        f"{fmt(cin['ls_35_nh'])} nH in series.",
        "",
        "## Model reach",
        "",
        f"The model's figures beside the transistor benches' own at each corner (run: {run_name}). "
        f"The transistor transimpedance is the model bench's own block run, the others are the ac, noise "
        f"and thd benches. These print and gate nothing.",
        "",
        *context["reach"],
    ]
    return "\n".join(lines) + "\n"


def build(arguments):
    root = Path(arguments.root).resolve()
    if not arguments.run_name.strip():
        raise DatasheetError("no run name was given")
    run_name = " ".join(arguments.run_name.split())
    pending = read_pending(root / PENDING)
    configs = [Config(path, root) for path in CONFIGS]
    runs = [Run(Path(arguments.signoff_run) / config.name, config, root) for config in configs]
    main = runs[0]
    corners = main.corner_names()

    records = None if arguments.no_records else read_records(arguments.records, corners)
    folder = arguments.benches
    benches = (
        bench_figures(folder, "recovery", ["burst_ua", "burst_vpp_out", "t_level_ns", "t_gain_ns",
                                           "t_recover_ns"]),
        bench_figures(folder, "cin", ["cp_17p5_pf", "cp_35_pf", "cp_52p5_pf", "rp_17p5_ohm", "rp_35_ohm",
                                      "rp_52p5_ohm", "zin_35_ohm", "ls_35_nh"]),
    )
    datasheet_config = Config("signoff/datasheet/dultra_datasheet.toml", root)
    integrator_source = bench_source(datasheet_config, "recovery", root)
    rejection = supply_rejection(main)
    psrr_limit(main)

    reach_lines, missing = reach_markdown(main.folder, corners)
    for name in missing:
        print(f"datasheet: not printed: {name}", file=sys.stderr)

    out = Path(arguments.out)
    picture = out.parent / "dultra_core_layout.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing; scripts/layout_png.py makes it")
    context = {
        "runs": runs, "run_name": run_name, "records": records, "benches": benches, "pending": pending,
        "ports": macro_ports(root / MACRO), "reach": reach_lines, "integrator_source": integrator_source,
        "rejection": rejection,
    }
    text = render(context)

    plots = out.parent / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    for name in RECORD_PLOTS:
        (plots / name).unlink(missing_ok=True)
    pyplot = plotting()
    plot_zt(pyplot, main, plots / "zt.png", run_name)
    plot_noise(pyplot, main, plots / "noise.png", run_name)
    plot_wakeup(pyplot, main, plots / "wakeup.png", run_name)
    if records:
        thd, echo, records_run = records
        plot_thd(pyplot, thd, corners, plots / "thd_amplitude.png", plots / "thd_frequency.png", records_run)
        plot_echo(pyplot, echo, corners, plots / "echo_train.png", records_run)
    plot_psrr(pyplot, main, rejection, plots / "psrr.png", run_name)
    out.write_text(text)


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--reach", metavar="RUN", help="print the model-reach table of this sign-off run folder and stop")
    options.add_argument("--signoff-run", default="build/signoff", help="folder of the sign-off runs, one a configuration")
    options.add_argument("--benches", default="build/datasheet", help="folder of the datasheet benches' runs")
    options.add_argument("--records", default="build/records", help="folder of the model's long records")
    options.add_argument("--no-records", action="store_true",
                         help="leave the model's long records out, and say so in the document")
    options.add_argument("--run-name", help="the run that made the inputs, printed with every figure")
    options.add_argument("--out", default="doc/datasheet.md")
    options.add_argument("--root", default=".", help="the project's root")
    arguments = options.parse_args(arguments)

    try:
        if arguments.reach:
            root = Path(arguments.root).resolve()
            config = Config(CONFIGS[0], root)
            lines, missing = reach_markdown(arguments.reach, [corner["name"] for corner in config.corners])
            print("\n".join(lines))
            for name in missing:
                print(f"datasheet: not printed: {name}", file=sys.stderr)
            return 0
        if arguments.run_name is None:
            raise DatasheetError("--run-name is required")
        build(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
