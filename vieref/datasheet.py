import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from . import document, limits, loop, mc, measure, mismatch
from .mc import SampleError
from .measure import NoFigure
from .post import OUTPUTS
from .raw import RawError, read_raw

CONFIG = "signoff/vieref.toml"
RUN = "build/signoff/vieref"
MODEL_REPORT = "build/model/ss_cold/report.json"
DOCUMENT = "doc/datasheet.md"
CORE_PICTURE = "doc/vieref_core.png"
MODEL_BENCH = "model"
DRIFT_FOLDER = "spec/drift/tt"  # inside a run folder
TOP_LEVEL = "spice/vieref.spice"
CUT_DECK = "benches/datasheet/curv_cut.sp"
CUT_FOLDER = "build/datasheet/curv_cut"
CUT_HEADER = re.compile(r"\* run at tt, 1\.8 V, 27 C")
CUT_TIMEOUT = 1800  # s, about 90 s at tt on one thread

PICTURES = {
    "temperature": "datasheet_temperature.png",
    "model": "datasheet_model.png",
    "line": "datasheet_line.png",
    "startup": "datasheet_startup.png",
    "mismatch": "datasheet_mismatch.png",
    "loop": "datasheet_loop.png",
    "rejection": "datasheet_rejection.png",
}
SIZE = (6.4, 4.2)  # inches at DPI, so 640 x 420 pixels
DPI = 100
STYLE = {"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 1.0, "axes.grid": True,
         "grid.alpha": 0.3, "axes.formatter.useoffset": False}
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class DatasheetError(Exception):
    """An input of the datasheet is missing or garbled."""


# SIGN-OFF RUN

