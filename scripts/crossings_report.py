#!/usr/bin/env python3
"""Write the crossing-corner table from what `signoff sim` printed at each crossing."""

import argparse
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

FIGURE = re.compile(r"[A-Za-z_]\w*=\S+")
ROW = re.compile(r"row (?P<name>\w+), (?P<verdict>met|missed) on the (?P<netlist>[a-z]+): "
                 r"(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^()]+)\) at (?P<corner>[^\s;]+)"
                 r"(?P<at>(?: [A-Za-z_]\w*=[^\s;=]+)*)(?:; \d+ values from \S+ to \S+)?")


class ReportError(Exception):
    pass


def load_config(path):
    """The configuration and everything it includes, as one list of tables."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}") from error

    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = [table]
    for include in includes:
        tables += load_config(include)
    return tables


def parse_figures(text):
    items = [item.strip() for item in text.split(",")]
    if not all(FIGURE.fullmatch(item) for item in items):
        return False
    for item in items:
        try:
            float(item.split("=", 1)[1])
        except ValueError:
            return False
    return True


def read_run(path, benches, corners):
    """(bench, corner, rows) from the log of one `signoff sim` run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error

    figure_lines = []
    rows = []
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        head, _, rest = line.partition(": ")
        words = head.split(" ")
        if len(words) == 2 and words[0] in benches and words[1] in corners:
            if not parse_figures(rest):
                raise ReportError(f"{where} prints no figures: {line!r}")
            figure_lines.append(words)
        elif line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match:
                raise ReportError(f"{where} cannot be read: {line!r}")
            try:
                value = float(match["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{where} has no figure: {line!r}")
            rows.append(match.groupdict())

    if len(figure_lines) != 1:
        raise ReportError(f"{path} holds {len(figure_lines)} figure lines of a crossing run, not one")
    bench, corner = figure_lines[0]
    if not rows:
        raise ReportError(f"{path} judges no row")
    for row in rows:
        if row["corner"] != corner:
            raise ReportError(f"{path} judges {row['name']} at {row['corner']}, not at {corner}")
    return bench, corner, rows


def parse_only(text, corners):
    """{bench: corners} from "bench=corner,corner bench=corner", each bench run at those corners alone."""
    only = {}
    for item in text.split():
        bench, _, listed = item.partition("=")
        where = [corner for corner in listed.split(",") if corner]
        if not bench or not where or bench in only:
            raise ReportError(f"cannot read {item!r} in the list of benches run at some corners only")
        unknown = [corner for corner in where if corner not in corners]
        if unknown:
            raise ReportError(f"{bench} is listed at {', '.join(unknown)}, which the corner list lacks")
        only[bench] = set(where)
    return only


def collect(config, corners, logs, only=None):
    tables = load_config(config)
    defined = {corner["name"]: corner for corner in tables[0].get("corner", [])}
    for corner in corners:
        if corner not in defined:
            raise ReportError(f"{config} defines no corner {corner}")
    benches = {bench["name"] for table in tables for bench in table.get("bench", [])}
    specs = [spec for table in tables for spec in table.get("spec", [])]
    order = {spec["name"]: index for index, spec in enumerate(specs)}

    runs = set()
    cells = {}
    for log in logs:
        bench, corner, rows = read_run(log, benches, corners)
        if (bench, corner) in runs:
            raise ReportError(f"{bench} at {corner} is given twice")
        runs.add((bench, corner))
        for row in rows:
            if row["name"] not in order:
                raise ReportError(f"{log} judges {row['name']}, which {config} does not hold")
            # a row run at parameter values prints its worst with those values, and only such a row
            keys = sorted(pair.split("=", 1)[0] for pair in row["at"].split())
            if keys != sorted(specs[order[row["name"]]].get("at", {})):
                raise ReportError(f"{log} judges {row['name']} at {row['at'].strip() or 'no parameter'}, "
                                  f"which its row in {config} does not list")
            if (row["name"], corner) in cells:
                raise ReportError(f"{row['name']} at {corner} is judged twice")
            cells[row["name"], corner] = row

    # a bench listed in only runs at its own corners, and its rows' other cells read "not run"
    only = only or {}
    for bench, where in only.items():
        if bench not in benches:
            raise ReportError(f"{config} holds no bench {bench}")
        for corner in sorted(where):
            if (bench, corner) not in runs:
                raise ReportError(f"no run of {bench} at {corner} was given")
    names = sorted({name for name, _ in cells}, key=order.get)
    for corner in corners:
        for name in names:
            bench = specs[order[name]]["figure"].split(".")[0]
            expected = corner in only.get(bench, corners)
            if expected and (name, corner) not in cells:
                raise ReportError(f"no run judged {name} at {corner}")
            if not expected and (name, corner) in cells:
                raise ReportError(f"{name} is judged at {corner}, where {bench} is not listed")
    for name in names:
        limits = {(cells[name, corner]["limit"], cells[name, corner]["unit"]) for corner in corners
                  if (name, corner) in cells}
        if len(limits) != 1:
            raise ReportError(f"{name} is printed with different limits or units")
    netlists = {row["netlist"] for row in cells.values()}
    if len(netlists) != 1:
        raise ReportError(f"the runs used more than one netlist: {', '.join(sorted(netlists))}")

    judged = {spec["name"]: spec for spec in specs if spec["name"] in names}
    return [defined[corner] for corner in corners], names, judged, cells, netlists.pop()


def cell_text(cell):
    """The figure and verdict, with the parameter values of a row's worst where it is run at several."""
    at = f" ({cell['at'].strip()})" if cell["at"] else ""
    return f"{cell['value']}{at} {cell['verdict']}"


def drawn_cells(config):
    """Cells that the configuration gives a layout, so that every bench holding them runs them extracted."""
    return sorted({cell["name"] for table in load_config(config) for cell in table.get("cell", [])
                   if "layout" in cell})


CROSSINGS_TITLE = "Crossing corners"
CROSSINGS_INTRO = ("The sign-off corners cover the extremes of each range on its own. At the crossings of those "
                   "ranges (slow and cold, fast and hot at low supply, passives against transistors) we run each "
                   "block's shortest bench once, outside CI, with the corners of `{config}`.")


def render(config, corners, names, specs, cells, netlist, revision, date, drawn=(),
           title=CROSSINGS_TITLE, intro=CROSSINGS_INTRO, target="make crossings"):
    # corner parameters (a clock period, for example) get a column of their own
    parameters = any(corner.get("params") for corner in corners)
    lines = [
        f"# {title}",
        "",
        f"This file is generated by `scripts/crossings_report.py` through `{target}`. "
        "Edits by hand are lost on the next run.",
        "",
        intro.format(config=config),
        "",
        "| Corner | Process | VDD | Temperature | Passives |" + (" Parameters |" if parameters else ""),
        "|---|---|---|---|---|" + ("---|" if parameters else ""),
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        line = (f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | "
                f"{corner['temp']} C | {passives} |")
        if parameters:
            values = corner.get("params", {})
            line += " " + ", ".join(f"{name} = {value}" for name, value in sorted(values.items())) + " |"
        lines.append(line)

    lines += ["", "The rows judged are these, with the limits that the sign-off printed.", "",
              "| Row | Bench | Limit | Description |", "|---|---|---|---|"]
    for name in names:
        cell = next(cells[name, corner["name"]] for corner in corners if (name, corner["name"]) in cells)
        limit = f"{cell['limit']} {cell['unit']}"
        if specs[name].get("stretch"):
            limit += " (stretch, gates nothing)"
        bench = specs[name]["figure"].split(".")[0]
        lines.append(f"| {name} | {bench} | {limit} | {specs[name].get('about', '')} |")

    lines += ["", "## Results", "",
              f"Every figure comes from one `signoff sim` run at revision {revision} on {date}, on the "
              f"{netlist} netlists with no mismatch. Each cell gives the figure and the sign-off's verdict."
              + (f" Wherever a bench holds {', '.join(drawn)}, that cell is the netlist extracted from its "
                 f"layout, and the sign-off names the run by its other blocks, which are schematic." if drawn else ""),
              "",
              "| Corner | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for corner in corners:
        row = [cell_text(cells[name, corner["name"]]) if (name, corner["name"]) in cells else "not run"
               for name in names]
        lines.append(f"| {corner['name']} | " + " | ".join(row) + " |")
    if any((name, corner["name"]) not in cells for name in names for corner in corners):
        lines += ["", "A cell reads \"not run\" where its bench is not run at that corner by this target."]

    missed = [(name, corner["name"]) for name in names for corner in corners
              if (name, corner["name"]) in cells and cells[name, corner["name"]]["verdict"] == "missed"]
    lines += ["", "## Missed cases", ""]
    if not missed:
        lines.append("Every row was met at every corner of this table.")
    else:
        lines += ["These cases were missed:", ""]
        for name, corner in missed:
            cell = cells[name, corner]
            note = ", a stretch row" if specs[name].get("stretch") else ""
            lines.append(f"- {name}{note}, at {corner}{cell['at']}: {cell['value']} {cell['unit']} ({cell['limit']})")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--config", required=True, help="the crossings configuration")
    options.add_argument("--corners", required=True, help="the crossing corners, in table order")
    options.add_argument("--revision", required=True, help="git describe --always --dirty")
    options.add_argument("--out", required=True, type=Path)
    options.add_argument("--title", default=CROSSINGS_TITLE, help="the document's heading")
    options.add_argument("--intro", default=CROSSINGS_INTRO,
                         help="the paragraph that says why these corners are run; {config} names the configuration")
    options.add_argument("--target", default="make crossings", help="the make target that writes the document")
    options.add_argument("--only", default="",
                         help="benches run at some corners alone, as bench=corner,corner separated by spaces")
    options.add_argument("logs", nargs="+", type=Path, help="what each `signoff sim` run printed")
    arguments = options.parse_args(arguments)

    corners = arguments.corners.split()
    try:
        if not corners or len(set(corners)) != len(corners):
            raise ReportError(f"the corner list {arguments.corners!r} is empty or repeats a corner")
        if not arguments.revision.strip():
            raise ReportError("no revision was given")
        table = collect(arguments.config, corners, arguments.logs, parse_only(arguments.only, corners))
        drawn = drawn_cells(arguments.config)
    except ReportError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 1

    finished = max(log.stat().st_mtime for log in arguments.logs)
    date = datetime.fromtimestamp(finished, timezone.utc).date().isoformat()
    arguments.out.write_text(render(arguments.config, *table, arguments.revision, date, drawn,
                                    arguments.title, arguments.intro, arguments.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
