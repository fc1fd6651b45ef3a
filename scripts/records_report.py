#!/usr/bin/env python3
"""Collects the model's long records into build/records and writes doc/long_records.md from them."""

import argparse
import csv
import math
import sys
from pathlib import Path

THD_TABLE = "thd_sweep.csv"
THD_HEADER = ["corner", "frequency_mhz", "amplitude_vpp", "hd3_dbc"]
TOTAL_TABLE = "thd_total.csv"
TOTAL_HEADER = ["corner", "frequency_mhz", "amplitude_vpp", "hd2_dbc", "hd3_dbc", "thd_dbc", "modelled"]
ECHO_TABLE = "echo_train.csv"
ECHO_HEADER = ["corner", "arrival_ns", "depth_mm", "gain_error_db", "received"]
FAULT_TABLE = "fault_echo.csv"
FAULT_HEADER = ["tree", "earliest_echo_ns"]
FAULT_TREES = ("clean", "boost_off")
RUN_LINE = "run.txt"
FAULT_RUN_LINE = "fault_run.txt"
FAILURES = "failures.txt"
FAULT_FAILURES = "fault_failures.txt"

THD_LIMIT_DBC = -40.0
CENTRE_MHZ = 35.0
CENTRE_VPP = 0.4


class RecordError(Exception):
    pass


# Reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def read_rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != header:
        raise RecordError(f"{path}: the header is not {','.join(header)}")
    rows = table[1:]
    for number_, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}, line {number_}: {len(row)} fields for {len(header)} names")
    return rows


def read_thd(path):
    table = {}
    for index, (corner, frequency, amplitude, hd3) in enumerate(read_rows(path, THD_HEADER), start=2):
        where = f"{Path(path).name}, line {index}"
        table.setdefault(corner, []).append((number(frequency, where), number(amplitude, where), number(hd3, where)))
    return table


def read_total(path):
    """Per corner, (frequency, amplitude, HD2, HD3, THD) with None for the three where the model does not reach."""
    table = {}
    for index, (corner, frequency, amplitude, *values, modelled) in enumerate(read_rows(path, TOTAL_HEADER), start=2):
        where = f"{Path(path).name}, line {index}"
        if modelled == "1":
            figures = [number(value, where) for value in values]
        elif modelled == "0" and not any(values):
            figures = [None, None, None]
        else:
            raise RecordError(f"{where}: modelled is {modelled!r} with values {values!r}")
        table.setdefault(corner, []).append((number(frequency, where), number(amplitude, where), *figures))
    return table


def read_echoes(path):
    table = {}
    for index, (corner, arrival, depth, error, received) in enumerate(read_rows(path, ECHO_HEADER), start=2):
        where = f"{Path(path).name}, line {index}"
        if received not in ("0", "1"):
            raise RecordError(f"{where}: received is {received!r}, not 0 or 1")
        table.setdefault(corner, []).append((number(arrival, where), number(depth, where), number(error, where),
                                             received == "1"))
    return table