def read_json(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled {what} ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: the {what} is not a JSON object")
    return data


def read_report(path):
    report = read_json(path, "signoff report")
    if not (isinstance(report.get("verdict"), str) and isinstance(report.get("checks"), dict)
            and isinstance(report.get("inputs"), dict) and isinstance(report.get("checks", {}).get("spec"), dict)):
        raise DatasheetError(f"{path}: lacks the verdict, inputs or spec check of a signoff report")
    return report


def check_inputs(report, path, root="."):
    """Every file that signoff hashed for the run must be unchanged, or the run is not of this tree."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        try:
            if hashlib.sha256((Path(root) / name).read_bytes()).hexdigest() != digest:
                changed.append(f"{name} has changed")
        except OSError:
            changed.append(f"{name} is missing")
    if not report["inputs"] or changed:
        raise DatasheetError(f"{path}: the run is not of this work tree ({'; '.join(changed) or 'no inputs named'}); "
                             "run `make signoff` again")


def run_text(report, folder, config_path, root="."):
    """signoff marks its folder when a run starts and writes report.json when it ends."""
    try:
        started = (Path(folder) / ".signoff").stat().st_mtime
        ended = (Path(folder) / "report.json").stat().st_mtime
    except OSError as error:
        raise DatasheetError(f"{error.filename}: cannot read the time of the run ({error.strerror})") from None
    head, clean = document.commit(root)
    when = datetime.datetime.fromtimestamp(started, datetime.timezone.utc)
    state = "" if clean else " with uncommitted changes"
    return (f"`signoff run {config_path}` (signoff {report.get('version', 'of unknown version')}), whose hashed "
            f"inputs match commit {head}{state}, started {when:%Y-%m-%d %H:%M} UTC, took {(ended - started) / 60:.1f} "
            f"min, verdict SIGNOFF {report['verdict']}, in {folder}")


PLACE = re.compile(r"(?P<corner>\w+)(?P<conditions>(?: \w+=[^\s,]+)*)(?:, (?P<statistic>\S+) of \d+ samples)?"
                   r"(?P<sample> sample \d+)?")


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: dict
    statistic: str
    sample: bool
    value: float


def read_values(path):
    try:
        with open(path, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not entries or not {"row", "where", "value"} <= set(entries[0]):
        raise DatasheetError(f"{path}: holds no values under the columns row, where and value")

    values = []
    for number, entry in enumerate(entries, start=2):
        place = PLACE.fullmatch(entry["where"] or "")
        try:
            value = float(entry["value"])
            conditions = {name: float(text) for name, text in
                          (word.split("=") for word in place["conditions"].split())} if place else None
        except (TypeError, ValueError):
            conditions = None
        if conditions is None or not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: garbled line")
        values.append(Value(entry["row"], place["corner"], conditions, place["statistic"] or "", bool(place["sample"]),
                            value))
    return values


def figure_values(values, config, figure, corner, statistic="", **conditions):
    """Values of every row of the figure at the corner. Without conditions, only the plain run's."""
    names = {row.name for row in config.rows_of(figure)}
    return [item.value for item in values
            if item.row in names and item.corner == corner and item.statistic == statistic and not item.sample
            and (item.conditions if conditions else not item.conditions)
            and all(abs(item.conditions.get(name, math.inf) - wanted) < 1e-6 for name, wanted in conditions.items())]


def first(found):
    return found[0] if found else None


def worst_sigma_pct(values, config, corner, temp):
    """The largest sigma over mean of any output in the run's samples at one temperature, or None."""
    figures = {row.figure for row in config.rows if row.samples and row.figure.startswith("transient.iout")}
    found = [value * 100 for figure in figures
             for value in figure_values(values, config, figure, corner, "sigma/mean", temp=temp)]
    return max(found, default=None)


def read_table(path):
    """The rows of signoff's own table.md, each as its eight cells."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or lines[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not the table that signoff writes")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}:{number}: garbled table line")
        rows.append(cells[1:-1])
    return rows


# SOURCES

CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by \w+)?\n\.subckt (\w+)[ \n]", re.MULTILINE)


def read_cells(path):
    """{cell: extracted} from the cells.spice that signoff writes into a run folder."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    found = {name: bool(extracted) for name, extracted, subcircuit in CELL_HEADER.findall(text) if name == subcircuit}
    if not text.startswith("* The cells of bench") or not found:
        raise DatasheetError(f"{path}: not a cell netlist that signoff wrote")
    return found


def bench_source(spec, bench):
    """(label, what it stands for) from the netlists of every run of a bench, or None where it has no run."""
    files = sorted(Path(spec).glob(f"{bench}/*/cells.spice"))
    if not files:
        return None
    netlists = {tuple(sorted(read_cells(path).items())) for path in files}
    if len(netlists) != 1:
        raise DatasheetError(f"{Path(spec) / bench}: its runs simulate different netlists")
    return cells_source(dict(netlists.pop()), bench)


def cells_source(cells, bench=None):
    extracted = [name for name, from_layout in cells.items() if from_layout]
    drawn = [name for name, from_layout in cells.items() if not from_layout]
    label = "extracted " + ", ".join(name.removeprefix("vieref_") for name in extracted) if extracted else "schematic"
    if bench == MODEL_BENCH:
        label = f"model against {label}"
    parts = [f"{', '.join(extracted)} from the layout extraction"] * bool(extracted)
    parts += [f"{', '.join(drawn)} from the schematic"] * bool(drawn)
    return label, "; ".join(parts)


# CORRECTION CUT

CUT_OUTPUTS = ("icut1", "icut2", "icut3", "icut4")
CUT_NODE = "ncut"
CUT_DIODE = ["xcut", CUT_NODE, CUT_NODE, "vss", "vss", "sky130_fd_pr__nfet_01v8"]


@dataclass(frozen=True)
class Cut:
    temps_c: np.ndarray
    corrected_ppm: np.ndarray  # the corrected reference's worst output against its own 27 C value
    cut_ppm: np.ndarray
    corrected: measure.Worst  # box drift in ppm/C and its output
    cut: measure.Worst
    match: measure.Worst  # DC point against the settled transient at -40 C, in percent


def subcircuit(text, name, path):
    """The statements of one subcircuit, each as its lower-case words."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        inside = inside or words[:2] == [".subckt", name]
        if inside:
            found.append(words)
            if words[0] == ".ends":
                return found
    raise DatasheetError(f"{path}: no whole subcircuit {name}")


def check_cut_copy(top_text, deck_text, top_path=TOP_LEVEL, deck_path=CUT_DECK):
    """vieref_cut must be vieref with the correction's nb pin moved to its own diode, and nothing else."""
    top = subcircuit(top_text, "vieref", top_path)
    cut = subcircuit(deck_text, "vieref_cut", deck_path)
    diodes = [words for words in cut if words[0] == CUT_DIODE[0]]
    if len(diodes) != 1 or diodes[0][:6] != CUT_DIODE or not {"w=16", "l=4"} <= set(diodes[0][6:]):
        raise DatasheetError(f"{deck_path}: vieref_cut lacks its one nfet_01v8 diode (W 16, L 4) from {CUT_NODE} "
                             "to vss")

    expected = []
    for words in top:
        if words[0] in (".subckt", ".ends") and len(words) > 1:
            words = [words[0], "vieref_cut", *words[2:]]
        elif words[0] == "xcurv":
            words = [CUT_NODE if word == "nb" else word for word in words]
        expected.append(words)
    kept = [words for words in cut if words[0] != CUT_DIODE[0]]
    if CUT_NODE not in next((words for words in expected if words[0] == "xcurv"), []):
        raise DatasheetError(f"{top_path}: vieref has no correction xcurv on nb")
    if kept != expected:
        different = next((" ".join(words) for words, wanted in zip(kept, expected) if words != wanted),
                         f"{len(kept)} statements against {len(expected)}")
        raise DatasheetError(f"{deck_path}: vieref_cut is not a copy of vieref in {top_path} with the correction's "
                             f"nb pin on {CUT_NODE} ({different})")


def prepare_cut(drift, folder, root="."):
    """Copy the drift run's corner header, cells and ngspice settings into folder, and clear older results."""
    drift, folder, root = Path(drift), Path(folder), Path(root)
    try:
        lines = (drift / "run.sp").read_text().splitlines()
        settings = (drift.resolve().parents[2] / "spice" / ".spiceinit").read_text().splitlines()
        check_cut_copy((root / TOP_LEVEL).read_text(), (root / CUT_DECK).read_text())
    except OSError as error:
        raise DatasheetError(f"{error.filename}: cannot read ({error.strerror})") from None
    if not lines or not CUT_HEADER.fullmatch(lines[0].strip()) or ".include cells.spice" not in lines:
        raise DatasheetError(f"{drift / 'run.sp'}: not a signoff deck at tt, 1.8 V that includes its cells.spice")
    cells = read_cells(drift / "cells.spice")

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("curv_cut.raw", "curv_cut_settle.raw", "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "header.spice").write_text("\n".join(lines[:lines.index(".include cells.spice")]) + "\n")
    shutil.copyfile(drift / "cells.spice", folder / "cells.spice")
    # The deck's own .include lines name files of the work tree, so the tree goes on the search path in place of
    # the run's.
    settings = [line for line in settings if "sourcepath" not in line]
    settings.append(f"setcs sourcepath = ( $sourcepath '{root.resolve()}' )")
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    return cells


def run_ngspice(deck, folder):
    try:
        with open(Path(folder) / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=CUT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"{deck}: ngspice did not finish ({error})") from None
    if result.returncode != 0:
        raise DatasheetError(f"{deck}: ngspice ended with status {result.returncode}, see {Path(folder) / 'run.log'}")


def ppm_curve(temperature, currents):
    """The box drift of the worst output, with that output in ppm of its own 27 C value, by rising temperature."""
    worst = measure.drift_ppm(temperature, currents)
    temperature = np.real(np.asarray(temperature)).astype(float)
    order = np.argsort(temperature, kind="stable")
    current = np.real(np.asarray(currents))[worst.output - 1][order]
    temperature = temperature[order]
    return worst, temperature, (current / np.interp(measure.TEMP_NOMINAL, temperature, current) - 1) * 1e6


def read_cut(folder):
    folder = Path(folder)
    plot = read_raw(folder / "curv_cut.raw")
    settled = read_raw(folder / "curv_cut_settle.raw")
    temperature = np.real(plot.scale)
    coldest = np.flatnonzero(np.abs(temperature - measure.TEMP_RANGE[0]) < 1e-6)
    if coldest.size == 0:
        raise NoFigure(f"{folder / 'curv_cut.raw'}: the sweep has no point at {measure.TEMP_RANGE[0]:g} C")

    curves, matches = [], []
    for names in (OUTPUTS, CUT_OUTPUTS):
        currents = np.array([np.real(plot[name]) for name in names])
        curves.append(ppm_curve(temperature, currents))
        state = measure.settled_state(np.real(settled.scale), np.array([np.real(settled[name]) for name in names]))
        matches.append(measure.operating_match(currents[:, coldest[0]], state, f"{measure.TEMP_RANGE[0]:g} C"))
    (corrected, temps, corrected_ppm), (cut, _, cut_ppm) = curves
    return Cut(temps, corrected_ppm, cut_ppm, corrected, cut, max(matches, key=lambda match: match.value))


def simulate_cut(drift, folder, root="."):
    """The correction cut run on the drift run's cells, and (label, what it stands for) of those cells."""
    folder = Path(folder)
    cells = prepare_cut(drift, folder, root)
    run_ngspice(Path(root) / CUT_DECK, folder)
    return read_cut(folder), cells_source(cells)


# CURVES

def _outputs(plot):
    return np.array([np.real(plot[name]) for name in OUTPUTS])


def rejection_db(ripple, dc):
    """-20 log10(|i| / I) for 1 V of supply ripple, at each frequency, for the output that rejects least."""
    dc = np.asarray(dc, dtype=float)
    ripple = np.abs(np.atleast_2d(np.asarray(ripple)))
    measure.check_operating(dc, "the operating point")
    if ripple.shape[0] != dc.size or not np.all(np.isfinite(ripple)):
        raise NoFigure(f"{ripple.shape[0]} AC outputs for {dc.size} DC outputs, or AC data that is not finite")
    if np.any(ripple <= 0):
        raise NoFigure("an output has no AC current")
    return -20 * np.log10((ripple / dc[:, None]).max(axis=0))


def read_rejection(folder):
    """(Hz, dB) of the psrr bench's runs."""
    ripple = read_raw(Path(folder) / "psrr.raw")
    operating = read_raw(Path(folder) / "psrr_op.raw")
    if not ripple.is_complex or operating.points != 1:
        raise RawError(f"{folder}: psrr.raw is not an AC run, or psrr_op.raw not one operating point")
    dc = [np.real(operating[name][0]) for name in OUTPUTS]
    return np.real(ripple.scale), rejection_db([ripple[name] for name in OUTPUTS], dc)


def read_loop(folder):
    voltage_run, current_run = read_raw(Path(folder) / "loop_v.raw"), read_raw(Path(folder) / "loop_i.raw")
    frequency = np.real(voltage_run.scale)
    if voltage_run.points != current_run.points or not np.allclose(frequency, np.real(current_run.scale), rtol=1e-9):
        raise NoFigure(f"{folder}: the two loop runs have different frequency grids")
    return frequency, loop.tian_loop_gain(voltage_run["v(pg)"], voltage_run["i(vprobe)"],
                                          current_run["v(pg)"], current_run["i(vprobe)"])


def read_model(path):
    data = read_json(path, "model bench's result")
    try:
        return {key: np.array(data[key], dtype=float) for key in
                ("temps_c", "model_ua", "transistor_ua", "vdd_v", "line_model_ua")} | \
            {"line_model_pct_per_v": float(data["line_model_pct_per_v"])}
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{path}: garbled model bench result") from None


# PLOTS

def _grid(count, columns=2):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    return figure, figure.subplots(math.ceil(count / columns), columns, squeeze=False).flat


def _save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def _title(corner, *parts):
    shown = [text.format(value) for text, value in parts if value is not None]
    return ": ".join([corner, ", ".join(shown)]) if shown else corner


def plot_temperature(cut, path):
    corrected = (cut.corrected_ppm, "o-", "C0",
                 f"with the correction, iout{cut.corrected.output}: {cut.corrected.value:.1f} ppm/C")
    removed = (cut.cut_ppm, "o--", "C3", f"correction cut, iout{cut.cut.output}: {cut.cut.value:.1f} ppm/C")
    with matplotlib.rc_context(STYLE):
        figure, (both, alone) = _grid(2)
        for axis, curves, title in ((both, (corrected, removed), "tt, 1.8 V"),
                                    (alone, (corrected,), "tt, 1.8 V, with the correction")):
            for ppm, style, color, label in curves:
                axis.plot(cut.temps_c, ppm, style, markersize=2, color=color, label=label)
            axis.axvline(measure.TEMP_NOMINAL, color="0.4", linestyle=":")
            axis.set(title=title, xlabel="Temperature (C)", ylabel="Output against its 27 C value (ppm)")
        both.legend(loc="lower left")
        _save(figure, path)


def plot_model(curves, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(curves))
        for axis, (corner, model, error) in zip(axes, curves):
            for output in range(len(OUTPUTS)):
                axis.plot(model["temps_c"], model["transistor_ua"][:, output], "o", markersize=2, color=f"C{output}")
                axis.plot(model["temps_c"], model["model_ua"][:, output], "--", color=f"C{output}")
            axis.set(title=_title(corner, ("model within {:.3f}%", error)), xlabel="Temperature (C)",
                     ylabel="Output (uA)")
        _save(figure, path)


def plot_line(curves, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(curves))
        for axis, (corner, supply, currents, model, value) in zip(axes, curves):
            for output in range(len(OUTPUTS)):
                axis.plot(supply, currents[output] * 1e6, "o", markersize=2, color=f"C{output}")
                axis.plot(model["vdd_v"], model["line_model_ua"][:, output], "--", color=f"C{output}")
            axis.set(title=_title(corner, ("{:.3f} %/V", value), ("model {:.3f} %/V", model["line_model_pct_per_v"])),
                     xlabel="Supply (V)", ylabel="Output (uA)")
        _save(figure, path)


def plot_startup(curves, path):
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(curves))
        for axis, (corner, time, currents, startup, settle, peak, ratio) in zip(axes, curves):
            for output, current in enumerate(currents):
                axis.plot(time * 1e6, current * 1e6, color=f"C{output}", label=f"iout{output + 1}")
            if startup is not None:
                axis.axvline(startup, color="0.4", linestyle=":")
            axis.set(xlim=(0, time[-1] * 1e6), xlabel="Time (us)", ylabel="Output (uA)",
                     title=_title(corner, ("{:.1f} us to 90%", startup), ("settled in {:.1f} us", settle),
                                  ("peak {:.2f} uA", peak), ("{:.2f} x settled", ratio)))
        figure.legend(*axis.get_legend_handles_labels(), loc="outside lower center", ncols=len(OUTPUTS))
        _save(figure, path)


def plot_mismatch(spreads, path):
    bound = mc.TOLERANCE * 100
    edges = np.arange(-bound - 1, bound + 1.5, 0.5)
    with matplotlib.rc_context(STYLE):
        figure, axes = _grid(len(spreads), columns=len(spreads))
        for axis, (temp, currents, sigma) in zip(axes, spreads):
            deviations = (currents / currents.mean() - 1) * 100
            axis.hist(deviations.T.tolist(), bins=edges, stacked=True,
                      label=[f"iout{number + 1}" for number in range(len(OUTPUTS))])
            for side in (-bound, bound):
                axis.axvline(side, color="0.3", linestyle=":")
            axis.set(title=f"{temp:g} C: {mc.count_inside(currents)} of {len(currents)} inside +/-{bound:g}%"
                     + (f", sigma/mean up to {sigma:.2f}%" if sigma is not None else ""),
                     xlabel="Output against the mean of all samples (%)", ylabel="Outputs")
        axes[0].legend(loc="upper left")
        _save(figure, path)


def plot_loop(curves, path):
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
        magnitude, phase = figure.subplots(2, 1, sharex=True)
        for number, (corner, frequency, gain, margin) in enumerate(curves):
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=f"C{number}",
                               label=_title(corner, ("phase margin {:.1f} deg", margin)))
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=f"C{number}")
        magnitude.axhline(0, color="0.3", linestyle=":")
        magnitude.set_ylabel("|T| (dB)")
        magnitude.legend(loc="lower left")
        phase.axhline(-180, color="0.3", linestyle=":")
        phase.set(ylabel="Phase of T (deg)", xlabel="Frequency (Hz)")
        _save(figure, path)


