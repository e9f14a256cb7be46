#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
RESULT_COLUMNS = ["Row", "Crossing", "Figure", "Limit", "Result"]
RESULT_WORDS = {True: "met", False: "**missed**", None: "stated"}


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    corners: list[str]
    reason: str = ""

    @property
    def stated(self):
        return self.low is None and self.high is None

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.stated:
            return "none"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"

    def quantity(self, figure):
        # Four digits read well, but never where the rounding would move the figure across its limit.
        shown = f"{figure.value:.4g}"
        if self.meets(float(shown)) != self.meets(figure.value):
            shown = figure.text
        return f"{shown} {self.unit}".strip()

    def worst(self, figures):
        """The figure nearest its limit, or furthest past it, of several printed at one crossing."""
        if self.stated:
            # A stated row has no limit to measure against, so its worst figure is its largest one.
            return max(figures, key=lambda figure: abs(figure.value))

        def margin(figure):
            room = [figure.value - self.low] if self.low is not None else []
            room += [self.high - figure.value] if self.high is not None else []
            return min(room)
        return min(figures, key=margin)

    def meets(self, value):
        """Whether the value is within the limit, and None for a stated row."""
        if self.stated:
            return None
        if self.low is not None and value < self.low:
            return False
        return self.high is None or value <= self.high


@dataclass
class Figure:
    text: str
    value: float
    netlist: str


# CONFIGURATION

def describe_corner(corner):
    if "res" in corner or "cap" in corner:
        passives = f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
    else:
        passives = "typical resistors and capacitors"
    return f"{corner['process']} transistors, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def load_config(path):
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from error

    corners = {corner["name"]: describe_corner(corner) for corner in config.get("corner", [])}
    if not corners:
        raise ReportError(f"{path}: no [[corner]]")

    rows = []
    for spec in config.get("spec", []):
        limited = "min" in spec or "max" in spec
        if "samples" in spec:
            raise ReportError(f"{path}: row {spec['name']} is a sampled row, which this report does not cover")
        if spec.get("stretch") and limited:
            raise ReportError(f"{path}: row {spec['name']} is a stretch row with a limit, which this report does not cover")
        if not spec.get("stretch") and not limited:
            raise ReportError(f"{path}: row {spec['name']} has no limit")
        unknown = set(spec.get("corners", [])) - set(corners)
        if unknown:
            raise ReportError(f"{path}: row {spec['name']} names unknown corners {sorted(unknown)}")
        rows.append(Row(
            name=spec["name"],
            bench=spec["figure"].split(".")[0],
            low=spec.get("min"),
            high=spec.get("max"),
            unit=spec.get("unit", ""),
            corners=spec.get("corners", list(corners)),
            reason=spec.get("reason", ""),
        ))
    if not rows:
        raise ReportError(f"{path}: no [[spec]] rows")
    return config.get("name", Path(path).stem), corners, rows


