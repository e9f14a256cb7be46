#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import io
import itertools
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import measure, tester
from ascura.ngspice import SimulationError, parse
from crossings.report import (ReportError, Row, check_verdict, describe_corner, list_table, parse_number,
                              read_values, read_verdict, words)

import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure as Chart

CONFIGURATIONS = ["ascura", "pixel_core", "cds_stage", "passive_amp", "memory_bank", "column_bias", "pixel"]
PIXEL = "ascura"
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")

# Where each bench's figures come from. signoff's values.csv calls every pixel row
# "schematic", although the five drawn blocks are extracted in every pixel bench that holds
# them, so the datasheet never takes the label from there.
SOURCES = {
    "ascura": {
        "burst": "extracted",
        "store": "extracted",
        "store_dark": "extracted",
        "amp": "extracted",
        "droop": "extracted",
        "followers": "extracted",
        "trim": "extracted",
        "startup": "extracted",
        "sink_match": "extracted",
        "vpre_settle": "extracted",
        "model": "model",
        "sequencer": "RTL",
        "sequencer_reset": "RTL",
        "sequencer_flow": "routed",
    },
    "pixel_core": {"conversion_gain": "extracted"},
    "cds_stage": {"cds": "extracted"},
    "passive_amp": {"amp": "extracted"},
    "memory_bank": {"droop": "extracted"},
    "column_bias": {"vpre_settle": "extracted"},
    "pixel": {"transfer": "extracted"},
}

ROWS_FILE = "datasheet_rows.rst"
BURST_FILE = "datasheet_burst.png"
TRANSFER_FILE = "datasheet_transfer.png"
TRIM_FILE = "datasheet_trim.png"
NOISE_FILE = "datasheet_noise.png"
NOISE_BEFORE = Path(__file__).resolve().parent / "noise_terms_before.csv"

TRANSFER_COLUMNS = ["fd_step_mv", "memory_step_mv"]
TERMS_COLUMNS = ["term", "node", "at_node_uv", "gain_to_fd", "at_fd_uv", "source"]
NOISE_FIGURE = "model.noise_uv"

SIZE = (6, 3.5)                # in
DPI = 100


@dataclass
class SpecRow(Row):
    configuration: str = ""
    figure: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    at: dict = field(default_factory=dict)

    def limit(self):
        if self.low is None and self.high is None:
            return "none"
        return super().limit()

    def relative(self):
        bounds = [bound for bound in (self.low, self.high) if bound is not None]
        return bool(bounds) and all(bound != 0 for bound in bounds)

    def margin(self, value):
        """Room inside the nearer limit, negative past it, as a fraction of that limit, or in
        the row's unit where a limit is zero. None where the row has no limit."""
        sides = [(value - self.low, self.low)] if self.low is not None else []
        sides += [(self.high - value, self.high)] if self.high is not None else []
        if not sides:
            return None
        if self.relative():
            return min(room / abs(bound) for room, bound in sides)
        return min(room for room, _ in sides)

    def margin_text(self, margin):
        if self.relative():
            percent = 100 * margin
            return f"{percent:.0f} %" if abs(percent) >= 10 else f"{percent:.2g} %"
        return f"{margin:.4g} {self.unit}".strip()

    def places(self):
        """(corner, where) of every figure the row must have, as values.csv names them."""
        for corner in self.corners:
            if self.statistic:
                yield corner, f"{corner}, {self.statistic} of {self.samples} samples"
            elif self.samples:
                for sample in range(1, self.samples + 1):
                    yield corner, f"{corner} sample {sample}"
            elif self.at:
                for values in itertools.product(*(value if isinstance(value, list) else [value]
                                                  for value in self.at.values())):
                    condition = " ".join(f"{key}={value:g}" if isinstance(value, (int, float)) else f"{key}={value}"
                                         for key, value in zip(self.at, values))
                    yield corner, f"{corner} {condition}"
            else:
                yield corner, corner


@dataclass
class Reading:
    corner: str
    where: str
    figure: object