def plot_rejection(curves, path):
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
        axis = figure.subplots()
        for number, (corner, frequency, rejection, at_100k, least) in enumerate(curves):
            axis.semilogx(frequency, rejection, color=f"C{number}",
                          label=_title(corner, ("{:.1f} dB at 100 kHz", at_100k), ("least {:.1f} dB", least)))
        axis.axvline(measure.PSRR_FREQUENCY, color="0.3", linestyle=":")
        axis.set(xlabel="Frequency (Hz)", ylabel="Supply rejection (dB)")
        axis.legend(loc="best")
        _save(figure, path)


# DOCUMENT

PLOT_TEXT = {
    "temperature": ("Output against temperature", "The correction cut run ({curv_cut}). Each curve is the output "
                    "that drifts most in its reference, against its own value at 27 C (dotted line). The dashed "
                    "curve is the copy with the correction cut, and the right-hand panel shows the corrected curve "
                    "alone at its own scale."),
    "model": ("Model against temperature", "The model bench's transistor I(T) ({model}) as points, and the model "
              "as dashed lines."),
    "line": ("Line sensitivity", "The line bench's outputs ({line}) as points, and the model's line curve at the "
             "corner's temperature as dashed lines."),
    "startup": ("Start-up", "The transient bench ({transient}). The supply ramps from 0 V over the first 10 us, and "
                "the dotted line marks the start-up time, the last crossing of 90% of the final current. Each title gives "
                "the highest output from the start of the ramp, in uA and over its own settled value."),
    "mismatch": ("Mismatch", f"Each output of the {mc.SAMPLES} samples against the mean of all outputs of all samples "
                 "at that temperature, from the transient bench ({transient}). The dotted lines are the "
                 f"+/-{mc.TOLERANCE:.0%} bounds."),
    "loop": ("Loop gain", "The return ratio T of the OTA loop, broken in the pg line by Tian's double injection "
             "({loop})."),
    "rejection": ("Supply rejection", "The psrr bench ({psrr}) with 1 V of ripple on the supply source. The rejection "
                  "is -20 log10 of the relative output change per volt, at each frequency for the output that "
                  "rejects least. The dotted line marks 100 kHz."),
}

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
I = N(T) / R1(T), the numerator N = VT ln 8 + (R1/R2) VBE must rise at the resistors' rate, not stay flat.
Every resistor unit is res_high_po_1p41, 1.41 x 27.4 um. R2a and R2b have 40 units each against 4 in R1, so
R2/R1 is 10.0. This is below the ratio that cancels the linear terms alone, because the curvature correction
adds a positive slope of its own.