# FIGURES

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: figure {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: figure {text!r} is not finite")
    return value


def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error

    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: header is not {','.join(HEADER)}")

    figures = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ReportError(f"{where}: {len(fields)} fields where {len(HEADER)} are expected")
        row, corner, text, _unit, netlist = (field.strip() for field in fields)
        if not row or not corner:
            raise ReportError(f"{where}: row or crossing is empty")
        # a bench may print a row's figure more than once a run (fd_gain once a frame)
        figures.setdefault((row, corner), []).append(Figure(text, parse_number(text, where), netlist))
    return figures


def read_verdict(path):
    """signoff's verdict, its failed checks and the status of each spec item, from report.json."""
    try:
        report = json.loads(Path(path).read_text())
        checks = report["checks"]
        failed = [name for name, check in checks.items() if check["status"] == "fail"]
        items = checks["spec"]["items"]
        return report["verdict"], failed, {item["name"]: item["status"] for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: unreadable report ({error})") from error


# RESULTS

def collect(rows, corners, figures, benches):
    """(row, crossing, figure, met) for every crossing of every row whose bench ran."""
    run = [row for row in rows if benches is None or row.bench in benches]
    left_out = [row for row in rows if row not in run]
    if not run:
        raise ReportError("no row of the configuration belongs to the benches that ran")

    expected = {(row.name, corner) for row in run for corner in row.corners}
    unknown = sorted(set(figures) - expected)
    if unknown:
        raise ReportError(f"figures for rows or crossings that were not expected: {unknown}")

    results = []
    for row in run:
        for corner in corners:
            if corner not in row.corners:
                continue
            printed = figures.get((row.name, corner))
            if not printed:
                raise ReportError(f"no figure for {row.name} at {corner}")
            figure = row.worst(printed)
            results.append((row, corner, figure, row.meets(figure.value)))
    return results, left_out


def check_verdict(results, statuses):
    # signoff gives a stretch row no item, so only rows with a limit are compared
    for row in {row.name: row for row, *_ in results if not row.stated}.values():
        status = statuses.get(row.name)
        missed = any(not met for judged, _, _, met in results if judged is row)
        if status == "pass" and missed or status == "fail" and not missed:
            raise ReportError(f"signoff gives {row.name} '{status}', which its figures against the limit contradict")


# DOCUMENT

def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text


def drawn_blocks(config):
    try:
        with open(config, "rb") as file:
            cells = tomllib.load(file).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from error
    return [cell["name"] for cell in cells if cell.get("layout")]


def render(config, name, corners, rows, results, left_out, run):
    drawn = drawn_blocks(config)
    netlists = sorted({figure.netlist for _, _, figure, _ in results})
    misses = [(row, corner, figure) for row, corner, figure, met in results if met is False]
    judged = [result for result in results if not result[0].stated]

    text = [
        ".. Generated by crossings/report.py from the figures of a crossings run.",
        "   Rerun the generator (make crossings) rather than editing this file.",
        "",
        "Crossings",
        "=========",
        "",
        "CI runs the pixel at the specification's corners tt, ss and ff (signoff/ascura.toml).",
        f"The configuration {config} ({name}) runs each block's shortest bench once at",
        "the crossings that the specification's ranges allow, against the specification's limits and",
        "the project's own rows. CI does not run it.",
        "",
        "The crossings are:",
        "",
    ]
    text += [f"- ``{corner}``: {description}" for corner, description in corners.items()]

    held = {}
    for row in rows:
        if row.reason:
            held.setdefault((tuple(row.corners), row.reason), []).append(row.name)
    for (names, reason), held_rows in held.items():
        places = words(f"``{corner}``" for corner in names)
        text += ["", f"The rows {words(held_rows)} run at {places} only ({reason})."]

    text += ["", "Results", "-------", ""]
    figures = len(judged)
    text.append(
        f"{figures - len(misses)} of {figures} figures meet their limit. A figure is marked "
        "missed when it lies outside the row's limit."
    )
    for row in {row.name: row for row, *_ in results if row.stated}.values():
        largest = row.worst([figure for stated, _, figure, _ in results if stated is row])
        corner = next(corner for stated, corner, figure, _ in results if stated is row and figure is largest)
        text += ["", f"{row.name} is stated with no limit. Its largest figure over the crossings is "
                 f"{row.quantity(largest)}, at ``{corner}``."]
    if drawn:
        text += ["", f"{words(drawn)} are simulated from their extracted netlists (capacitance only) "
                 "in every bench that includes them, and the other blocks from their schematics. "
                 f"signoff's values.csv gives the netlist of these figures as {words(netlists)}."]
    text.append("")
    lines = [
        [row.name, f"``{corner}``", row.quantity(figure), row.limit(), RESULT_WORDS[met]]
        for row, corner, figure, met in results
    ]
    text += list_table(RESULT_COLUMNS, lines)

    if misses:
        text += ["", "Each of these misses must be mended and kept as a row, or listed in signoff/pending:", ""]
        text += [f"- {row.name} at ``{corner}``: {row.quantity(figure)} (limit {row.limit()})"
                 for row, corner, figure in misses]

    if left_out:
        names = words(row.name for row in left_out)
        benches = words(sorted({row.bench for row in left_out}))
        text += ["", f"This run left out the {benches} benches, so the rows {names} were not run."]

    text += ["", "Run", "---", ""]
    text.append(f"The figures are from ``{run['command']}`` on commit ``{run['commit']}``.")
    if run["changed"]:
        text.append(
            f"The tree had uncommitted changes in {run['changed']} files at the time, so the commit "
            "alone does not reproduce it."
        )
    if run.get("verdict"):
        failed = f", with {words(run['failed'])} failed" if run["failed"] else ""
        text.append(f"signoff's verdict was ``SIGNOFF {run['verdict']}``{failed}.")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/crossings.rst from a crossings run")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", required=True, help="the run's folder, with spec/values.csv")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--changed", type=int, required=True, help="uncommitted files when it ran")
    parser.add_argument("--benches", nargs="+", help="the benches that ran, where not all did")
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{40}", args.commit):
            raise ReportError(f"commit {args.commit!r} is not a full git hash")
        if args.changed < 0:
            raise ReportError("--changed is negative")

        name, corners, rows = load_config(args.config)
        folder = Path(args.run)
        figures = read_values(folder / "spec" / "values.csv")
        results, left_out = collect(rows, corners, figures, args.benches)

        run = {"command": args.command, "commit": args.commit, "changed": args.changed}
        report = folder / "report.json"
        if report.exists():
            run["verdict"], run["failed"], statuses = read_verdict(report)
            check_verdict(results, statuses)
        text = render(args.config, name, corners, rows, results, left_out, run)
    except ReportError as error:
        print(f"crossings report: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"wrote {args.out}: {len(results)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
