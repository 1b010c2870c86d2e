import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import document, limits
from .limits import ConfigError

CONFIG = "sweeps/vieref_sweeps.toml"
DOCUMENT = "doc/corners.md"
JOBS = 3
MINUTES = 60  # a point, all its benches

# BENCHES

FIGURES = {
    "transient": ("iout_min_ua", "iout_max_ua", "startup_us", "settle_us", "iout_peak_ua", "peak_ratio", "isupply_ua"),
    "drift": ("drift_ppm",),
    "line": ("line_pct_per_v",),
    "loop": ("phase_margin_deg", "unity_mhz"),
    "curv_loop": ("phase_margin_deg", "unity_mhz"),
    "compliance": ("deviation_pct", "deviation_wide_pct"),
    "psrr": ("psrr_100k_db", "psrr_min_db"),
    "step": ("step_pct",),
    "ota_block": ("gain_min_db", "margin_min_mv"),
    "startup_block": ("margin_mv",),
    "held": ("startup_us",),
    "deadzone": ("startup_us", "peak_ratio"),
    "curvstart": ("startup_us",),
    "dip": ("peak_ratio", "low_peak_ratio", "low_min_ratio"),
}

# Tabulated where the configuration has them, and skipped quietly where it does not yet
OPTIONAL = {"step", "transient.settle_us", "transient.iout_peak_ua", "psrr.psrr_min_db", "step.step_pct"}

CORNER_BENCHES = ("transient", "drift", "line", "loop", "curv_loop", "compliance", "psrr", "step", "held", "deadzone", "dip",
                  "curvstart")

BLOCKS = {  # each block's shortest benches, for the crossings
    "core": ("drift",),
    "OTA": ("ota_block", "loop", "psrr", "step"),
    "start-up": ("startup_block", "held", "deadzone", "dip"),
    "distribution": ("compliance",),
    "correction": ("curv_loop", "curvstart"),
}

# CORNER POINTS
# The locked corners give the pairing of process with resistors and capacitors. Supply and
# temperature are set for each point.

PROCESS_CORNERS = ("ss_cold", "tt", "ff_hot")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)
CONDITIONS = ("vdd", "temp")
CLOSE = 1e-6  # V or C, for conditions written in different forms (1.8 and 1.80)


class SweepError(Exception):
    """A run's values or row lines are missing or garbled."""


@dataclass(frozen=True)
class Point:
    label: str
    corner: limits.Corner  # at the point's own supply and temperature


@dataclass(frozen=True)
class Mark:
    row: str
    state: str  # met, missed, measured or not measured, as signoff sim printed it
    text: str  # what follows the state
    limit: str = ""


@dataclass
class Outcome:
    point: Point
    figures: dict = field(default_factory=dict)  # BENCH.NAME to value
    marks: dict = field(default_factory=dict)  # row name to Mark
    left_out: set = field(default_factory=set)  # rows bound to other corners
    failures: list = field(default_factory=list)
    netlists: str = ""


# POINTS

def corner_points(config):
    points = []
    for name in PROCESS_CORNERS:
        if name not in config.corners:
            raise ConfigError(f"{config.path}: no corner {name}")
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                corner = config.corners[name].at(vdd=vdd, temp=temp)
                points.append(Point(f"{name}_{temp:g}C_{vdd:g}V", corner))
    return points


def crossing_points(config):
    """The corners that the sweep configuration itself defines, in its order."""
    own = [corner for corner in config.corners.values() if Path(corner.source) == Path(config.path)]
    if not own:
        raise ConfigError(f"{config.path}: defines no crossing corner")
    return [Point(corner.name, corner) for corner in own]


def select(config, names):
    """{bench: figures} to run and tabulate.

    signoff keeps a value only for a figure that a row names, so a figure without a row fails
    unless it is optional.
    """
    chosen = {}
    for name in names:
        if name not in config.benches:
            if name in OPTIONAL:
                continue
            raise ConfigError(f"{config.path}: no [[bench]] {name}")
        figures = []
        for figure in FIGURES[name]:
            if config.rows_of(f"{name}.{figure}"):
                figures.append(figure)
            elif f"{name}.{figure}" not in OPTIONAL:
                raise ConfigError(f"{config.path}: no row names {name}.{figure}, so signoff keeps no value of it")
        if figures:
            chosen[name] = tuple(figures)
    return chosen