A PMOS copy M3, twice the size of M1, feeds a wide-swing cascode distribution, which mirrors 10 uA into each
sink. The curvature correction (vieref_curv) adds a PTAT-squared current to nb, the distribution's reference,
ahead of its cascode, so every sink carries the copy of M3 and the correction alike:

    I_curv = (4 x 10) / (3 x 2) I_IN^2 / I_div

An NMOS-input amplifier drives a source follower that forces va across Rd, 80 of the core's own resistor units,
and PMOS copies of its current, I_D = va / Rd, sit on a diode to vdd. The divisor I_div is half of I_D, so it follows the core's VBE/R2 term over corners as well as
temperature. I_IN is the core's PTAT part, taken from four core units in series on pg less a quarter of I_D, so
it is zero while the core is off. The squarer is a loop of nfet_01v8 units in weak inversion, and divisor copies
in the sources of its output mirror hold I_curv under 2 I_D. The correction is about 2.4% of the output at
-40 C, 4.8% at 27 C and 10% at 125 C.

The OTA takes its bias from nbo, a diode fed by one more copy of M3 in the distribution, so it comes up with
the core. It does not use nb, because the correction flows there. The start-up
compares va with the VBE of its own weakly biased pnps. While va is below it, the start-up pulls pg down and
sinks current from vb, so that the OTA itself lowers pg and the core leaves its zero-current state and its
dead zone. Meanwhile its output pdg ties the OTA's first-stage output through roughly 100 kohm to a replica of
the second stage, biased like its sink, so the second stage can neither hold pg up against the pull-down nor
let its sink outgrow it when nb surges. With supply edges faster than those of the dip row in the results,
the row fails: with 10 ns edges the peak after the 1.6 V crossing is above 2.0.