@dataclass
class Configuration:
    name: str
    path: Path
    run: Path
    corners: dict
    rows: list
    readings: dict = field(default_factory=dict)
    items: dict = field(default_factory=dict)
    verdict: str = ""


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from error


def load_configuration(path):
    config = read_toml(path)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = read_toml(ROOT / name)
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def typical_corner(corners, path):
    for name, corner in corners.items():
        if corner.get("process") == "tt":
            return name
    raise ReportError(f"{path}: no corner with tt transistors")


def spec_rows(name, path, config):
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if not corners:
        raise ReportError(f"{path}: no [[corner]]")

    rows = []
    for spec in config.get("spec", []):
        where = f"{path}: row {spec.get('name')}"
        try:
            bench, _ = spec["figure"].split(".")
            samples = int(spec.get("samples", 0))
            statistic = spec.get("statistic", "")
            if statistic and (statistic not in STATISTICS or not samples):
                raise ReportError(f"{where}: statistic {statistic!r} without samples or unknown")
            if samples and "at" in spec:
                raise ReportError(f"{where}: samples together with at, which the datasheet does not lay out")
            default = [typical_corner(corners, path)] if samples else list(corners)
            unknown = set(spec.get("corners", [])) - set(corners)
            if unknown:
                raise ReportError(f"{where}: unknown corners {sorted(unknown)}")
            rows.append(SpecRow(
                name=spec["name"],
                bench=bench,
                low=spec.get("min"),
                high=spec.get("max"),
                unit=spec.get("unit", ""),
                corners=spec.get("corners", default),
                reason=spec.get("reason", ""),
                configuration=name,
                figure=spec["figure"],
                about=spec.get("about", ""),
                stretch=bool(spec.get("stretch", False)),
                samples=samples,
                statistic=statistic,
                at=spec.get("at", {}),
            ))
        except (KeyError, ValueError, TypeError) as error:
            raise ReportError(f"{where}: unreadable ({error!r})") from error

        if rows[-1].bench not in SOURCES.get(name, {}):
            raise ReportError(f"{where}: no source is known for bench {rows[-1].bench} of configuration {name}")
    if not rows:
        raise ReportError(f"{path}: no [[spec]] rows")
    return corners, rows


def configurations(names, config_folder, run_folder):
    listed = set(names)
    present = {path.stem for path in Path(config_folder).glob("*.toml") if not path.name.endswith(".limits.toml")}
    left_out = sorted(present - listed)
    if left_out:
        raise ReportError(f"{config_folder}: configurations {words(left_out)} are not in the datasheet")
    if PIXEL not in listed:
        raise ReportError(f"the pixel configuration {PIXEL} is not in the datasheet")

    loaded = []
    for name in names:
        path = Path(config_folder) / f"{name}.toml"
        corners, rows = spec_rows(name, path, load_configuration(path))
        loaded.append(Configuration(name, path, Path(run_folder) / name, corners, rows))
    return loaded


# FIGURES

def collect(configuration):
    """Every row's readings, or None where the row has no figure at all."""
    values = configuration.run / "spec" / "values.csv"
    figures = read_values(values)

    expected = {(row.name, where) for row in configuration.rows for _, where in row.places()}
    unknown = sorted(set(figures) - expected)
    if unknown:
        raise ReportError(f"{values}: figures for rows or places that {configuration.path} does not hold: {unknown}")

    for row in configuration.rows:
        places = list(row.places())
        found = [(corner, where) for corner, where in places if (row.name, where) in figures]
        if not found:
            configuration.readings[row.name] = None
            continue
        missing = [where for corner, where in places if (row.name, where) not in figures]
        if missing:
            raise ReportError(f"{values}: no figure for {row.name} at {words(missing)}")
        configuration.readings[row.name] = [Reading(corner, where, figure)
                                            for corner, where in found for figure in figures[row.name, where]]