def command(config_path, benches, point, out):
    corner = point.corner
    return ["signoff", "sim", str(config_path), *benches, "--corner", corner.name,
            "--at", f"temp={corner.temp:g}", "--at", f"vdd={corner.vdd:g}",
            "--samples", "0", "-j", "1", "--out", str(out)]


# VALUES

def parse_where(text):
    """(corner, {condition: value}) from the place of a plain run, as "ss_cold temp=-40.0 vdd=1.62"."""
    words = text.split()
    if not words:
        raise SweepError("empty place")
    changes = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or name not in CONDITIONS or name in changes:
            raise SweepError(f"unexpected place {text!r}")
        try:
            changes[name] = float(value)
        except ValueError:
            raise SweepError(f"unexpected place {text!r}") from None
    return words[0], changes


def check_where(text, config, point):
    name, changes = parse_where(text)
    corner = config.corners.get(name)
    if corner is None or name != point.corner.name:
        raise SweepError(f"a value at {text!r}, not at {point.corner.name}")
    for condition in CONDITIONS:
        found = changes.get(condition, getattr(corner, condition))
        wanted = getattr(point.corner, condition)
        if abs(found - wanted) > CLOSE:
            raise SweepError(f"a value at {text!r}, not at {condition} {wanted:g}")


def read_values(path, config, point):
    """Every figure of one point from signoff's values.csv, as {BENCH.NAME: value}."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
            columns = entries[0].keys() if entries else None
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise SweepError(f"{path}: {error}") from None
    if columns is not None and not {"row", "where", "value"} <= set(columns):
        raise SweepError(f"{path}: lacks the columns row, where and value")

    figures = {}
    for number, entry in enumerate(entries, start=2):
        try:
            row = config.row(entry["row"])
            check_where(entry["where"] or "", config, point)
        except (ConfigError, SweepError) as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise SweepError(f"{path}:{number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: {row.name} is {entry['value']}")
        if figures.get(row.figure, value) != value:
            raise SweepError(f"{path}:{number}: {row.figure} has two values, {figures[row.figure]:g} and {value:g}")
        figures[row.figure] = value
    return figures


# ROW LINES
# signoff sim prints "row NAME, STATE: VALUE UNIT (LIMIT) at PLACE" for every row of the benches it ran,
# or "row NAME, not measured: REASON".

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ROW_LINE = re.compile(r"row (?P<row>\w[\w.+-]*), (?P<state>not measured|measured|met|missed)(?: on the schematic)?: "
                      r"(?P<text>.+)")
RESULT = re.compile(rf"(?P<value>\S+)(?: [^()]+?)? \((?P<limit>no limit|at least {NUMBER}(?:, at most {NUMBER})?|"
                    rf"at most {NUMBER})\) at (?P<where>[^;]+)(?P<spread>;.*)?")


def parse_row_line(line, config, point):
    match = ROW_LINE.fullmatch(line.rstrip())
    if not match:
        raise SweepError(f"unread row line {line.rstrip()!r}")
    name, state, text = match["row"], match["state"], match["text"]
    if state == "not measured":
        return Mark(name, state, text)

    result = RESULT.fullmatch(text)
    if not result:
        raise SweepError(f"unread row line {line.rstrip()!r}")
    if result["spread"]:
        raise SweepError(f"row {name} has more than one value at one point: {line.rstrip()!r}")
    try:
        value = float(result["value"])
    except ValueError:
        raise SweepError(f"row {name}: {result['value']!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"row {name} is {result['value']}")
    try:
        check_where(result["where"], config, point)
    except SweepError as error:
        raise SweepError(f"row {name}: {error}") from None
    return Mark(name, state, text, result["limit"])


def read_marks(text, config, point):
    marks = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        mark = parse_row_line(line, config, point)
        if mark.row in marks:
            raise SweepError(f"row {mark.row} is printed twice")
        marks[mark.row] = mark
    return marks


def netlist_line(log_text):
    """What signoff says that it simulated, from its closing line."""
    for line in log_text.splitlines():
        if line.startswith("Not a sign-off."):
            return line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    raise SweepError("signoff sim printed no closing line")


# RUNNING

def read_point(config, benches, point, out, log, returncode):
    """The outcome of one point from signoff's exit code, its printed lines and its values.csv."""
    outcome = Outcome(point)
    if returncode not in (0, 1):
        outcome.failures.append(f"signoff sim exited {returncode}; see {log}")
        return outcome
    try:
        text = Path(log).read_text()
        outcome.netlists = netlist_line(text)
        marks = read_marks(text, config, point)
        figures = read_values(Path(out) / "spec" / "values.csv", config, point)
    except (OSError, SweepError) as error:
        outcome.failures.append(f"{error}; see {log}")
        return outcome

    for bench, names in benches.items():
        for name in names:
            figure = f"{bench}.{name}"
            if figure in figures:
                outcome.figures[figure] = figures[figure]
            else:
                outcome.failures.append(f"{figure} gave no value; see {log}")

            # signoff sim prints a row bound to other corners at this one too
            for row in config.rows_of(figure):
                if row.samples:
                    continue
                if row.corners and point.corner.name not in row.corners:
                    outcome.left_out.add(row.name)
                elif row.name in marks:
                    outcome.marks[row.name] = marks[row.name]
                else:
                    outcome.failures.append(f"row {row.name} printed no line; see {log}")
    return outcome