def read_line(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise RecordError(f"{path}: {len(lines)} lines, expected one naming the run")
    return lines[0]


def read_failures(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return [line.strip() for line in path.read_text().splitlines() if line.strip()]


def read_fault(folder):
    """The fault's run line, earliest echo by tree and failures, or None where fault-echo has not been run."""
    files = [folder / name for name in (FAULT_RUN_LINE, FAULT_TABLE, FAULT_FAILURES)]
    if not any(path.exists() for path in files):
        return None
    run = read_line(files[0])
    echoes = {}
    for index, (tree, value) in enumerate(read_rows(files[1], FAULT_HEADER), start=2):
        if tree not in FAULT_TREES or tree in echoes:
            raise RecordError(f"{FAULT_TABLE}, line {index}: unexpected tree {tree!r}")
        echoes[tree] = number(value, f"{FAULT_TABLE}, line {index}")
    failures = read_failures(files[2])
    if len(echoes) + len(failures) < len(FAULT_TREES):
        raise RecordError(f"{FAULT_TABLE}: a tree has neither a figure nor a failure")
    return run, echoes, failures


# Collecting the corners' tables

def collect(folder, corners):
    """Joins each corner's tables into one, skipping the corners listed as failed."""
    folder = Path(folder)
    failures = read_failures(folder / FAILURES)
    failed = {corner for corner in corners if any(f"at {corner}:" in line for line in failures)}
    for name, header in ((THD_TABLE, THD_HEADER), (TOTAL_TABLE, TOTAL_HEADER), (ECHO_TABLE, ECHO_HEADER)):
        rows = []
        for corner in corners:
            if corner in failed:
                continue
            part = read_rows(folder / corner / "spec" / "records" / corner / name, header)
            if not part or any(row[0] != corner for row in part):
                raise RecordError(f"{corner}/{name}: empty, or rows of another corner")
            rows += part
        with open(folder / name, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(header)
            writer.writerows(rows)


# Summaries

def crossing(sweep, limit=THD_LIMIT_DBC):
    """Where THD first rises through the limit along (amplitude, THD), interpolated, and whether the model reached it.

    Returns (amplitude, "crossed"), (amplitude, "first") when the smallest point already misses, or
    (largest modelled amplitude, "range") when the model's range ends below the limit.
    """
    previous = None
    for amplitude, thd in sweep:
        if thd is None:
            break
        if thd > limit:
            if previous is None:
                return amplitude, "first"
            low, below = previous
            return low + (limit - below) / (thd - below) * (amplitude - low), "crossed"
        previous = (amplitude, thd)
    if previous is None:
        raise RecordError("the model reaches no amplitude of the sweep at 35 MHz")
    return previous[0], "range"


def thd_summary(points):
    """THD at 0.4 Vpp and 35 MHz, the amplitude sweep, the -40 dBc crossing and the band's worst."""
    centre = [point for point in points if math.isclose(point[0], CENTRE_MHZ) and math.isclose(point[1], CENTRE_VPP)]
    if len(centre) != 1 or centre[0][4] is None:
        raise RecordError("the sweep has no single modelled point at 0.4 Vpp and 35 MHz")
    by_amplitude = sorted((amplitude, thd) for frequency, amplitude, _, _, thd in points
                          if math.isclose(frequency, CENTRE_MHZ))
    by_frequency = [(frequency, thd) for frequency, amplitude, _, _, thd in points
                    if math.isclose(amplitude, CENTRE_VPP) and thd is not None]
    return {
        "centre": centre[0][2:],
        "amplitudes": by_amplitude,
        "crossing": crossing(by_amplitude),
        "worst_frequency": max(by_frequency, key=lambda point: point[1]),
        "above": sorted((frequency, amplitude) for frequency, amplitude, _, _, thd in points
                        if thd is not None and thd > THD_LIMIT_DBC),
    }


def crossing_sentence(corner, summary):
    amplitude, kind = summary["crossing"]
    if kind == "crossed":
        return (f"At {corner} the model's THD rises through {THD_LIMIT_DBC:g} dBc at {amplitude:.2f} Vpp, "
                f"so by the model the amplifier misses the limit above that swing.")
    if kind == "first":
        return f"At {corner} the model's THD is above {THD_LIMIT_DBC:g} dBc already at {amplitude:g} Vpp."
    return (f"At {corner} the model's THD stays below {THD_LIMIT_DBC:g} dBc up to {amplitude:g} Vpp, where the "
            f"swing leaves the range its curves were fitted on, so the model does not give the crossing.")


def thd_lines(summaries):
    corners = list(summaries)
    lines = ["| Corner | HD2 (dBc) | HD3 (dBc) | THD (dBc) | Worst THD over 17.5 to 52.5 MHz (dBc) |",
             "|---|---|---|---|---|"]
    for corner, summary in summaries.items():
        hd2, hd3, thd = summary["centre"]
        frequency, worst = summary["worst_frequency"]
        lines.append(f"| {corner} | {hd2:.1f} | {hd3:.1f} | {thd:.1f} | {worst:.1f} at {frequency:g} MHz |")
    amplitudes = sorted({amplitude for summary in summaries.values() for amplitude, _ in summary["amplitudes"]})
    lines += ["", "THD at 35 MHz against the output swing (dBc, blank where the model does not reach):", "",
              "| Swing (Vpp) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for amplitude in amplitudes:
        cells = []
        for corner in corners:
            found = [thd for point, thd in summaries[corner]["amplitudes"] if math.isclose(point, amplitude)]
            cells.append(f"{found[0]:.1f}" if found and found[0] is not None else "")
        lines.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")
    lines += ["", *[crossing_sentence(corner, summary) for corner, summary in summaries.items()]]
    above = {corner: [point for point in summary["above"] if not math.isclose(point[0], CENTRE_MHZ)]
             for corner, summary in summaries.items()}
    for corner, points in above.items():
        if points:
            listed = ", ".join(f"{frequency:g} MHz" for frequency, _ in points)
            lines.append(f"At {corner} and 0.4 Vpp the THD exceeds {THD_LIMIT_DBC:g} dBc at {listed}.")
    if not any(above.values()):
        lines.append(f"At 0.4 Vpp the THD stays below {THD_LIMIT_DBC:g} dBc over the band at every corner.")
    return lines


def echo_summary(echoes):
    """The first and last echo received, the first recorded, and the misses after the first received."""
    echoes = sorted(echoes)
    received = [index for index, echo in enumerate(echoes) if echo[3]]
    if not received:
        return {"count": len(echoes), "first": echoes[0], "earliest": None, "last": None, "missed": None}
    return {
        "count": len(echoes),
        "first": echoes[0],
        "earliest": echoes[received[0]],
        "last": echoes[received[-1]],
        "missed": sum(1 for echo in echoes[received[0]:] if not echo[3]),
    }


# Document

def fault_sentences(fault):
    if fault is None:
        return ["The boost-off fault has not been run with these records (`make fault-echo`)."], True
    run, echoes, failures = fault
    lines = [f"Run: {run}.", ""]
    if echoes:
        lines += ["| Tree | Earliest echo within 1 dB (ns) |", "|---|---|"]
        lines += [f"| {'as it stands' if tree == 'clean' else 'VBP boost leg left off'} | {echoes[tree]:.1f} |"
                  for tree in FAULT_TREES if tree in echoes]
        lines.append("")
    moved = "clean" in echoes and "boost_off" in echoes and echoes["boost_off"] != echoes["clean"]
    if moved:
        lines.append(f"With the boost leg left off, the earliest echo moves from {echoes['clean']:.1f} ns "
                     f"to {echoes['boost_off']:.1f} ns after EN, so the model sees the fault.")
    elif not failures:
        lines.append("The earliest echo does not move with the boost leg left off, so the model misses the fault.")
    lines += [f"The run failed: {failure}." for failure in failures]
    return lines, moved


def document(run, thd, echoes, failures, fault):
    corners = list(dict.fromkeys([*thd, *echoes]))
    summaries = {corner: thd_summary(thd[corner]) for corner in thd}
    trains = {corner: echo_summary(echoes[corner]) for corner in echoes}
    lines = [
        "<!-- Generated by scripts/records_report.py from build/records. Do not edit. -->",
        "",
        "# Long records from the model",
        "",
        "These records are too long for CI, so `make records` and `make fault-echo` make them and "
        "`scripts/records_report.py` writes this page. Every figure comes from the behavioural model, fitted at "
        "each corner to block runs with the core as its extracted netlist and the other blocks as schematics.",
        "",
        f"Run: {run}.",
        "",
        "## Distortion",
        "",
        "The model's distortion is HD2 and HD3 at OUT, referred to the swing there, and THD is their root-sum. "
        "They come from static curves fitted at each corner: the follower and sink's current into VO against "
        "VGS3 and VO, D1's own conductance against its swing, and the input device's curvature. A harmonic "
        "balance carries these through the loop's linear network at f, 2f and 3f. The follower dominates, "
        "because its current swings by a third of its bias to drive Cf, Rf and the TGC load. A point whose "
        "swing leaves the fitted range (VO near the sink's edge of saturation) is not modelled.",
        "",
        "THD at 0.4 Vpp and 35 MHz:",
        "",
        *thd_lines(summaries),
    ]
    lines += ["", "## Pulse-echo train", "",
              "The train transmits at 9.9 kHz with EN low for 1 us while the pulser fires, so EN lands on a new "
              "clock phase each time. A column of reflectors returns an echo every 2.5 ns after EN, from the "
              "first one that the output gate passes in every transmit to the last before EN falls again. "
              "An echo's gain error is the largest over the transmits, against the settled gain, and the echo is "
              "received when that is within 1 dB.", "",
              "| Corner | Echoes | First echo (ns, dB) | Earliest received (ns, mm) | Last received (ns, mm) | "
              "Missed after the earliest |",
              "|---|---|---|---|---|---|"]
    for corner, train in trains.items():
        first = train["first"]
        if train["earliest"] is None:
            lines.append(f"| {corner} | {train['count']} | {first[0]:.1f}, {first[2]:.2f} | none | none | |")
            continue
        earliest, last = train["earliest"], train["last"]
        lines.append(f"| {corner} | {train['count']} | {first[0]:.1f}, {first[2]:.2f} | {earliest[0]:.1f}, "
                     f"{earliest[1]:.2f} | {last[0]:.1f}, {last[1]:.1f} | {train['missed']} |")
    lines.append("")
    unreceived = [corner for corner, train in trains.items() if train["earliest"] is None]
    missed = [corner for corner, train in trains.items() if train["missed"]]
    if unreceived:
        lines.append(f"No echo is received at {', '.join(unreceived)}.")
    if missed:
        lines.append(f"At {', '.join(missed)} some echoes after the earliest received one fall outside 1 dB.")
    if not unreceived and not missed:
        lines.append("At every corner each echo from the earliest received one to the end of the window is "
                     "received within 1 dB.")
    fault_lines, moved = fault_sentences(fault)
    lines += ["", "## Boost-off fault", "",
              "The fault leaves the VBP line's boost leg off during pre-charge (the planted fault "
              "`tests/faults/bias_boost_off.patch`), applied to a copy of the tree. The model bench runs at tt "
              "on the copy and on the tree as it stands.", "", *fault_lines, "", "## Failed runs", ""]
    missing = [corner for corner in corners if corner not in thd or corner not in echoes]
    if failures or missing:
        lines += [f"- {failure}" for failure in failures]
        lines += [f"- {corner}: a table is missing" for corner in missing]
    else:
        lines.append("Every corner's records run finished.")
    return "\n".join(lines) + "\n", moved


def report(folder, out):
    folder = Path(folder)
    run = read_line(folder / RUN_LINE)
    failures = read_failures(folder / FAILURES)
    read_thd(folder / THD_TABLE)
    thd = read_total(folder / TOTAL_TABLE)
    echoes = read_echoes(folder / ECHO_TABLE)
    if not thd and not failures:
        raise RecordError(f"{THD_TABLE} holds no corner and no run failed")
    fault = read_fault(folder)
    text, moved = document(run, thd, echoes, failures, fault)
    Path(out).write_text(text)
    return fault is None or moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", required=True, help="the records folder, build/records")
    parser.add_argument("--collect", nargs="+", metavar="CORNER", help="join these corners' tables and stop")
    parser.add_argument("--out", help="the document to write")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            collect(args.records, args.collect)
            return 0
        if not args.out:
            parser.error("--out is needed to write the document")
        return 0 if report(args.records, args.out) else 1
    except RecordError as error:
        print(f"records_report: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