def check_report(configuration):
    """Hold the figures against signoff's own report of the same run."""
    path = configuration.run / "report.json"
    configuration.verdict, _, statuses = read_verdict(path)
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        configuration.items = {item["name"]: item for item in spec["items"]}
        reported = {key.removeprefix("spec."): float(entry["value"])
                    for key, entry in spec["figures"].items() if key.startswith("spec.")}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path}: unreadable report ({error!r})") from error

    measured = {name for name, readings in configuration.readings.items() if readings}
    if measured != set(reported):
        disagree = sorted(measured ^ set(reported))
        raise ReportError(f"{path}: values.csv and report.json disagree on whether {words(disagree)} were measured")
    for row in configuration.rows:
        readings = configuration.readings[row.name]
        if readings and not any(math.isclose(reading.figure.value, reported[row.name], rel_tol=1e-6, abs_tol=1e-12)
                                for reading in readings):
            raise ReportError(f"{path}: {row.name} is {reported[row.name]:g}, which values.csv does not hold")
        if row.stretch:
            continue
        if row.name not in statuses:
            raise ReportError(f"{path}: no item for row {row.name}")
        if not readings and statuses[row.name] == "pass":
            raise ReportError(f"{path}: {row.name} passes with no figure")

    results = [(row, reading.corner, reading.figure, row.meets(reading.figure.value))
               for row in configuration.rows if not row.stretch
               for reading in configuration.readings[row.name] or []]
    try:
        check_verdict(results, statuses)
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


# TABLE

def worst(row, readings):
    return min(readings, key=lambda reading: row.margin(reading.figure.value))


def spread(row, readings):
    figures = sorted((reading.figure for reading in readings), key=lambda figure: figure.value)
    lowest, highest = row.quantity(figures[0]), row.quantity(figures[-1])
    if lowest == highest:
        return lowest
    return f"{lowest.removesuffix(row.unit).strip()} to {highest}"


def corner_cell(row, readings, corner):
    here = [reading for reading in readings if reading.corner == corner]
    if not here:
        return ""
    if row.margin(here[0].figure.value) is None:
        return spread(row, here)
    chosen = worst(row, here)
    condition = chosen.where.removeprefix(corner).strip()
    return row.quantity(chosen.figure) + (f" at {condition}" if condition else "")


def mismatch_cell(row, readings):
    places = [corner for corner in row.corners if any(reading.corner == corner for reading in readings)]
    if not row.statistic:
        return f"{spread(row, readings)} ({row.samples} samples at {words(places)})"
    if len(places) == 1:
        return f"{row.statistic} {row.quantity(readings[0].figure)} ({row.samples} samples at {places[0]})"
    each = words(f"{row.quantity(reading.figure)} at {reading.corner}" for reading in readings)
    return f"{row.statistic} {each} ({row.samples} samples at each)"


def status(row, readings, item):
    pending = ", pending" if item and item.get("pending") else ""
    if not readings:
        text = "not measured" + pending
    elif row.low is None and row.high is None:
        text = "stated"
    elif all(row.meets(reading.figure.value) for reading in readings):
        text = "met"
    else:
        text = "**missed**" + pending
    return f"{text} (stretch)" if row.stretch else text


def table_line(configuration, row, columns):
    readings = configuration.readings[row.name]
    cells = [configuration.name, row.name, row.about, row.limit()]
    if readings and not row.samples:
        cells += [corner_cell(row, readings, corner) for corner in columns]
    else:
        cells += [""] * len(columns)
    cells.append(mismatch_cell(row, readings) if readings and row.samples else "")

    least = ""
    if readings and row.margin(readings[0].figure.value) is not None:
        chosen = worst(row, readings)
        least = f"{row.margin_text(row.margin(chosen.figure.value))} at {chosen.where}"
    cells += [least, status(row, readings, configuration.items.get(row.name)),
              SOURCES[configuration.name][row.bench]]

    # a cell that starts with a dash could read as an option list
    return [f"\\{cell}" if cell.startswith("-") else cell for cell in cells]


def corner_columns(loaded):
    described = {}
    for configuration in loaded:
        for name, corner in configuration.corners.items():
            text = describe_corner(corner)
            if described.setdefault(name, text) != text:
                raise ReportError(f"{configuration.path}: corner {name} differs from that of another configuration")
    return described


