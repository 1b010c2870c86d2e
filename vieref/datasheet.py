import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import document, limits, loop, mc, measure, mismatch
from .limits import ConfigError
from .mc import SampleError
from .measure import NoFigure
from .post import OUTPUTS
from .raw import RawError, read_raw

CONFIG = "signoff/vieref.toml"
RUN = "build/signoff/vieref"
MODEL_REPORT = "build/model/ss_cold/report.json"
DOCUMENT = "doc/datasheet.md"
CORE_PICTURE = "doc/vieref_core.png"
MODEL_CORNER = "ss_cold"
MODEL_BENCH = "model"
SUPPLY_SOURCE = "vsup"  # the transient deck's ramp
PLOTTED = ("transient", "line", "loop", MODEL_BENCH)

PICTURES = {
    "temperature": "datasheet_temperature.png",
    "line": "datasheet_line.png",
    "startup": "datasheet_startup.png",
    "mismatch": "datasheet_mismatch.png",
    "loop": "datasheet_loop.png",
}
SIZE = (6.4, 4.2)  # inches at DPI, so 640 x 420 pixels
DPI = 100
STYLE = {"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 1.0, "axes.grid": True,
         "grid.alpha": 0.3, "axes.formatter.useoffset": False}

# post.py prints six digits, so a figure recomputed from the raw files agrees with signoff's to that
AGREE = 2e-5


class DatasheetError(Exception):
    """An input of the datasheet is missing, garbled, or disagrees with the run that it comes from."""


def agree(first, second, relative=AGREE, absolute=1e-12):
    return math.isclose(first, second, rel_tol=relative, abs_tol=absolute)


# JSON INPUTS