The OTA is a folded cascode (the lvt pair folding into NMOS cascodes under a low-voltage PMOS cascode mirror)
followed by a PMOS common-source stage with its source on vdd and a 2 pF Miller capacitor. Above the loop
bandwidth the capacitor closes that stage into a diode to vdd, so pg follows the supply and ripple stays off the
VSG of M1, M2 and M3.

| Cell | Contents | Ports |
|---|---|---|
| vieref | the five cells below (spice/vieref.spice) | vdd vss iout1 iout2 iout3 iout4 |
| vieref_core | M1, M2, Q1, Q2 (eight units), R1 (4 units), R2a and R2b (40 units each) | vdd vss pg va vb |
| vieref_ota | two-stage Miller OTA (folded cascode, PMOS second stage), inp = vb, inn = va, out = pg, nb = nbo | vdd vss inp inn out nb pdg |
| vieref_startup | VBE comparison, pg pull-down, vb sink | vdd vss pg va vb pdg |
| vieref_curv | VBE/R follower and divisor Rd, PTAT input, weak-inversion squarer, output limit, I_curv into nb | vdd vss pg va nb nbo vr vrs |
| vieref_dist | M3, cascode bias, four cascoded sinks, the OTA's bias diode nbo | vdd vss pg nb nbo iout1 iout2 iout3 iout4 |