def run_point(config, benches, point, folder, minutes=MINUTES):
    out = Path(folder) / point.label
    log = Path(folder) / f"{point.label}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command(config.path, list(benches), point, out), stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            return Outcome(point, failures=[f"signoff sim ran past {minutes} min; see {log}"])
        except OSError as error:
            return Outcome(point, failures=[f"signoff sim did not start ({error.strerror})"])
    return read_point(config, benches, point, out, log, done.returncode)


def run_points(config, benches, points, folder, jobs=JOBS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(point):
        outcome = run_point(config, benches, point, folder)
        state = f"{len(outcome.failures)} failed" if outcome.failures else "done"
        print(f"{point.label}: {state}", flush=True)
        return outcome

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, points))


# TABLES

def columns(benches):
    """(bench, figure, header) in table order. A name that two benches print is headed BENCH.NAME."""
    pairs = [(bench, figure) for bench in benches for figure in benches[bench]]
    names = [figure for _, figure in pairs]
    return [(bench, figure, figure if names.count(figure) == 1 else f"{bench}.{figure}") for bench, figure in pairs]


def number(value):
    return f"{value:.4g}"


def cell(value, marks):
    """A figure with signoff's marks for the rows that name it, given as (mark, stretch) pairs."""
    if value is None:
        return "no figure"
    text = number(value)
    failed = [stretch for mark, stretch in marks if mark.state in ("missed", "not measured")]
    if failed and not all(failed):
        return f"**{text} missed**"
    if failed:
        return f"{text} missed (stretch)"
    if any(mark.state == "met" for mark, _ in marks):
        return f"{text} met"
    return text


def marks_of(config, outcome, figure):
    marks = [(outcome.marks[row.name], row.stretch) for row in config.rows_of(figure) if row.name in outcome.marks]
    return outcome.figures.get(figure), marks


def source(row):
    return "specification" if row.from_specification else "project row"


def place(point):
    corner = point.corner
    return f"{corner.process} ({corner.passives}), {corner.vdd:g} V, {corner.temp:g} C"


def misses(config, outcomes, benches):
    """One line for each row that signoff sim printed as missed or not measured, stretch rows too."""
    lines = []
    for outcome in outcomes:
        for bench, figure, _ in columns(benches):
            for row in config.rows_of(f"{bench}.{figure}"):
                mark = outcome.marks.get(row.name)
                if mark is None or mark.state not in ("missed", "not measured"):
                    continue
                kind = "stretch row" if row.stretch else "row"
                lines.append(f"{place(outcome.point)}: {kind} {row.name} {mark.state}: {mark.text} ({source(row)})")
    return lines


def extremes(outcomes, figure):
    """(least, its point, greatest, its point) over the outcomes that have the figure. Ties go to the first."""
    found = [(outcome.figures[figure], outcome.point) for outcome in outcomes if figure in outcome.figures]
    if not found:
        return None
    least = min(found, key=lambda pair: pair[0])
    greatest = max(found, key=lambda pair: pair[0])
    return least[0], least[1], greatest[0], greatest[1]