def read_json(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled {what} ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: the {what} is not a JSON object")
    return data


def _field(data, key, label):
    if key not in data:
        raise DatasheetError(f"{label} lacks {key}")
    return data[key]


def _number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{label} = {value!r} is not a finite number")
    return float(value)


def _text(value, label):
    if not isinstance(value, str) or not value.strip():
        raise DatasheetError(f"{label} = {value!r} is not a text")
    return value


def _array(value, label, columns=None):
    rows = value if columns is not None else [value]
    if (not isinstance(value, list) or not all(isinstance(row, list) for row in rows)
            or any(isinstance(entry, bool) or not isinstance(entry, (int, float)) for row in rows for entry in row)):
        raise DatasheetError(f"{label} is not a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise DatasheetError(f"{label} is not a list of numbers") from None
    shape = (array.ndim == 1) if columns is None else (array.ndim == 2 and array.shape[1] == columns)
    if not shape or array.shape[0] < 2:
        wanted = "a list of two or more numbers" if columns is None else f"two or more rows of {columns} numbers"
        raise DatasheetError(f"{label} has shape {array.shape}, not {wanted}")
    if not np.all(np.isfinite(array)):
        raise DatasheetError(f"{label} holds NaN or infinity")
    return array


# SIGNOFF REPORT

@dataclass(frozen=True)
class Item:
    name: str
    status: str
    text: str
    pending: str = ""


@dataclass(frozen=True)
class Report:
    path: Path
    name: str
    verdict: str
    figures: dict  # row name to its worst value
    items: dict  # row name to Item
    notes: tuple
    inputs: dict  # file to sha256


def read_report(path):
    data = read_json(path, "signoff report")
    try:
        spec = data["checks"]["spec"]
        name, verdict, figures, inputs = data["name"], data["verdict"], data["figures"], data["inputs"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: lacks the name, verdict, figures, inputs or spec check of a signoff report") \
            from None
    if not (isinstance(name, str) and isinstance(verdict, str) and isinstance(figures, dict)
            and isinstance(inputs, dict) and isinstance(items, list) and isinstance(notes, list)):
        raise DatasheetError(f"{path}: garbled signoff report")

    values = {key.removeprefix("spec."): _number(value, f"{path}: figure {key}")
              for key, value in figures.items() if key.startswith("spec.") and value is not None}
    found = {}
    for entry in items:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("name", "status", "text")):
            raise DatasheetError(f"{path}: garbled spec item {entry!r}")
        found[entry["name"]] = Item(entry["name"], entry["status"], entry["text"], str(entry.get("pending", "")))
    digests = {}
    for file, digest in inputs.items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise DatasheetError(f"{path}: input {file} has no sha256")
        digests[file] = digest
    return Report(Path(path), name, verdict, values, found, tuple(str(note) for note in notes), digests)


def check_inputs(report, root="."):
    """Every file that signoff hashed for the run must be unchanged, or the run is not of this tree."""
    if not report.inputs:
        raise DatasheetError(f"{report.path}: names no inputs, so the run cannot be tied to the work tree")
    changed = []
    for name, digest in sorted(report.inputs.items()):
        try:
            actual = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError:
            changed.append(f"{name} is missing")
            continue
        if actual != digest:
            changed.append(f"{name} has changed")
    if changed:
        raise DatasheetError(f"{report.path}: the run is not of this work tree ({'; '.join(changed)}); "
                             "run `make signoff` again")


@dataclass(frozen=True)
class SignoffRun:
    command: str
    commit: str
    clean: bool
    started: datetime.datetime
    seconds: float
    verdict: str
    before_commit: bool = False  # the commit was made after the run started

    def text(self):
        state = "" if self.clean else " with uncommitted changes"
        where = (f"on the tree before commit {self.commit}{state}, whose hashed inputs it matches" if self.before_commit
                 else f"on commit {self.commit}{state}")
        return (f"`{self.command}` {where}, started {self.started:%Y-%m-%d %H:%M} UTC, "
                f"took {self.seconds / 60:.1f} min, verdict SIGNOFF {self.verdict}")


def commit_time(root="."):
    try:
        stamp = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
        return float(stamp)
    except (OSError, subprocess.CalledProcessError, ValueError) as error:
        raise DatasheetError(f"cannot read the time of the last commit: {error}") from None


def signoff_run(report, config_path, head, clean, committed):
    """signoff marks its folder when a run starts and writes report.json when it ends."""
    mark = report.path.parent / ".signoff"
    try:
        started, ended = mark.stat().st_mtime, report.path.stat().st_mtime
    except OSError as error:
        raise DatasheetError(f"{error.filename}: cannot read the time of the run ({error.strerror})") from None
    if ended < started:
        raise DatasheetError(f"{report.path} is older than the run's start mark {mark}")
    when = datetime.datetime.fromtimestamp(started, datetime.timezone.utc)
    return SignoffRun(f"signoff run {config_path}", head, clean, when, ended - started, report.verdict,
                      committed > started)


# VALUES

UNITS = {"temp": "C", "vdd": "V"}
PLACE = re.compile(r"(?P<corner>\w+)(?P<conditions>(?: [a-z]\w*=[^\s,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")


@dataclass(frozen=True)
class Place:
    corner: str
    conditions: tuple = ()  # (name, value)
    sample: int = None
    statistic: str = ""

    def text(self):
        parts = [self.corner]
        parts += [f"{value:g} {UNITS[name]}" if name in UNITS else f"{name} {value:g}" for name, value in self.conditions]
        if self.sample is not None:
            parts.append(f"sample {self.sample}")
        return ", ".join(parts)

    def at(self, corner, conditions=()):
        """Whether this is a plain run at the corner with exactly these conditions."""
        mine, wanted = dict(self.conditions), dict(conditions)
        return (self.corner == corner and self.sample is None and not self.statistic and mine.keys() == wanted.keys()
                and all(abs(mine[name] - wanted[name]) <= limits.CLOSE for name in mine))


def parse_place(text):
    match = PLACE.fullmatch(text.strip())
    if not match:
        raise DatasheetError(f"unexpected place {text!r}")
    conditions = []
    for word in match["conditions"].split():
        name, _, value = word.partition("=")
        try:
            conditions.append((name, float(value)))
        except ValueError:
            raise DatasheetError(f"unexpected place {text!r}") from None
    sample = int(match["sample"]) if match["sample"] else None
    return Place(match["corner"], tuple(conditions), sample, match["statistic"] or "")


@dataclass(frozen=True)
class Value:
    row: str
    place: Place
    value: float
    unit: str


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not entries:
        raise DatasheetError(f"{path}: holds no values")
    if not {"row", "where", "value", "unit"} <= set(entries[0]):
        raise DatasheetError(f"{path}: lacks the columns row, where, value and unit")

    values = []
    for number, entry in enumerate(entries, start=2):
        if None in entry.values() or None in entry:
            raise DatasheetError(f"{path}:{number}: garbled line")
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {entry['row']} is {entry['value']}")
        try:
            place = parse_place(entry["where"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append(Value(entry["row"], place, value, entry["unit"]))
    return values


def figure_at(config, values, figure, corner, conditions=(), statistic=""):
    """The value that every row of the figure holds at one plain run, or one statistic over samples."""
    names = {row.name for row in config.rows_of(figure)}
    found = []
    for value in values:
        if value.row not in names:
            continue
        place = value.place
        if statistic:
            plain = Place(place.corner, place.conditions)
            if place.statistic == statistic and place.sample is None and plain.at(corner, conditions):
                found.append(value.value)
        elif place.at(corner, conditions):
            found.append(value.value)
    where = Place(corner, tuple(conditions)).text()
    if not found:
        raise DatasheetError(f"the run has no {statistic or 'value'} of {figure} at {where}")
    if any(not agree(value, found[0]) for value in found):
        raise DatasheetError(f"the rows of {figure} disagree at {where}")
    return found[0]


# RESULTS

def worst(row, values):
    """The row's value nearest to failing its limit, or None when the run has none. Ties go to the first."""
    found = [value for value in values if value.row == row.name]
    if not found:
        return None
    if row.minimum is not None and row.maximum is not None:
        return min(found, key=lambda value: min(value.value - row.minimum, row.maximum - value.value))
    if row.minimum is not None:
        return min(found, key=lambda value: value.value)
    if row.maximum is not None:
        return max(found, key=lambda value: value.value)
    raise DatasheetError(f"row {row.name} has no limit, so none of its values is the worst")


@dataclass(frozen=True)
class Result:
    row: limits.Row
    worst: Value  # None when the run has no figure
    status: str  # met, unmet, missed (stretch rows)
    note: str = ""


STRETCH_NOTE = re.compile(r"stretch row (\w+), (met|missed)\b")


def judge(config, report, values):
    """Each limited row's worst value and status, held against what signoff reported."""
    stretch = dict(STRETCH_NOTE.findall("\n".join(report.notes)))
    binding = {row.name for row in config.rows if row.limited and not row.stretch}
    if set(report.items) != binding:
        extra = sorted(set(report.items) ^ binding)
        raise DatasheetError(f"{report.path}: the run's rows differ from {config.path} ({', '.join(extra)})")

    results = []
    for row in config.rows:
        if not row.limited:
            continue
        found = worst(row, values)
        if found is not None:
            reported = report.figures.get(row.name)
            if reported is None or not agree(reported, found.value):
                raise DatasheetError(f"{report.path}: {row.name} reads {reported}, but the worst in values.csv "
                                     f"is {found.value:g}")
        if row.stretch:
            if found is None:
                raise DatasheetError(f"{report.path}: the stretch row {row.name} has no value")
            status = "met" if row.met(found.value) else "missed"
            if stretch.get(row.name) != status:
                raise DatasheetError(f"{report.path}: signoff does not note the stretch row {row.name} as {status}")
            results.append(Result(row, found, status))
            continue

        item = report.items[row.name]
        if item.status == "pass":
            if found is None or not row.met(found.value):
                raise DatasheetError(f"{report.path}: {row.name} passed, but its values do not meet "
                                     f"{row.limit_text()}")
            results.append(Result(row, found, "met"))
        elif item.status == "fail":
            note = f"signoff: {item.text}" + (f". Pending: {item.pending}" if item.pending else "")
            results.append(Result(row, found, "unmet", note))
        else:
            raise DatasheetError(f"{report.path}: row {row.name} has the status {item.status!r}")
    return results


# SOURCES

CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by \w+)?\n\.subckt (\w+)[ \n]", re.MULTILINE)


def _read_text(path):
    """A netlist or deck that signoff wrote, with any stray bytes replaced."""
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


def read_cells(path):
    """{cell: extracted} from the cells.spice that signoff writes into a run folder."""
    text = _read_text(path)
    found = {}
    for name, extracted, subcircuit in CELL_HEADER.findall(text):
        if name != subcircuit:
            raise DatasheetError(f"{path}: the header of {subcircuit} names {name}")
        found[name] = bool(extracted)
    if not text.startswith("* The cells of bench") or not found:
        raise DatasheetError(f"{path}: not a cell netlist that signoff wrote")
    return found


def bench_cells(folder):
    """The cells of every run of a bench, which must all be simulated alike."""
    folder = Path(folder)
    files = sorted(entry / "cells.spice" for entry in folder.iterdir() if entry.is_dir()) if folder.is_dir() else []
    if not files:
        raise DatasheetError(f"{folder}: no run of the bench")
    first = read_cells(files[0])
    for path in files[1:]:
        if read_cells(path) != first:
            raise DatasheetError(f"{path}: simulates other cells than {files[0]}")
    return first


def source_label(cells, bench):
    extracted = [name for name, from_layout in cells.items() if from_layout]
    label = "extracted " + ", ".join(name.removeprefix("vieref_") for name in extracted) if extracted else "schematic"
    return f"model against {label}" if bench == MODEL_BENCH else label


def source_note(cells):
    """What a source label stands for."""
    extracted = sorted(name for name, from_layout in cells.items() if from_layout)
    drawn = sorted(name for name, from_layout in cells.items() if not from_layout)
    parts = []
    if extracted:
        parts.append(f"{_listing(extracted)} from {'its' if len(extracted) == 1 else 'their'} layout extraction")
    if drawn:
        parts.append(f"{_listing(drawn)} from {'its' if len(drawn) == 1 else 'their'} schematic"
                     + ("s" if len(drawn) > 1 else ""))
    return ", ".join(parts)


def _listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# MODEL

@dataclass(frozen=True)
class Model:
    corner: str
    temps: np.ndarray  # C
    model_ua: np.ndarray  # temperatures x outputs
    transistor_ua: np.ndarray
    error_pct: float
    supply: np.ndarray  # V
    line_ua: np.ndarray  # supply points x outputs
    line_pct_per_v: float


def model_curves(data, label):
    if not isinstance(data, dict):
        raise DatasheetError(f"{label} is not a JSON object")
    corner = _text(_field(data, "corner", label), f"{label}: corner")
    temps = _array(_field(data, "temps_c", label), f"{label}: temps_c")
    supply = _array(_field(data, "vdd_v", label), f"{label}: vdd_v")
    model = _array(_field(data, "model_ua", label), f"{label}: model_ua", len(OUTPUTS))
    transistors = _array(_field(data, "transistor_ua", label), f"{label}: transistor_ua", len(OUTPUTS))
    line = _array(_field(data, "line_model_ua", label), f"{label}: line_model_ua", len(OUTPUTS))
    if not len(temps) == len(model) == len(transistors):
        raise DatasheetError(f"{label}: {len(temps)} temperatures for {len(model)} model and "
                             f"{len(transistors)} transistor rows")
    if len(supply) != len(line):
        raise DatasheetError(f"{label}: {len(supply)} supply points for {len(line)} rows of the line model")
    for name, scale, (low, high) in (("temps_c", temps, measure.TEMP_RANGE), ("vdd_v", supply, measure.SUPPLY_RANGE)):
        if np.any(np.diff(scale) <= 0) or scale[0] > low + 1e-6 or scale[-1] < high - 1e-6:
            raise DatasheetError(f"{label}: {name} does not rise from {low:g} to {high:g}")
    return Model(corner, temps, model, transistors, _number(_field(data, "error_pct", label), f"{label}: error_pct"),
                 supply, line, _number(_field(data, "line_model_pct_per_v", label), f"{label}: line_model_pct_per_v"))


def read_model(path, corner):
    model = model_curves(read_json(path, "model bench's result"), str(path))
    if model.corner != corner:
        raise DatasheetError(f"{path}: holds corner {model.corner}, not {corner}")
    return model


@dataclass(frozen=True)
class ModelSpread:
    temp: float
    sigma_pct: np.ndarray  # each output
    contributions: dict  # name to percent


@dataclass(frozen=True)
class ModelYield:
    temp: float
    samples: int
    inside_fraction: float
    draws: int
    passing: int


@dataclass(frozen=True)
class Noise:
    spot: dict  # Hz to A/rtHz
    rms: float  # A
    band: tuple  # Hz


@dataclass(frozen=True)
class ModelReport:
    path: Path
    corner: str
    run: str
    model: Model
    spreads: tuple
    yields: tuple
    noise: Noise


def _count(value, label):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DatasheetError(f"{label} = {value!r} is not a count")
    return value


def _entries(data, key, label):
    entries = _field(data, key, label)
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise DatasheetError(f"{label}: {key} is not a list of objects")
    return entries


def read_model_report(path):
    label = str(path)
    data = read_json(path, "model report")
    corner = _text(_field(data, "corner", label), f"{label}: corner")
    model = model_curves(_field(data, "model", label), f"{label}: model")
    if corner != MODEL_CORNER or model.corner != corner:
        raise DatasheetError(f"{label}: the model report is for {corner} ({model.corner}), not {MODEL_CORNER}")

    spreads = []
    for entry in _entries(data, "mismatch", label):
        sigma = np.array(_field(entry, "sigma_over_mean_pct", f"{label}: mismatch"), dtype=object)
        if sigma.shape != (len(OUTPUTS),):
            raise DatasheetError(f"{label}: mismatch needs {len(OUTPUTS)} sigmas, one an output")
        contributions = _field(entry, "contributions_pct", f"{label}: mismatch")
        if not isinstance(contributions, dict) or not contributions:
            raise DatasheetError(f"{label}: mismatch contributions_pct is not an object")
        spreads.append(ModelSpread(
            _number(_field(entry, "temp_c", f"{label}: mismatch"), f"{label}: mismatch temp_c"),
            np.array([_number(value, f"{label}: mismatch sigma") for value in sigma]),
            {str(name): _number(value, f"{label}: contribution {name}") for name, value in contributions.items()}))

    yields = []
    for entry in _entries(data, "yield", label):
        place = f"{label}: yield"
        inside = _number(_field(entry, "inside_fraction", place), f"{place} inside_fraction")
        draws = _count(_field(entry, "draws_of_40", place), f"{place} draws_of_40")
        passing = _field(entry, "draws_passing", place)
        if not 0 <= inside <= 1:
            raise DatasheetError(f"{place}: inside_fraction {inside:g} is not a fraction")
        if isinstance(passing, bool) or not isinstance(passing, int) or not 0 <= passing <= draws:
            raise DatasheetError(f"{place}: draws_passing {passing!r} of {draws} draws")
        yields.append(ModelYield(_number(_field(entry, "temp_c", place), f"{place} temp_c"),
                                 _count(_field(entry, "samples", place), f"{place} samples"), inside, draws, passing))

    noise = _field(data, "noise", label)
    if not isinstance(noise, dict):
        raise DatasheetError(f"{label}: noise is not an object")
    if noise.get("estimate") is not True:
        raise DatasheetError(f"{label}: the noise is not marked as an estimate")
    spot = _field(noise, "spot_a_per_rthz", f"{label}: noise")
    band = _field(noise, "band_hz", f"{label}: noise")
    if not isinstance(spot, dict) or not spot:
        raise DatasheetError(f"{label}: noise spot_a_per_rthz is not an object")
    try:
        spots = {float(frequency): _number(value, f"{label}: noise at {frequency} Hz")
                 for frequency, value in spot.items()}
    except ValueError:
        raise DatasheetError(f"{label}: a noise frequency is not a number") from None
    if not isinstance(band, list) or len(band) != 2:
        raise DatasheetError(f"{label}: noise band_hz is not a pair")
    low, high = (_number(value, f"{label}: noise band") for value in band)
    if not 0 < low < high:
        raise DatasheetError(f"{label}: noise band {low:g} to {high:g} Hz")
    rms = _number(_field(noise, "rms_a", f"{label}: noise"), f"{label}: noise rms_a")
    return ModelReport(Path(path), corner, _text(_field(data, "run", label), f"{label}: run"), model,
                       tuple(spreads), tuple(yields), Noise(dict(sorted(spots.items())), rms, (low, high)))


# WAVEFORMS AND SWEEPS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(word, parameters):
    """A SPICE number with its scale letter, or {NAME} of a .param that is one."""
    reference = re.fullmatch(r"\{\s*(\w+)\s*\}", word)
    if reference:
        name = reference.group(1).lower()
        if name not in parameters:
            raise DatasheetError(f"no .param {name}")
        return spice_number(parameters[name], {})
    match = NUMBER.fullmatch(word)
    if not match:
        raise DatasheetError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_ramp(path, source=SUPPLY_SOURCE):
    """(seconds, volts) of the supply's PWL in the deck that signoff ran. The last .param of a name wins."""
    text = _read_text(path)
    parameters = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            parameters[name.lower()] = value
    found = re.findall(rf"(?im)^{source}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text)
    if len(found) != 1:
        raise DatasheetError(f"{path}: no single PWL source {source}")
    try:
        words = found[0].replace(",", " ").split()
        numbers = [spice_number(word, parameters) for word in words]
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {source}: {error}") from None
    if len(numbers) < 4 or len(numbers) % 2:
        raise DatasheetError(f"{path}: {source} has no pairs of time and voltage")
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    if np.any(np.diff(times) <= 0):
        raise DatasheetError(f"{path}: the times of {source} do not rise")
    return times, volts


def _outputs(plot):
    return np.array([np.real(plot[name]) for name in OUTPUTS])


def _ac(path):
    plot = read_raw(path)
    if not plot.is_complex:
        raise RawError(f"{path}: real data, expected an AC analysis")
    return plot


@dataclass(frozen=True)
class Startup:
    corner: str
    time: np.ndarray  # s
    currents: np.ndarray  # outputs x points, A
    ramp: tuple  # (s, V) of the supply source
    seconds: float


def read_startup(folder, corner):
    folder = Path(folder)
    plot = read_raw(folder / "transient.raw")
    time = np.real(plot.scale)
    currents = _outputs(plot)
    return Startup(corner, time, currents, read_ramp(folder / "run.sp"), measure.startup_time(time, currents))


@dataclass(frozen=True)
class Line:
    corner: str
    supply: np.ndarray  # V
    currents: np.ndarray  # outputs x points, A
    worst: measure.Worst  # %/V


def read_line(folder, corner):
    plot = read_raw(Path(folder) / "line.raw")
    supply = np.real(plot.scale)
    currents = _outputs(plot)
    return Line(corner, supply, currents, measure.line_pct_per_v(supply, currents))


@dataclass(frozen=True)
class Loop:
    corner: str
    frequency: np.ndarray
    gain: np.ndarray  # return ratio T
    unity: float  # Hz
    margin: float  # deg


def read_loop(folder, corner):
    folder = Path(folder)
    voltage_run, current_run = _ac(folder / "loop_v.raw"), _ac(folder / "loop_i.raw")
    frequency = np.real(voltage_run.scale)
    if voltage_run.points != current_run.points or not np.allclose(frequency, np.real(current_run.scale), rtol=1e-9):
        raise NoFigure(f"{folder}: the two loop runs have different frequency grids")
    gain = loop.tian_loop_gain(voltage_run["v(pg)"], voltage_run["i(vprobe)"],
                               current_run["v(pg)"], current_run["i(vprobe)"])
    unity, margin, _ = loop.unity_gain(frequency, gain)
    return Loop(corner, frequency, gain, unity, margin)


# MISMATCH

@dataclass(frozen=True)
class Spread:
    temp: float
    currents: np.ndarray  # samples x outputs, uA
    deviations: np.ndarray  # percent from the mean over every output of every sample
    sigma_pct: np.ndarray  # each output's sigma over mean, percent
    inside: int


def spread(temp, currents):
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] != len(OUTPUTS):
        raise DatasheetError(f"expected two or more samples of {len(OUTPUTS)} outputs, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise DatasheetError(f"the samples at {temp:g} C hold a current that is not positive and finite")
    mean = currents.mean()
    sigma = currents.std(axis=0, ddof=1) / currents.mean(axis=0) * 100
    return Spread(float(temp), currents, (currents / mean - 1) * 100, sigma, mc.count_inside(currents))


def read_spreads(folder):
    samples = mismatch.collect(folder)
    return [spread(temp, [values for _, values in found]) for temp, found in samples.items()]


def worst_output(sigmas):
    """(output number, sigma) of the largest sigma. Ties go to the first."""
    sigmas = np.asarray(sigmas, dtype=float)
    index = int(np.argmax(sigmas))
    return index + 1, float(sigmas[index])


# CHECKS AGAINST THE RUN

def check_figures(config, values, startups, lines, loops, models, spreads):
    """Each plotted curve must give the figure that signoff judged from the same files."""
    checks = [("transient.startup_us", item.corner, item.seconds * 1e6) for item in startups]
    checks += [("line.line_pct_per_v", item.corner, item.worst.value) for item in lines]
    checks += [("loop.phase_margin_deg", item.corner, item.margin) for item in loops]
    for figure, corner, value in checks:
        judged = figure_at(config, values, figure, corner)
        if not agree(value, judged):
            raise DatasheetError(f"{figure} at {corner} is {value:.6g} from the raw files, but {judged:.6g} in the run")
    for model in models:
        judged = figure_at(config, values, f"{MODEL_BENCH}.error_pct", model.corner)
        if not agree(model.error_pct, judged, 1e-3, 5e-3):
            raise DatasheetError(f"model.json at {model.corner} gives error_pct {model.error_pct:g}, the run {judged:g}")
    for item in spreads:
        conditions = (("temp", item.temp), ("vdd", mismatch.SUPPLY))
        for number, sigma in enumerate(item.sigma_pct, start=1):
            judged = figure_at(config, values, f"transient.iout{number}_ua", mismatch.CORNER, conditions, "sigma/mean")
            if not agree(sigma / 100, judged, 1e-4):
                raise DatasheetError(f"iout{number} sigma over mean at {item.temp:g} C is {sigma / 100:.6g} from the "
                                     f"samples, but {judged:.6g} in the run")


# PLOTS

def _grid(count, columns=2):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    rows = math.ceil(count / columns)
    return figure, figure.subplots(rows, columns, squeeze=False).flat


def _save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def _transistors_and_model(figure):
    handles = [Line2D([], [], color="0.3", marker="o", markersize=2, linestyle="", label="transistors"),
               Line2D([], [], color="0.3", linestyle="--", label="model")]
    figure.legend(handles=handles, loc="outside lower center", ncols=2)


def plot_temperature(models, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(models))
        for axis, model in zip(axes, models):
            for output in range(len(OUTPUTS)):
                colour = f"C{output}"
                axis.plot(model.temps, model.transistor_ua[:, output], "o", markersize=2, color=colour)
                axis.plot(model.temps, model.model_ua[:, output], "--", color=colour)
            axis.set_title(f"{model.corner}: model within {model.error_pct:.2f}%")
            axis.set_xlabel("Temperature (C)")
            axis.set_ylabel("Output (uA)")
        _transistors_and_model(figure)
        _save(figure, path)


def plot_line(lines, models, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(lines))
        for axis, line, model in zip(axes, lines, models):
            for output in range(len(OUTPUTS)):
                colour = f"C{output}"
                axis.plot(line.supply, line.currents[output] * 1e6, "o", markersize=2, color=colour)
                axis.plot(model.supply, model.line_ua[:, output], "--", color=colour)
            axis.set_title(f"{line.corner}: {line.worst.value:.3f} %/V, model {model.line_pct_per_v:.3f} %/V")
            axis.set_xlabel("Supply (V)")
            axis.set_ylabel("Output (uA)")
        _transistors_and_model(figure)
        _save(figure, path)


def plot_startup(startups, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(startups))
        for axis, startup in zip(axes, startups):
            for output, current in enumerate(startup.currents):
                axis.plot(startup.time * 1e6, current * 1e6, color=f"C{output}", label=f"iout{output + 1}")
            axis.axvline(startup.seconds * 1e6, color="0.4", linestyle=":")
            # a PWL source holds its last value to the end of the run
            times, volts = startup.ramp
            end = startup.time[-1]
            if times[-1] < end:
                times, volts = np.append(times, end), np.append(volts, volts[-1])
            supply = axis.twinx()
            supply.plot(times * 1e6, volts, color="0.5", linestyle="--")
            supply.set_ylabel("Supply source (V)")
            supply.grid(False)
            axis.set_xlim(0, end * 1e6)
            axis.set_title(f"{startup.corner}: {startup.seconds * 1e6:.1f} us to 90%")
            axis.set_xlabel("Time (us)")
            axis.set_ylabel("Output (uA)")
        handles = [Line2D([], [], color=f"C{output}", label=f"iout{output + 1}") for output in range(len(OUTPUTS))]
        handles.append(Line2D([], [], color="0.5", linestyle="--", label="supply source"))
        figure.legend(handles=handles, loc="outside lower center", ncols=len(handles))
        _save(figure, path)


def plot_mismatch(spreads, path):
    limit = mc.TOLERANCE * 100
    edges = np.arange(-limit - 1, limit + 1.5, 0.5)
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(spreads), columns=len(spreads))
        for axis, item in zip(axes, spreads):
            axis.hist(item.deviations.T.tolist(), bins=edges, stacked=True, label=[f"iout{n + 1}" for n in
                                                                                   range(len(OUTPUTS))])
            for side in (-limit, limit):
                axis.axvline(side, color="0.3", linestyle=":")
            output, sigma = worst_output(item.sigma_pct)
            axis.set_title(f"{item.temp:g} C: {item.inside} of {len(item.currents)} inside +/-{limit:g}%, "
                           f"sigma/mean up to {sigma:.2f}%")
            axis.set_xlabel("Output against the mean of all samples (%)")
            axis.set_ylabel("Outputs")
        axes[0].legend(loc="upper left")
        _save(figure, path)


def plot_loop(loops, path):
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
        magnitude, phase = figure.subplots(2, 1, sharex=True)
        for number, item in enumerate(loops):
            colour = f"C{number}"
            magnitude.semilogx(item.frequency, 20 * np.log10(np.abs(item.gain)), color=colour,
                               label=f"{item.corner}: {item.margin:.1f} deg at {item.unity / 1e6:.2f} MHz")
            phase.semilogx(item.frequency, np.degrees(np.unwrap(np.angle(item.gain))), color=colour)
        magnitude.axhline(0, color="0.3", linestyle=":")
        magnitude.set_ylabel("|T| (dB)")
        magnitude.legend(loc="lower left")
        phase.axhline(-180, color="0.3", linestyle=":")
        phase.set_ylabel("Phase of T (deg)")
        phase.set_xlabel("Frequency (Hz)")
        _save(figure, path)


# DOCUMENT

LABELS = {
    "output_typical_min": "Lowest output at typical",
    "output_typical_max": "Highest output at typical",
    "output_min": "Lowest output",
    "output_max": "Highest output",
    "drift": "Drift, -40 to 125 C",
    "drift_typical": "Drift at typical",
    "line_sensitivity": "Line sensitivity, 1.62 to 1.98 V",
    "supply_current": "Supply current at typical",
    "supply_rejection": "Supply rejection at 100 kHz",
    "mismatch_iout1": "Sigma over mean, iout1",
    "mismatch_iout2": "Sigma over mean, iout2",
    "mismatch_iout3": "Sigma over mean, iout3",
    "mismatch_iout4": "Sigma over mean, iout4",
    "startup": "Start-up after a 10 us ramp",
    "startup_mismatch": "Start-up after a ramp, every sample",
    "phase_margin": "Loop phase margin",
    "compliance": "Sink compliance, 0.4 to 1.4 V at 1.62 V",
    "model_agreement": "Model I(T) against the transistors",
    "ota_gain": "OTA DC gain, 0.40 to 0.90 V in",
    "ota_saturation": "OTA saturation margin",
    "startup_held": "Start-up from a held supply",
    "startup_held_mismatch": "Start-up from a held supply, every sample",
    "startup_deadzone": "Start-up from the dead-zone level",
    "startup_deadzone_mismatch": "Start-up from the dead-zone level, every sample",
    "compliance_wide": "Sink compliance, 0.4 to 1.7 V at 1.98 V",
    "startup_margin": "Start-up turn-off margin",
    "model_output_typical": "Model's output at typical",
}


def row_label(row):
    label = LABELS.get(row.name, row.name)
    if not row.from_specification:
        label += " (project row)"
    if row.stretch:
        label += " (stretch)"
    return label


def figure_text(value, unit, statistic=""):
    if statistic == "sigma/mean":
        return f"{value * 100:.2f}%"
    return f"{value:.4g} {unit}".rstrip()


def limit_text(row, statistic=""):
    if statistic != "sigma/mean":
        return row.limit_text()
    parts = [f"at least {row.minimum * 100:g}%" if row.minimum is not None else "",
             f"at most {row.maximum * 100:g}%" if row.maximum is not None else ""]
    return " and ".join(part for part in parts if part)


STATUS = {"met": "met", "unmet": "**unmet**", "missed": "**missed**"}


def results_table(results, sources):
    lines = []
    for result in results:
        bench = result.row.figure.split(".")[0]
        found = result.worst
        statistic = found.place.statistic if found else ""
        lines.append([row_label(result.row), limit_text(result.row, statistic),
                      figure_text(found.value, found.unit, statistic) if found else "no figure",
                      found.place.text() if found else "", sources[bench] if found else "", "sign-off",
                      STATUS[result.status]])
    return document.table(["Row", "Limit", "Figure", "Where", "Source", "Run", "Status"], lines)


def misses_text(results):
    lines = []
    for result in results:
        if result.status == "met":
            continue
        found = result.worst
        statistic = found.place.statistic if found else ""
        kind = "stretch row" if result.row.stretch else "row"
        figure = (f"{figure_text(found.value, found.unit, statistic)} at {found.place.text()}" if found
                  else "no figure")
        text = (f"- {LABELS.get(result.row.name, result.row.name)} ({kind} {result.row.name}) is {result.status}: "
                f"{figure}, against {limit_text(result.row, statistic)}.")
        if result.note:
            text += f" {result.note.rstrip('.')}."
        lines.append(text)
    return lines


def sources_text(benches):
    """One line for each source label, with what it stands for and its benches."""
    labels = {}
    for bench, (label, cells) in benches.items():
        labels.setdefault((label, source_note(cells)), []).append(bench)
    return [f"- {label}: {note} ({_listing(names)} bench{'es' if len(names) > 1 else ''})."
            for (label, note), names in labels.items()]


def comparison_table(model_report, spreads, line_value, sources):
    lines = []
    by_temp = {item.temp: item for item in spreads}
    for entry in model_report.spreads:
        if entry.temp not in by_temp:
            raise DatasheetError(f"{model_report.path}: mismatch at {entry.temp:g} C, where the run has no samples")
        model_output, model_sigma = worst_output(entry.sigma_pct)
        output, sigma = worst_output(by_temp[entry.temp].sigma_pct)
        lines.append([f"Sigma over mean at {mismatch.CORNER}, {mismatch.SUPPLY:g} V, {entry.temp:g} C, worst output",
                      f"{model_sigma:.2f}% (iout{model_output})", f"{sigma:.2f}% (iout{output})", sources["transient"]])
    lines.append([f"Line sensitivity at {model_report.corner}", f"{model_report.model.line_pct_per_v:.3g} %/V",
                  f"{line_value:.3g} %/V", sources["line"]])
    return document.table(["Figure", "Model", "Transistors", "Transistor source"], lines)


def yield_table(model_report):
    lines = [[f"{entry.temp:g}", f"{entry.samples:,}", f"{entry.inside_fraction * 100:.2f}%",
              f"{entry.passing} of {entry.draws}"] for entry in model_report.yields]
    return document.table(["Temperature (C)", "Model samples", f"Inside +/-{mc.TOLERANCE:.0%}",
                           f"Draws of {mc.SAMPLES} with {mc.REQUIRED_INSIDE} or more inside"], lines)


def contributions_text(model_report):
    lines = []
    for entry in model_report.spreads:
        ranked = sorted(entry.contributions.items(), key=lambda pair: -pair[1])
        lines.append(f"- {entry.temp:g} C: " + ", ".join(f"{name} {value:.2f}%" for name, value in ranked) + ".")
    return lines


def hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def noise_table(model_report):
    noise = model_report.noise
    lines = [[hertz(frequency), f"{value:.3g} A/rtHz"] for frequency, value in noise.spot.items()]
    lines.append([f"{hertz(noise.band[0])} to {hertz(noise.band[1])}", f"{noise.rms:.3g} A rms"])
    return document.table(["Band or frequency", "Output current noise (estimate)"], lines)


def corners_table(config):
    lines = [[corner.name, corner.process, corner.passives, f"{corner.vdd:g}", f"{corner.temp:g}"]
             for corner in config.corners.values()]
    return document.table(["Corner", "Process", "Res, cap", "Supply (V)", "Temperature (C)"], lines)


def _span(pair, unit):
    return f"{pair[0]:g} to {pair[1]:g} {unit}"


DESIGN = """\
vieref is a temperature-compensated 10 uA current reference for SKY130. It sinks 10 uA at each of four NMOS
outputs (iout1 to iout4), which bias the LNA and the mixer of a 2.4 GHz radio. It runs from a supply of
{supply} over {temps}.

The core sums a PTAT current and a VBE current in one pair of branches. Two matched PMOS sources, M1 and M2,
carry 5 uA each into the nodes va and vb. Node va holds the emitter of one unit pnp (Q1) and R2a to ground.
Node vb holds R1 in series with the emitters of eight unit pnps (Q2), and R2b to ground. An OTA drives the
common gate line pg until va equals vb. Each R2 then carries VBE/R2 and R1 carries VT ln(8)/R1, so each branch
carries

    I = VT ln(8) / R1 + VBE / R2

The resistors are res_high_po, whose own temperature coefficient is part of the cancellation. Because
I = N(T) / R1(T), the numerator N = VT ln 8 + (R1/R2) VBE must rise at the resistors' own rate, not stay flat.
Hand analysis puts the best ratio R2/R1 near 14.25. The drift bench on the whole reference set it at 14.0, 56
half units in each R2 against 4 in R1. What remains is the curvature of VBE and the resistors' second-order
coefficient.

A PMOS copy M3 of twice the unit feeds a wide-swing cascode distribution, which mirrors 10 uA into each sink.
The OTA takes its bias from the distribution's gate line nb, so it comes up with the core. The start-up compares
va with the VBE of its own weakly biased pnp. While va is below it, the start-up pulls pg down and sinks current
from vb, so that the OTA itself lowers pg and the core leaves its zero-current state and its dead zone.

| Cell | Contents | Ports |
|---|---|---|
| vieref | the four cells below (spice/vieref.spice) | vdd vss iout1 iout2 iout3 iout4 |
| vieref_core | M1, M2, Q1, Q2 (eight units), R1, R2a, R2b | vdd vss pg va vb |
| vieref_ota | two-stage Miller OTA, inp = vb, inn = va, out = pg | vdd vss inp inn out nb |
| vieref_startup | VBE comparison, pg pull-down, vb sink | vdd vss pg va vb |
| vieref_dist | M3, cascode bias, four cascoded sinks | vdd vss pg nb iout1 iout2 iout3 iout4 |

The core is drawn (below). The nine active pnps form a 3 x 3 common centroid with Q1 in the centre, ringed by
dummies. The resistor units of R2a and R2b are interleaved, with R1 in the middle, and M1 and M2 are placed
M1 M2 M2 M1 between dummies.

![Core layout]({core})
"""

ORIGIN = """\
The architecture is the current source with linear correction of the characteristic in
"Chapter 2. Current Sources", section 6.3 (lecture notes in Romanian, cited here in English translation).
There, the difference of two VBE at a current ratio n, taken across R1, is copied into R2 as a PTAT voltage
(R2/R1) VT ln(n). It is added in series to the VBE of a further transistor, and R3 turns the sum into the
output current:

    I_O(T) = [ (R2/R1) VT ln(n) + VBE(T) ] / R3

R2/R1 is chosen so that the terms linear in temperature cancel, and the curvature of VBE remains.
"""

CHANGES = """\
| Change | Reason | Recorded in |
|---|---|---|
| The PTAT and VBE terms are summed as currents in one core, each pnp branch shunted by its own R2 | a bandgap-sized voltage cannot sit in series at 1.8 V when the corner is slow and cold, and the stack is now only VBE plus one PMOS saturation voltage | specification |
| Substrate pnp_05v5 devices in a 1:8 common-centroid array with dummies | the kit's bipolar, matched by layout | specification |
| The cancellation includes the temperature coefficient of res_high_po | the current is a voltage over a resistor, so the resistors' own drift enters, and R2/R1 comes out near 14 | specification |
| A start-up circuit | the core has a zero-current state | specification |
| A two-stage Miller OTA forces va and vb equal, with an lvt input pair at L of 0.35 um or more | its input range must cover VBE from cold to hot | specification |
| A PMOS copy feeds a wide-swing cascode distribution with four NMOS sinks | four outputs with 1% compliance down to 0.4 V | specification |
| Unity gain of 1 MHz or less at the fastest corner, an offset budget of 1.2 mV sigma, and the corner ff_cold added to the lock | a pair sized for less offset loads va, vb and pg with picofarads, and phase margin fell to 35 to 45 degrees | review R1, R2 |
| Input pair at L of 2 to 4 um, first-stage mirror sized for a VGS of 0.40 V or less at ff_hot | at ff_hot with va near 0.45 V a short lvt pair leaves its drains in triode | review R3 |
| R2/R1 set in half units and centred with the drift bench on the whole reference | 28 units against 2 gave 80 ppm/C at 14.0 in hand analysis | review R6 |
| The start-up sinks current from vb while Q1 is starved, with two threshold pnps and a pull-down of W/L 0.42/8 | with mismatch, the OTA's offset held the core at 4.4 uA against a pull-down that was only partly on | review R10, S1 |
| The input pair's n-well on vdd, pair W/L 50/2 units (400 um2 a side) | the pair lost saturation at sf, 1.62 V, -40 C and gain at fs, 1.62 V, 125 C. The well on vdd costs about 20 mV of tail room at 0.90 V in | review R11, O1 |
| No change for supply rejection | an NMOS output stage holds pg to vss above the loop bandwidth, so the stretch row misses. The path is a vdd-referenced output stage | review R5 |

The findings are recorded with their failing cases in doc/design_review.rst.
"""


def ports_table():
    sink = (f"sinks 10 uA, {_span(measure.SINK_RANGE, 'V')} at a {measure.SUPPLY_RANGE[0]:g} V supply and "
            f"{_span(measure.SINK_RANGE_WIDE, 'V')} at {measure.SUPPLY_RANGE[1]:g} V")
    return document.table(["Port", "Direction", "Function"], [
        ["vdd", "supply", _span(measure.SUPPLY_RANGE, "V")],
        ["vss", "ground", "substrate and pnp collectors"],
        *[[f"iout{number}", "output", sink] for number in range(1, len(OUTPUTS) + 1)],
    ])


def conditions_table():
    return document.table(["Condition", "Range"], [
        ["Supply", _span(measure.SUPPLY_RANGE, "V")],
        ["Temperature", _span(measure.TEMP_RANGE, "C")],
        ["Sink output voltage", f"{_span(measure.SINK_RANGE, 'V')} at {measure.SUPPLY_RANGE[0]:g} V, "
                                f"{_span(measure.SINK_RANGE_WIDE, 'V')} at {measure.SUPPLY_RANGE[1]:g} V"],
        ["Load on each sink", "a radio stage's bias input, a diode-connected pfet_01v8_lvt (W/L 20/1) to the "
                              "supply with about 2 pF of gate capacitance"],
        ["Supply source", "10 ohm, ramped from 0 V in 10 us for start-up"],
    ])


@dataclass
class Sheet:
    config: limits.Config
    run: SignoffRun
    results: list
    benches: dict  # bench to (source label, cells)
    model_report: ModelReport
    lines: list
    spreads: list
    pictures: dict  # name to path relative to the document
    core: str


def render(sheet):
    sources = {bench: label for bench, (label, _) in sheet.benches.items()}
    line_at_model = next((line.worst.value for line in sheet.lines if line.corner == sheet.model_report.corner), None)
    if line_at_model is None:
        raise DatasheetError(f"the run has no line bench at {sheet.model_report.corner}")
    missed = misses_text(sheet.results)
    counts = _listing(f"{item.inside} of {len(item.currents)} at {item.temp:g} C" for item in sheet.spreads)
    supply, temps = _span(measure.SUPPLY_RANGE, "V"), _span(measure.TEMP_RANGE, "C")
    corner_names = _listing(corner for corner in sheet.config.corners)

    parts = [
        "# vieref datasheet",
        "",
        "Generated by `make datasheet` from vieref/datasheet.py. Do not edit by hand.",
        "",
        "## Design",
        "",
        DESIGN.format(supply=supply, temps=temps, core=sheet.core),
        "## Origin",
        "",
        ORIGIN,
        "## Changes from the published circuit",
        "",
        CHANGES,
        "## Ports",
        "",
        ports_table(),
        "",
        "## Operating conditions",
        "",
        conditions_table(),
        "",
        "We sign off at the corners below. Some rows also run at other supplies or temperatures of a corner, and "
        f"the mismatch rows run {mc.SAMPLES} samples at {mismatch.CORNER}, {mismatch.SUPPLY:g} V, "
        f"{_listing(f'{temp:g}' for temp in mismatch.TEMPERATURES)} C, as the Where column of the results shows.",
        "",
        corners_table(sheet.config),
        "",
        "## Results",
        "",
        "Two runs made the figures below:",
        "",
        f"- sign-off: {sheet.run.text()}. Before writing, the generator checks that every file signoff hashed "
        "for the run (decks, netlists and the core's GDS) is unchanged in the work tree.",
        f"- model: {sheet.model_report.run}, read from {sheet.model_report.path}.",
        "",
        "Every row of the specification and of the project is listed with its worst figure over the corners, "
        "supplies, temperatures and samples where it holds.",
        "",
        results_table(sheet.results, sources),
        "",
        "Sources:",
        "",
        *sources_text(sheet.benches),
        "",
        "### Misses",
        "",
        *(missed or ["Every row is met."]),
        "",
        "### Model against transistors",
        "",
        f"The model runs at {sheet.model_report.corner}. Its figures are reported, not bound. The transistor "
        "figures come from the sign-off run.",
        "",
        comparison_table(sheet.model_report, sheet.spreads, line_at_model, sources),
        "",
        "The model's sigma over mean is made of these parts:",
        "",
        *contributions_text(sheet.model_report),
        "",
        f"The specification counts samples: at least {mc.REQUIRED_INSIDE} of {mc.SAMPLES} must keep all four "
        f"outputs within +/-{mc.TOLERANCE:.0%} of the sample mean. The yield below is computed on the model, not "
        f"on the transistors. In the sign-off run's own samples, {counts} are inside.",
        "",
        yield_table(sheet.model_report),
        "",
        "Output current noise is an estimate from .noise on the whole reference, made by the model run. ngspice "
        "has no periodic noise analysis.",
        "",
        noise_table(sheet.model_report),
        "",
        "## Plots",
        "",
        f"Every plot is drawn from the sign-off run's own files at {corner_names}.",
        "",
        "### Output against temperature",
        "",
        f"The model bench's transistor I(T) ({sources[MODEL_BENCH].removeprefix('model against ')}) as points, "
        "and the model as dashed lines.",
        "",
        f"![Output against temperature]({sheet.pictures['temperature']})",
        "",
        "### Line sensitivity",
        "",
        f"The line bench's outputs ({sources['line']}) as points, and the model's line curve at the corner's "
        "temperature as dashed lines.",
        "",
        f"![Line sensitivity]({sheet.pictures['line']})",
        "",
        "### Start-up",
        "",
        f"The transient bench ({sources['transient']}). The dashed line is the supply source before its 10 ohm, "
        "and the dotted line marks the start-up time, the last crossing of 90% of the final current.",
        "",
        f"![Start-up]({sheet.pictures['startup']})",
        "",
        "### Mismatch",
        "",
        f"Each output of the {mc.SAMPLES} samples against the mean of all outputs of all samples at that "
        f"temperature, from the transient bench ({sources['transient']}). The dotted lines are the "
        f"+/-{mc.TOLERANCE:.0%} bounds.",
        "",
        f"![Mismatch]({sheet.pictures['mismatch']})",
        "",
        "### Loop gain",
        "",
        f"The return ratio T of the OTA loop, broken in the pg line by Tian's double injection ({sources['loop']}).",
        "",
        f"![Loop gain]({sheet.pictures['loop']})",
        "",
    ]
    return "\n".join(parts)


# GENERATION

def collect(config_path, run_folder, model_path, root="."):
    """Read and check every input before anything is written."""
    config = limits.load(config_path, root)
    run_folder = Path(run_folder)
    report = read_report(run_folder / "report.json")
    if report.name != Path(config_path).stem:
        raise DatasheetError(f"{report.path} is a run of {report.name}, not of {config_path}")
    check_inputs(report, root)
    values = read_values(run_folder / "spec" / "values.csv")
    results = judge(config, report, values)
    head, clean = document.commit(root)
    run = signoff_run(report, config_path, head, clean, commit_time(root))

    spec = run_folder / "spec"
    corners = list(config.corners)
    models = [read_model(spec / MODEL_BENCH / corner / "model.json", corner) for corner in corners]

    # a row without a figure may have no bench folder at all
    measured = {result.row.figure.split(".")[0] for result in results if result.worst is not None}
    names = [row.figure.split(".")[0] for row in config.rows] + list(PLOTTED)
    benches = {}
    for bench in dict.fromkeys(name for name in names if name in measured or name in PLOTTED):
        cells = bench_cells(spec / bench)
        benches[bench] = (source_label(cells, bench), cells)
    startups = [read_startup(spec / "transient" / corner, corner) for corner in corners]
    lines = [read_line(spec / "line" / corner, corner) for corner in corners]
    loops = [read_loop(spec / "loop" / corner, corner) for corner in corners]
    spreads = read_spreads(spec / "transient")
    check_figures(config, values, startups, lines, loops, models, spreads)
    model_report = read_model_report(model_path)
    return config, run, results, benches, model_report, models, startups, lines, loops, spreads


ERRORS = (DatasheetError, ConfigError, RawError, NoFigure, SampleError, document.DocumentError, ValueError)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieref.datasheet")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN, help="folder of one signoff run of the configuration")
    parser.add_argument("--model-report", default=MODEL_REPORT)
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--core", default=CORE_PICTURE, help="the drawn core's picture, which `make png` writes")
    options = parser.parse_args(arguments)

    document_path = Path(options.document)
    if not Path(options.core).is_file():
        print(f"datasheet: no {options.core}; run `make png`", file=sys.stderr)
        return 1
    try:
        config, run, results, benches, model_report, models, startups, lines, loops, spreads = collect(
            options.config, options.run, options.model_report)
    except ERRORS as error:
        print(f"datasheet: {error}; nothing was written", file=sys.stderr)
        return 1

    folder = document_path.parent
    pictures = {name: folder / file for name, file in PICTURES.items()}
    relative = {name: os.path.relpath(path, folder) for name, path in pictures.items()}
    sheet = Sheet(config, run, results, benches, model_report, lines, spreads, relative,
                  os.path.relpath(options.core, folder))
    try:
        text = render(sheet)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing was written", file=sys.stderr)
        return 1

    plot_temperature(models, pictures["temperature"])
    plot_line(lines, models, pictures["line"])
    plot_startup(startups, pictures["startup"])
    plot_mismatch(spreads, pictures["mismatch"])
    plot_loop(loops, pictures["loop"])
    document_path.write_text(text)

    for line in misses_text(results):
        print(f"datasheet: {line.removeprefix('- ')}")
    print(f"datasheet: written to {document_path} and {len(pictures)} plots beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