The core is drawn (below). The nine active pnps form a 3 x 3 common centroid with Q1 in the centre, ringed by
dummies. The 84 resistor units lie in two rows, R2a and R2b interleaved unit by unit, with R1 in the middle,
and M1 and M2 are placed M1 M2 M2 M1 between dummies.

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
| The cancellation includes the temperature coefficient of res_high_po | the current is a voltage over a resistor, so the resistors' own drift enters, and R2/R1 comes out near 14 without a curvature correction | specification |
| A start-up circuit | the core has a zero-current state | specification |
| A two-stage Miller OTA forces va and vb equal, with an lvt input pair at L of 0.35 um or more | its input range must cover VBE from cold to hot | specification |
| A PMOS copy feeds a wide-swing cascode distribution with four NMOS sinks | four outputs with 1% compliance down to 0.4 V | specification |
| Unity gain of 1 MHz or less at the fastest corner, and the corner ff_cold added to the lock | a pair sized for less offset loads va, vb and pg with picofarads, and phase margin fell to 35 to 45 degrees | review R1, R2 |
| Input pair at L of 2 um or more | at ff_hot with va near 0.45 V a short lvt pair leaves its drains in triode | review R3 |
| R2/R1 set in half units and centred with the drift bench on the whole reference | 28 units against 2 gave 80 ppm/C at 14.0 in hand analysis | review R6 |
| The start-up sinks current from vb while Q1 is starved, with two threshold pnps and a weak pull-down | with mismatch, the OTA's offset held the core at 4.4 uA against a pull-down that was only partly on | review R10, S1 |
| A wider input pair (400 um2 a side) | the pair lost saturation at sf, 1.62 V, -40 C | review R11, O1 |
| A folded-cascode first stage and a PMOS second stage referenced to vdd, with the pair's well on its tail and M1, M2 and M3 left without cascodes | with an NMOS output stage pg followed vss above the loop bandwidth, and supply rejection at 100 kHz was near 0 dB | review R5, P1, F1 to F8 |
| The start-up holds the OTA's second stage off while it pulls pg down | without bias the second stage pulled pg up against the start-up | review F4 |
| A PTAT-squared correction current into nb (vieref_curv), after "Chapter 2. Current Sources", sections 6.4 and 6.5 | the linear correction left a dome of about 64 ppm/C from the resistors' tc2 and the curvature of VBE | review P3, P4 |
| The correction's divisor is a VBE/R current through 80 of the core's own units, and its squarer nfet_01v8 units in weak inversion, cascoded | a flat divisor would have made the correction 28% of the output; with a divisor of narrower units and an lvt PMOS squarer its share moved from 2.7% to 5.1% between ss and ff, it gave 16% of the output at fs, 125 C with no input, and it moved 72 %/V with the supply | review P3, C1, C2, C3 |
| R2a and R2b re-centred from 56 half units to 40 units (R2/R1 = 10.0), every unit stretched to 1.41 x 27.4 um | the correction adds a positive slope, and the longer units keep the output at 10 uA at tt | review P3, C7 |
| The OTA takes its bias from its own diode nbo in the distribution | the correction flows in nb | review of the correction |

The findings are recorded with their failing cases in doc/design_review.rst.
"""


def hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def span(pair, unit):
    return f"{pair[0]:g} to {pair[1]:g} {unit}"


def ports_table():
    sink = (f"sinks 10 uA, {span(measure.SINK_RANGE, 'V')} at a {measure.SUPPLY_RANGE[0]:g} V supply and "
            f"{span(measure.SINK_RANGE_WIDE, 'V')} at {measure.SUPPLY_RANGE[1]:g} V")
    return document.table(["Port", "Direction", "Function"], [
        ["vdd", "supply", span(measure.SUPPLY_RANGE, "V")],
        ["vss", "ground", "substrate and pnp collectors"],
        *[[f"iout{number}", "output", sink] for number in range(1, len(OUTPUTS) + 1)],
    ])


def conditions_table(config):
    corners = [[corner.name, corner.process, corner.passives, f"{corner.vdd:g}", f"{corner.temp:g}"]
               for corner in config.corners.values()]
    return "\n\n".join([
        document.table(["Condition", "Range"], [
            ["Supply", span(measure.SUPPLY_RANGE, "V")],
            ["Temperature", span(measure.TEMP_RANGE, "C")],
            ["Load on each sink", "a radio stage's bias input, a diode-connected pfet_01v8_lvt (W/L 20/1) to the "
                                  "supply with about 2 pF of gate capacitance"],
            ["Supply source", "10 ohm, ramped from 0 V in 10 us for start-up"],
        ]),
        "We sign off at the corners below. Some rows also run at other supplies or temperatures of a corner, and "
        "the mismatch rows run their samples at the slow corner, as the Where column of the results shows.",
        document.table(["Corner", "Process", "Res, cap", "Supply (V)", "Temperature (C)"], corners),
    ])


def results_table(config, table, sources):
    about = {row.about or row.name: row for row in config.rows}
    lines = []
    for label, limit, worst, unit, where, _, _, status in table:
        row = about.get(label)
        if row is None:
            raise DatasheetError(f"the run's table has the row {label!r}, which {config.path} lacks")
        source = sources.get(row.bench)
        shown = f"{worst} {unit}".strip() if worst else ""
        lines.append([label, limit, shown, where, source[0] if source and worst else "", status])
    return document.table(["Row", "Limit", "Worst", "Where", "Source", "Status (signoff)"], lines)


def open_items(report):
    lines = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") != "pass":
                text = f"- {check} {item.get('name')} ({item.get('status')}): {item.get('text')}"
                lines.append(text + (f"; open: {item['pending']}" if item.get("pending") else ""))
    return lines or ["No item of the run failed."]


def model_sections(path, report, values, config):
    """The model's report beside the run's own figures at the model's corner."""
    corner = report["corner"]
    comparison, parts = [], []
    for entry in report["mismatch"]:
        temp, sigmas = float(entry["temp_c"]), [float(value) for value in entry["sigma_over_mean_pct"]]
        found = worst_sigma_pct(values, config, corner, temp)
        comparison.append([f"Sigma over mean at {corner}, {temp:g} C, worst output", f"{max(sigmas):.2f}%",
                           f"{found:.2f}%" if found is not None else "not in the run"])
        ranked = sorted(entry["contributions_pct"].items(), key=lambda pair: -float(pair[1]))
        parts.append(f"- {temp:g} C: " + ", ".join(f"{name} {float(value):.2f}%" for name, value in ranked) + ".")
    line = first(figure_values(values, config, "line.line_pct_per_v", corner))
    comparison.append([f"Line sensitivity at {corner}", f"{float(report['model']['line_model_pct_per_v']):.3g} %/V",
                       f"{line:.3g} %/V" if line is not None else "not in the run"])

    yields = [[f"{float(entry['temp_c']):g}", f"{int(entry['samples']):,}", f"{float(entry['inside_fraction']):.2%}",
               f"{int(entry['draws_passing'])} of {int(entry['draws_of_40'])}"] for entry in report["yield"]]
    noise = report["noise"]
    spots = [[hertz(float(frequency)), f"{float(value):.3g} A/rtHz"]
             for frequency, value in sorted(noise["spot_a_per_rthz"].items(), key=lambda pair: float(pair[0]))]
    low, high = (float(value) for value in noise["band_hz"])
    spots.append([f"{hertz(low)} to {hertz(high)}", f"{float(noise['rms_a']):.3g} A rms"])
    return [
        "### Model against transistors",
        "",
        f"The model runs at {corner} ({report['run']}, read from {path}). Its figures are reported, not bound. "
        "The transistor figures are the sign-off run's own, from its values.csv.",
        "",
        document.table(["Figure", "Model", "Transistors"], comparison),
        "",
        "The model's sigma over mean is made of these parts:",
        "",
        *parts,
        "",
        f"The specification counts samples: at least {mc.REQUIRED_INSIDE} of {mc.SAMPLES} must keep all four "
        f"outputs within +/-{mc.TOLERANCE:.0%} of the sample mean. The yield below is computed on the model, not on "
        "the transistors. The count in the sign-off run's own samples is in the mismatch plot.",
        "",
        document.table(["Temperature (C)", "Model samples", f"Inside +/-{mc.TOLERANCE:.0%}",
                        f"Draws of {mc.SAMPLES} with {mc.REQUIRED_INSIDE} or more inside"], yields),
        "",
        "Output current noise is an estimate from .noise on the whole reference, made by the model run. ngspice "
        "has no periodic noise analysis.",
        "",
        document.table(["Band or frequency", "Output current noise (estimate)"], spots),
        "",
    ]