def unit_of(config, figure):
    units = {row.unit for row in config.rows_of(figure) if row.unit}
    return units.pop() if len(units) == 1 else ""


def results_table(config, outcomes, benches, lead):
    """lead gives the first cells of a point's line: (headers, function of the point)."""
    headers, first = lead
    header = list(headers) + [name for _, _, name in columns(benches)]
    lines = []
    for outcome in outcomes:
        cells = list(first(outcome.point))
        for bench, figure, _ in columns(benches):
            cells.append(cell(*marks_of(config, outcome, f"{bench}.{figure}")))
        lines.append(cells)
    return document.table(header, lines)


def limits_table(config, outcomes, benches):
    """Each marked row with its limit in signoff's words."""
    found = {}
    for outcome in outcomes:
        for row_name, mark in outcome.marks.items():
            if mark.limit and mark.limit != "no limit":
                found.setdefault(row_name, mark.limit)
    figures = [f"{bench}.{figure}" for bench, figure, _ in columns(benches)]
    rows = sorted((row for row in config.rows if row.name in found and row.figure in figures),
                  key=lambda row: (row.figure, row.name))
    lines = [[row.figure, row.name + " (stretch)" * row.stretch, f"{found[row.name]} {row.unit}".rstrip(), source(row)]
             for row in rows]
    return document.table(["Figure", "Row", "Limit", "From"], lines)


def extremes_table(config, outcomes, benches):
    lines = []
    for bench, figure, header in columns(benches):
        found = extremes(outcomes, f"{bench}.{figure}")
        if found is None:
            continue
        least, low, greatest, high = found
        unit = unit_of(config, f"{bench}.{figure}")
        lines.append([header, unit, number(least), place(low), number(greatest), place(high)])
    return document.table(["Figure", "Unit", "Least", "At", "Greatest", "At"], lines)


# DOCUMENT

TITLE = "Corner and crossing runs"
PREFACE = """\
Generated by `make corners` and `make crossings` (vieref/sweep.py) from `signoff sim` runs. Do not edit
by hand. Each section names the run that made every figure in it."""
PLACEHOLDER = "Not run yet."

MARKS_NOTE = (
    "- Each figure is taken from the point's spec/values.csv and marked met or missed as signoff sim printed "
    "the row lines of that figure. signoff sim applies the point's supply and temperature to every row, so a "
    "row that the configuration holds at one supply or temperature is marked at every point."
)


def failures_text(outcomes):
    lines = [f"- {outcome.point.label}: {failure}" for outcome in outcomes for failure in outcome.failures]
    if not lines:
        return ""
    return "\n".join(["These runs gave no figure or no mark, and the make target failed because of them:", "",
                      *lines, ""])


def netlists_text(outcomes):
    found = sorted({outcome.netlists for outcome in outcomes if outcome.netlists})
    if not found:
        return "signoff named no netlists, since no run finished."
    return "signoff reported for every point: " + "; ".join(f"\"{line}\"" for line in found) + "."


def left_out_text(config, outcomes):
    names = sorted({name for outcome in outcomes for name in outcome.left_out})
    if not names:
        return "- No row is bound to corners other than those of the points."
    rows = ", ".join(f"{name} ({', '.join(config.row(name).corners)})" for name in names)
    return ("- signoff sim prints every row at the corner that it is given. Rows that the configuration binds to "
            f"other corners are left out of the marks at the points of those corners: {rows}.")


def listing(items, unit):
    words = [f"{item:g}" if isinstance(item, (int, float)) else str(item) for item in items]
    text = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"{text} {unit}".rstrip()


def processes_text(config):
    parts = []
    for name in PROCESS_CORNERS:
        corner = config.corners[name]
        if corner.passives == "typical":
            parts.append(corner.process)
        elif corner.res == corner.cap:
            parts.append(f"{corner.process} (res and cap {corner.res})")
        else:
            parts.append(f"{corner.process} ({corner.passives})")
    return listing(parts, "")