def render_rows(loaded, run):
    corners = corner_columns(loaded)
    folders = words(str(configuration.run) for configuration in loaded)
    verdicts = words(f"{configuration.name} {configuration.verdict}" for configuration in loaded)

    named = (f"The folders are {folders}, made by the command {run['command']} on commit {run['commit']}. "
             "Rerun the generator (make datasheet) instead.")
    text = [".. Generated by doc/datasheet_figures.py from the run folders below, and not to be edited by hand."]
    text += textwrap.wrap(named, width=96, initial_indent="   ", subsequent_indent="   ",
                          break_long_words=False, break_on_hyphens=False)
    text += [
        "",
        f"The figures are from ``{run['command']}`` on commit ``{run['commit']}``.",
        f"signoff's verdicts were {verdicts}.",
        "",
        "The corners are:",
        "",
    ]
    text += [f"- ``{name}``: {description}" for name, description in corners.items()]
    text += [
        "",
        "A row gives its figure at every corner at which it is judged, and a mismatch row gives its",
        "samples at the typical corner. Where a bench prints several figures at one corner, the one",
        "nearest the limit is given. The margin is the least room to the nearer limit over all the",
        "row's figures, as a fraction of that limit, or in the row's unit where the limit is zero.",
        "A negative margin is a miss. Stretch rows gate nothing.",
        "",
        "The source column is taken from a table of benches in doc/datasheet_figures.py and not from",
        "signoff's values.csv, which labels the rows of every bench that holds a kit buffer as",
        "simulated on the schematic. The sources are:",
        "",
        "- extracted: the drawn blocks (pixel_core, cds_stage, passive_amp, memory_bank and column_bias,",
        "  or the pixel cell) from their extracted netlists with capacitance only, and the kit buffers",
        "  on the control lines from their SPICE",
        "- model: the Python model of errors and noise",
        "- RTL: the sequencer's own testbenches in Icarus",
        "- routed: the sequencer after placement and routing",
        "",
    ]
    lines = [table_line(configuration, row, corners) for configuration in loaded for row in configuration.rows]
    header = ["Configuration", "Row", "About", "Limit", *corners, "Mismatch", "Least margin", "Status", "Source"]
    text += list_table(header, lines)
    return "\n".join(line.rstrip() for line in text) + "\n"


# INPUT FILES

def failure(path, error):
    message = str(error)
    return ReportError(message if str(path) in message else f"{path}: {message}")


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise failure(path, error) from error


def read_table(path, columns, numbers):
    lines = [fields for fields in csv.reader(io.StringIO(read_text(path))) if fields]
    header = [name.strip() for name in lines[0]] if lines else []
    missing = [name for name in columns if name not in header]
    if missing:
        raise ReportError(f"{path}: no column {words(missing)}")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ReportError(f"{path}:{number}: {len(fields)} fields where {len(header)} are expected")
        record = dict(zip(header, (value.strip() for value in fields)))
        for name in numbers:
            record[name] = parse_number(record[name], f"{path}:{number}")
        records.append(record)
    if not records:
        raise ReportError(f"{path}: no data")
    return records


def load_bench(name):
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PLOTS

def chart():
    figure = Chart(figsize=SIZE, dpi=DPI)
    figure.set_layout_engine("constrained")
    return figure


def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def burst_plot(folder, corner):
    path = folder / "spec" / "burst" / corner / "readout.txt"
    bench = load_bench("burst")
    try:
        vectors = measure.read_vectors(path, bench.PROBED)
    except (OSError, ValueError) as error:
        raise failure(path, error) from error

    time = vectors["time"]
    readout, end = bench.slot(0), bench.slot(16)
    if time[0] > 0 or time[-1] < end * (1 - 1e-6):
        raise ReportError(f"{path}: the record runs {time[0] * 1e6:.3g} to {time[-1] * 1e6:.3g} us, "
                          f"short of the readout end at {end * 1e6:.3g} us")

    figure = chart()
    burst_axes, read_axes = figure.subplots(1, 2, sharey=True)
    shown = time <= readout
    colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(bench.CELLS)))
    for node, color in zip(bench.CELLS, colors):
        burst_axes.plot(time[shown] * 1e6, vectors[node][shown], color=color, linewidth=0.8)
    burst_axes.set_title(f"cells m0 to m15, burst ({corner})", fontsize=9)
    burst_axes.set_xlabel("time (us)")
    burst_axes.set_ylabel("voltage (V)")

    shown = time >= readout
    read_axes.plot(time[shown] * 1e6, vectors[bench.COLUMN][shown], color="black", linewidth=0.8)
    read_axes.set_title(f"column, readout of 16 cells ({corner})", fontsize=9)
    read_axes.set_xlabel("time (us)")
    for axes in (burst_axes, read_axes):
        axes.tick_params(labelsize=8)
        axes.grid(alpha=0.3)
    return png(figure)