def cut_section(sheet):
    cut, (_, parts) = sheet["cut"], sheet["cut_source"]
    low, high = measure.TEMP_RANGE
    return [
        "### Correction cut",
        "",
        "The correction cut run holds the whole reference twice at tt, 1.8 V: once as built, and once as a copy of "
        "the top level in which the correction's nb pin goes into its own nfet_01v8 diode (W/L 16/4) to vss, so "
        "the correction still runs but no longer reaches the distribution. Both copies have the drift bench's "
        "supply and loads, and every temperature's operating point is found by the supply ramp of the drift "
        f"bench (optran). The run is `ngspice -b {CUT_DECK}` in {sheet['cut_folder']}, on the corner header and "
        f"the cells ({parts}) of {sheet['drift']}. At {low:g} C its DC points lie within {cut.match.value:.4f}% "
        "of a settled transient.",
        "",
        document.table(["Reference", f"Box drift, {low:g} to {high:g} C", "Worst output"], [
            ["With the correction", f"{cut.corrected.value:.1f} ppm/C", f"iout{cut.corrected.output}"],
            ["Correction cut", f"{cut.cut.value:.1f} ppm/C", f"iout{cut.cut.output}"],
        ]),
        "",
        "Note that the cut copy does not show the dome that the linear correction alone left, because R2/R1 was "
        "re-centred for the correction's positive slope. Its drift therefore holds that slope as well as the "
        "curvature.",
        "",
    ]


def render(sheet):
    sources = sheet["sources"]
    notes = [f"- {label}: {note} ({', '.join(benches)})." for (label, note), benches in sheet["labels"].items()]
    pictures = sheet["pictures"]
    parts = [
        "# vieref datasheet",
        "",
        "Generated by `make datasheet` from vieref/datasheet.py. Do not edit by hand.",
        "",
        "## Design",
        "",
        DESIGN.format(supply=span(measure.SUPPLY_RANGE, "V"), temps=span(measure.TEMP_RANGE, "C"), core=sheet["core"]),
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
        conditions_table(sheet["config"]),
        "",
        "## Results",
        "",
        "The figures come from three runs:",
        "",
        f"- sign-off: {sheet['run']}.",
        f"- model: the report of `make model`, {sheet['model_path']}.",
        f"- correction cut: {CUT_DECK} on the cells of {sheet['drift']}, in {sheet['cut_folder']}.",
        "",
        "The table is signoff's own (spec/table.md of the sign-off run), with each row's worst figure over the "
        "corners, supplies, temperatures and samples where it holds, and its status as signoff wrote it. The "
        "Source column is added from the netlists of the bench's runs (cells.spice). signoff calls a figure "
        "\"on the schematic\" when any cell of its bench is simulated from its schematic, also where the core is "
        "its layout extraction.",
        "",
        results_table(sheet["config"], sheet["table"], sources),
        "",
        "Sources:",
        "",
        *notes,
        "",
        "### Items that did not pass",
        "",
        *open_items(sheet["report"]),
        "",
        "signoff noted on the specification table:",
        "",
        *[f"- {note}" for note in sheet["report"]["checks"]["spec"].get("notes", [])],
        "",
        *sheet["model"],
        *cut_section(sheet),
        "## Plots",
        "",
        "The temperature plot is drawn from the correction cut run, with the box drifts above. Every other plot "
        f"is drawn from the sign-off run's own files at {', '.join(sheet['corners'])}, and the figures in its "
        "titles are taken from the run's values.csv.",
        "",
    ]
    labels = {bench: label.removeprefix("model against ") for bench, (label, _) in sources.items()}
    labels["curv_cut"] = sheet["cut_source"][0]
    for name, (title, text) in PLOT_TEXT.items():
        parts += [f"### {title}", "", text.format(**labels), "", f"![{title}]({sheet['pictures'][name]})", ""]
    return "\n".join(parts)