def closing(config, outcomes, benches, with_extremes=False):
    parts = ["### Limits", "", limits_table(config, outcomes, benches), ""]
    if with_extremes:
        parts += ["### Extremes", "", extremes_table(config, outcomes, benches), ""]
    parts += ["### Misses", ""]
    parts += [f"- {line}" for line in misses(config, outcomes, benches)] or ["signoff sim printed no row as missed."]
    parts.append("")
    if failed := failures_text(outcomes):
        parts.append(failed)
    return parts


def corners_section(config, outcomes, benches, run):
    lead = (["Process", "Res, cap", "Supply (V)", "Temp (C)"],
            lambda point: [point.corner.process, point.corner.passives, f"{point.corner.vdd:g}", f"{point.corner.temp:g}"])
    parts = [
        "## Whole reference over process, supply and temperature",
        "",
        f"We run the whole reference at {processes_text(config)}, each at {listing(TEMPERATURES, 'C')} and at "
        f"{listing(SUPPLIES, 'V')}, with the {listing(list(benches), '')} benches.",
        "",
        f"Run: {run.text()}. {netlists_text(outcomes)}",
        "",
        results_table(config, outcomes, benches, lead),
        "",
        "Notes on reading the table:",
        "",
        MARKS_NOTE,
        left_out_text(config, outcomes),
        "- The drift bench sweeps the temperature itself, so its figure does not depend on the temperature "
        "of the point and repeats down the three rows of one supply.",
        "- The line bench sweeps the IP's supply from 1.62 to 1.98 V itself. Only the radio-stage loads stay at "
        "the supply of the point, so the two supplies differ slightly through the sink output voltages.",
        "",
    ]
    return "\n".join(parts + closing(config, outcomes, benches, with_extremes=True))


def crossings_section(config, outcomes, benches, run):
    lead = (["Crossing", "Process", "Res, cap", "Supply (V)", "Temp (C)"],
            lambda point: [point.label, point.corner.process, point.corner.passives, f"{point.corner.vdd:g}",
                           f"{point.corner.temp:g}"])
    blocks = [[block, ", ".join(name for name in names if name in benches)] for block, names in BLOCKS.items()]
    parts = [
        "## Crossings",
        "",
        "Each block's shortest bench runs once at the crossings that the specification's ranges allow: slow and "
        "hot, fast and hot at the low supply, typical and cold, resistors and capacitors against the transistors, "
        f"and the skewed processes sf and fs. The crossing corners are defined in {CONFIG}, outside the "
        "sign-off configuration, so CI does not run them.",
        "",
        f"Run: {run.text()}. {netlists_text(outcomes)}",
        "",
        document.table(["Block", "Benches"], blocks),
        "",
        results_table(config, outcomes, benches, lead),
        "",
        MARKS_NOTE,
        left_out_text(config, outcomes),
        "",
    ]
    return "\n".join(parts + closing(config, outcomes, benches))


TARGETS = {
    "corners": (CORNER_BENCHES, corner_points, corners_section),
    "crossings": (tuple(name for names in BLOCKS.values() for name in names), crossing_points, crossings_section),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieref.sweep")
    parser.add_argument("target", choices=sorted(TARGETS))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", help="run folder (default build/TARGET)")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    options = parser.parse_args(arguments)

    if shutil.which("signoff") is None:
        print("sweep: signoff is not on PATH, so nothing was run", file=sys.stderr)
        return 2

    names, make_points, section = TARGETS[options.target]
    try:
        config = limits.load(options.config)
        benches = select(config, names)
        points = make_points(config)
        head, clean = document.commit()
    except (ConfigError, document.DocumentError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    started, clock = document.now(), time.monotonic()
    outcomes = run_points(config, benches, points, options.out or f"build/{options.target}", options.jobs)
    run = document.Run(f"make {options.target}", head, clean, started, time.monotonic() - clock, options.jobs)

    try:
        body = section(config, outcomes, benches, run)
        document.update(options.document, options.target, body, TITLE, PREFACE, list(TARGETS), PLACEHOLDER)
    except (ConfigError, document.DocumentError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    for line in misses(config, outcomes, benches):
        print(f"missed: {line}")
    failures = [failure for outcome in outcomes for failure in outcome.failures]
    for failure in failures:
        print(f"sweep: {failure}", file=sys.stderr)
    print(f"{options.target}: {len(points)} points in {run.seconds / 60:.1f} min, written to {options.document}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