def transfer_plot(folder, corners):
    figure = chart()
    axes = figure.subplots()
    for corner in corners:
        path = folder / "spec" / "model" / corner / "transfer.csv"
        records = read_table(path, TRANSFER_COLUMNS, TRANSFER_COLUMNS)
        fd = np.array([record["fd_step_mv"] for record in records])
        memory = np.array([record["memory_step_mv"] for record in records])
        if len(set(fd)) < 2:
            raise ReportError(f"{path}: fewer than two FD steps")
        order = np.argsort(fd)
        slope = np.polyfit(fd, memory, 1)[0]
        axes.plot(fd[order], memory[order], marker="o", markersize=3, linewidth=1,
                  label=f"{corner}, slope {slope:.2f}")
    axes.set_title("FD to memory transfer", fontsize=9)
    axes.set_xlabel("FD step (mV)")
    axes.set_ylabel("memory step (mV)")
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return png(figure)


def trim_plot(folder, corners):
    figure = chart()
    axes = figure.subplots()
    for name, corner in corners.items():
        path = folder / "spec" / "trim" / name / "trim_sweep.log"
        # the bench sweeps the search point first and the corner's own point second
        own = (float(corner["temp"]), float(corner["vdd"]))
        try:
            table = tester.currents(parse(read_text(path)), [tester.SEARCH, own])
            code = tester.nearest_code({code: table[0, code] for code in tester.CODES})
        except (SimulationError, ValueError) as error:
            raise failure(path, error) from error
        currents = [table[1, code] for code in tester.CODES]
        line, = axes.plot(tester.CODES, currents, marker="o", markersize=3, linewidth=1,
                          label=f"{name}, trimmed to code {code}")
        axes.plot([code], [table[1, code]], marker="o", markersize=8, fillstyle="none", color=line.get_color())
    axes.axhline(tester.TARGET_UA, color="grey", linestyle="--", linewidth=0.8, label=f"target {tester.TARGET_UA:g} uA")
    axes.set_title(f"code found at {tester.SEARCH[0]:g} C and {tester.SEARCH[1]:g} V, held at each corner",
                   fontsize=9)
    axes.set_xlabel("trim code")
    axes.set_ylabel("column bias current (uA)")
    axes.set_xticks(tester.CODES)
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return png(figure)


def noise_row(configuration):
    rows = [row for row in configuration.rows if row.figure == NOISE_FIGURE and not row.stretch]
    if len(rows) != 1 or rows[0].high is None:
        raise ReportError(f"{configuration.path}: no single row with a maximum for {NOISE_FIGURE}")
    return rows[0]


def noise_terms(path):
    """Term names and their uV at FD from a model bench's terms.csv."""
    records = read_table(path, TERMS_COLUMNS, ["at_node_uv", "gain_to_fd", "at_fd_uv"])
    names = [record["term"] for record in records]
    if len(set(names)) != len(names):
        raise ReportError(f"{path}: a term is listed twice")
    for record in records:
        if not record["term"]:
            raise ReportError(f"{path}: a term has no name")
        # the chart adds the total itself, so a total row would count every term twice
        if record["term"].lower().startswith("total"):
            raise ReportError(f"{path}: holds a total row")
        if record["at_fd_uv"] < 0:
            raise ReportError(f"{path}: {record['term']} is negative at FD")
    return names, np.array([record["at_fd_uv"] for record in records])