# GENERATION

def collect(config_path, run_folder, model_path, root=".", drift=None, cut_folder=CUT_FOLDER):
    """Read every input and draw nothing, so that a missing one stops the datasheet before it is written.

    The correction cut run comes last, because it takes minutes.
    """
    config = limits.load(config_path, root)
    run_folder, spec = Path(run_folder), Path(run_folder) / "spec"
    report = read_report(run_folder / "report.json")
    if report.get("name") != Path(config_path).stem:
        raise DatasheetError(f"{run_folder / 'report.json'} is a run of {report.get('name')}, not of {config_path}")
    check_inputs(report, run_folder / "report.json", root)
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    corners = list(config.corners)

    def at(figure, corner):
        return first(figure_values(values, config, figure, corner))

    sources, labels = {}, {}
    for bench in dict.fromkeys([*(row.bench for row in config.rows if row.bench), "transient", "line", "loop", "psrr"]):
        if (found := bench_source(spec, bench)) is not None:
            sources[bench] = found
            labels.setdefault(found, []).append(bench)
    missing = [bench for bench in ("transient", "line", "loop", "psrr", MODEL_BENCH) if bench not in sources]
    if missing:
        raise DatasheetError(f"{spec}: no run of the bench {', '.join(missing)}")

    models = {corner: read_model(spec / MODEL_BENCH / corner / "model.json") for corner in corners}
    curves = {"model": [(corner, models[corner], at("model.error_pct", corner)) for corner in corners],
              "line": [], "startup": [], "loop": [], "rejection": []}
    for corner in corners:
        plot = read_raw(spec / "line" / corner / "line.raw")
        curves["line"].append((corner, np.real(plot.scale), _outputs(plot), models[corner],
                               at("line.line_pct_per_v", corner)))
        plot = read_raw(spec / "transient" / corner / "transient.raw")
        curves["startup"].append((corner, np.real(plot.scale), _outputs(plot), at("transient.startup_us", corner),
                                  at("transient.settle_us", corner), at("transient.iout_peak_ua", corner),
                                  at("transient.peak_ratio", corner)))
        curves["loop"].append((corner, *read_loop(spec / "loop" / corner), at("loop.phase_margin_deg", corner)))
        curves["rejection"].append((corner, *read_rejection(spec / "psrr" / corner), at("psrr.psrr_100k_db", corner),
                                    at("psrr.psrr_min_db", corner)))

    curves["mismatch"] = [(temp, np.array([currents for _, currents in found]),
                           worst_sigma_pct(values, config, mismatch.CORNER, temp))
                          for temp, found in mismatch.collect(spec / "transient").items()]

    model_report = read_json(model_path, "model report")
    try:
        model = model_sections(model_path, model_report, values, config)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{model_path}: garbled model report ({error!r})") from None

    # A row that the configuration lacks fails here rather than after the long run.
    results_table(config, table, sources)
    drift = Path(drift) if drift is not None else run_folder / DRIFT_FOLDER
    curves["temperature"], cut_source = simulate_cut(drift, cut_folder, root)

    sheet = {"config": config, "report": report, "table": table, "sources": sources, "labels": labels,
             "model": model, "model_path": model_path, "corners": corners,
             "run": run_text(report, run_folder, config_path, root),
             "cut": curves["temperature"], "cut_source": cut_source, "drift": drift, "cut_folder": cut_folder}
    return sheet, curves


PLOTS = {"temperature": plot_temperature, "model": plot_model, "line": plot_line, "startup": plot_startup,
         "mismatch": plot_mismatch, "loop": plot_loop, "rejection": plot_rejection}
ERRORS = (DatasheetError, limits.ConfigError, RawError, NoFigure, SampleError, document.DocumentError)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieref.datasheet")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN, help="folder of one signoff run of the configuration")
    parser.add_argument("--model-report", default=MODEL_REPORT)
    parser.add_argument("--drift", help=f"drift folder at tt whose cells the correction cut run takes, by default "
                                        f"the run's own {DRIFT_FOLDER}")
    parser.add_argument("--cut-folder", default=CUT_FOLDER, help="where the correction cut run is made")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--core", default=CORE_PICTURE, help="the drawn core's picture, which `make png` writes")
    options = parser.parse_args(arguments)

    document_path = Path(options.document)
    if not Path(options.core).is_file():
        print(f"datasheet: no {options.core}; run `make png`", file=sys.stderr)
        return 1
    folder = document_path.parent
    try:
        sheet, curves = collect(options.config, options.run, options.model_report, drift=options.drift,
                                cut_folder=options.cut_folder)
        sheet["pictures"] = PICTURES
        sheet["core"] = os.path.relpath(options.core, folder)
        text = render(sheet)
    except ERRORS as error:
        print(f"datasheet: {error}; nothing was written", file=sys.stderr)
        return 1

    for name, draw in PLOTS.items():
        draw(curves[name], folder / PICTURES[name])
    document_path.write_text(text)
    print(f"datasheet: written to {document_path} and {len(PICTURES)} plots beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