def noise_plot(folder, corner, row, readings, before=NOISE_BEFORE):
    """Terms at FD of this run beside those of the design before the noise closure."""
    path = folder / "spec" / "model" / corner / "terms.csv"
    names, at_fd = noise_terms(path)
    earlier, at_fd_before = noise_terms(before)
    if earlier != names:
        raise ReportError(f"{before}: terms {words(earlier)} where {path} has {words(names)}")
    total = float(np.sqrt(np.sum(at_fd ** 2)))
    total_before = float(np.sqrt(np.sum(at_fd_before ** 2)))
    for reading in readings or []:
        if reading.corner == corner and not math.isclose(total, reading.figure.value, rel_tol=0.005):
            raise ReportError(f"{path}: the terms add up to {total:.4g} uV where values.csv gives "
                              f"{row.name} {reading.figure.text} uV")
    limit = row.high

    figure = chart()
    axes = figure.subplots()
    positions = np.arange(len(names) + 1)
    height = 0.4
    old_bars = axes.barh(positions - height / 2, np.append(at_fd_before, total_before), height=height,
                         color="lightgray", label="before the noise closure")
    bars = axes.barh(positions + height / 2, np.append(at_fd, total), height=height,
                     color=["tab:blue"] * len(names) + ["black"], label="this run")
    axes.bar_label(old_bars, fmt="%.0f", fontsize=6, padding=2, color="gray")
    axes.bar_label(bars, fmt="%.0f", fontsize=7, padding=2)
    axes.axvline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} uV")
    axes.set_yticks(positions, names + ["root sum of squares"], fontsize=7)
    axes.invert_yaxis()
    axes.set_xlim(0, 1.15 * max(total, total_before, limit))
    axes.set_title(f"noise at FD ({corner})", fontsize=9)
    axes.set_xlabel("uV rms")
    axes.tick_params(axis="x", labelsize=8)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    return png(figure)


# OUTPUT

def write_all(outputs):
    """Write every file under a temporary name first, so that a failure leaves the old set whole."""
    temporary = {}
    try:
        for path, data in outputs.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary[path] = path.with_name(f".{path.name}.tmp")
            temporary[path].write_bytes(data)
        for path, name in temporary.items():
            name.replace(path)
    except OSError as error:
        for name in temporary.values():
            name.unlink(missing_ok=True)
        raise ReportError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's rows and plots from signoff run folders")
    parser.add_argument("--configurations", nargs="+", default=CONFIGURATIONS)
    parser.add_argument("--signoff", default="signoff", help="the folder of the configurations")
    parser.add_argument("--runs", default="build/signoff", help="the folder that holds a run folder for each")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--noise-before", default=str(NOISE_BEFORE),
                        help="terms.csv of the design before the noise closure, drawn beside this run's")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if not re.fullmatch(r"[0-9a-f]{40}", args.commit):
            raise ReportError(f"commit {args.commit!r} is not a full git hash")

        loaded = configurations(args.configurations, args.signoff, args.runs)
        for configuration in loaded:
            collect(configuration)
            check_report(configuration)
        run = {"command": args.command, "commit": args.commit}

        pixel = next(configuration for configuration in loaded if configuration.name == PIXEL)
        typical = typical_corner(pixel.corners, pixel.path)
        noise = noise_row(pixel)
        outputs = {
            out / ROWS_FILE: render_rows(loaded, run).encode(),
            out / BURST_FILE: burst_plot(pixel.run, typical),
            out / TRANSFER_FILE: transfer_plot(pixel.run, pixel.corners),
            out / TRIM_FILE: trim_plot(pixel.run, pixel.corners),
            out / NOISE_FILE: noise_plot(pixel.run, typical, noise, pixel.readings[noise.name],
                                         Path(args.noise_before)),
        }
        write_all(outputs)
    except ReportError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    rows = sum(len(configuration.rows) for configuration in loaded)
    print(f"wrote {words(str(path) for path in outputs)}: {rows} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
