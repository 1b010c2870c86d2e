import csv
import hashlib
import json
import os
import struct

import numpy as np
import pytest

from helpers import CASES, ROOT, write_raw
from vieref import datasheet, limits, measure
from vieref.datasheet import DatasheetError, Place, Value
from vieref.mc import SampleError
from vieref.measure import NoFigure
from vieref.raw import RawError

CONFIG = "tests/cases/datasheet.toml"
MODEL_CASE = CASES / "datasheet_model.json"
MODEL_REPORT_CASE = CASES / "datasheet_model_report.json"
CORNERS = ("tt", "ss_cold")
INPUT = "benches/line.sp"

# start-up case: output n rises as 1 - exp(-(t - DELAY) / TAUS[n]) to FINAL
DELAY, TAUS, FINAL = 2e-6, (2e-6, 1e-6, 3e-6, 1.5e-6), 10e-6
# line case: output n changes by SLOPES[n] of its value per volt
SLOPES = (0.002, 0.001, 0.003, 0.0015)
# loop case: T = GAIN / ((1 + jf / POLE) (1 + jf / SECOND))
GAIN, POLE, SECOND = 1000.0, 1e3, 3e6


@pytest.fixture(scope="module")
def config():
    return limits.load(CONFIG, ROOT)


# KNOWN WAVEFORMS

def startup_currents(time, taus=TAUS):
    rise = np.clip(time - DELAY, 0, None)
    return np.array([FINAL * (1 - np.exp(-rise / tau)) for tau in taus])


def expected_startup(taus=TAUS):
    return DELAY + max(taus) * np.log(10)


def loop_gain(frequency):
    s = 1j * np.asarray(frequency)
    return GAIN / ((1 + s / POLE) * (1 + s / SECOND))


def loop_runs(frequency):
    """The two probe runs of a unilateral break, y11 = y22 = 1 S and y21 = 0, as loop.py's docstring derives."""
    y11, y22, y21 = 1.0, 1.0, 0.0
    y12 = 2 * loop_gain(frequency)
    total = y11 + y12 + y21 + y22
    return (-(y11 + y21) / total, (y12 * (y11 + y21) - y11 * (y12 + y22)) / total,
            1 / total + 0 * frequency, -(y11 + y12) / total)


def expected_loop():
    """Unity-gain frequency and phase margin of loop_gain, solved by bisection on |T| = 1."""
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    unity = np.sqrt(low * high)
    return unity, 180 - np.degrees(np.arctan(unity / POLE) + np.arctan(unity / SECOND))


def sample_currents(temp, seed):
    generator = np.random.default_rng(seed)
    base = 8.78 if temp < 0 else 8.77
    return base * (1 + generator.normal(0, 0.02, (40, 4)))


# RUN FOLDER

def cells_text(bench, core_extracted=True):
    core = "* vieref_core, extracted by Magic" if core_extracted else "* vieref_core"
    return "\n".join([f"* The cells of bench {bench}", core, ".subckt vieref_core vdd vss pg va vb", "r1 va vb 1k",
                      ".ends", "* vieref_ota", ".subckt vieref_ota vdd vss inp inn out nb", ".ends", ""])


RUN_DECK = """\
* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include cells.spice
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vip 10
.param vdd={vdd}
"""


def write_corner(spec, corner, vdd):
    time = np.linspace(0, 80e-6, 4001)
    currents = startup_currents(time)
    folder = spec / "transient" / corner
    folder.mkdir(parents=True)
    write_raw(folder / "transient.raw", [("time", time), *zip(("isink1", "isink2", "isink3", "isink4"), currents),
                                         ("isupply", 3.4 * currents[0])])
    (folder / "run.sp").write_text(RUN_DECK.format(vdd=vdd))
    (folder / "cells.spice").write_text(cells_text("transient"))

    supply = np.round(np.arange(1.62, 1.98001, 0.01), 4)
    folder = spec / "line" / corner
    folder.mkdir(parents=True)
    write_raw(folder / "line.raw", [("v(v-sweep)", supply)] + [
        (f"isink{number}", 10e-6 * (1 + slope * (supply - 1.8))) for number, slope in enumerate(SLOPES, start=1)],
        plotname="DC transfer characteristic")
    (folder / "cells.spice").write_text(cells_text("line"))

    frequency = np.logspace(0, 9, 451)
    v1, i1, v2, i2 = loop_runs(frequency)
    folder = spec / "loop" / corner
    folder.mkdir(parents=True)
    write_raw(folder / "loop_v.raw", [("frequency", frequency + 0j), ("v(pg)", v1), ("i(vprobe)", i1)],
              plotname="AC Analysis")
    write_raw(folder / "loop_i.raw", [("frequency", frequency + 0j), ("v(pg)", v2), ("i(vprobe)", i2)],
              plotname="AC Analysis")
    (folder / "cells.spice").write_text(cells_text("loop"))

    model = json.loads(MODEL_CASE.read_text())
    model["corner"] = corner
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(model))
    (folder / "cells.spice").write_text(cells_text("model"))


def write_samples(spec):
    for temp in (-40, 125):
        for number, row in enumerate(sample_currents(temp, temp + 100), start=1):
            folder = spec / "transient" / f"ss_cold_temp_{temp}_vdd_1.62_sample_{number}"
            folder.mkdir()
            lines = [f"iout{output}_ua = {value:.6g}" for output, value in enumerate(row, start=1)]
            (folder / "post.log").write_text("\n".join(lines + ["startup_us = 10.3"]) + "\n")
            (folder / "cells.spice").write_text(cells_text("transient"))


def read_back_sigmas(spec, temp):
    currents = np.array([[float(line.split("=")[1]) for line in (folder / "post.log").read_text().splitlines()[:4]]
                         for folder in sorted(spec.glob(f"transient/ss_cold_temp_{temp}_vdd_1.62_sample_*"))])
    return currents.std(axis=0, ddof=1) / currents.mean(axis=0)


def make_run(folder):
    """A signoff run folder of tests/cases/datasheet.toml with known figures, and its report."""
    spec = folder / "spec"
    for corner, vdd in zip(CORNERS, (1.8, 1.62)):
        write_corner(spec, corner, vdd)
    write_samples(spec)

    time = np.linspace(0, 80e-6, 4001)
    startup = float(f"{measure.startup_time(time, startup_currents(time)) * 1e6:.6g}")
    line = float(f"{max(SLOPES) * 100:.6g}")
    margin = float(f"{datasheet.read_loop(spec / 'loop' / 'tt', 'tt').margin:.6g}")
    error = json.loads(MODEL_CASE.read_text())["error_pct"]
    values = []
    for corner in CORNERS:
        values += [("startup", corner, startup, "us"), ("startup_quick", corner, startup, "us"),
                   ("line_sensitivity", corner, line, "%/V"), ("phase_margin", corner, margin, "deg"),
                   ("model_agreement", corner, error, "%")]
    for temp in (-40, 125):
        for number, sigma in enumerate(read_back_sigmas(spec, temp), start=1):
            values.append((f"mismatch_iout{number}", f"ss_cold temp={temp} vdd=1.62, sigma/mean of 40 samples",
                           float(sigma), ""))
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([[*entry, "schematic"] for entry in values])

    worst = {}
    for name, _, value, _ in values:
        worst[name] = min(worst.get(name, value), value) if name == "phase_margin" else max(worst.get(name, value), value)
    items = [{"name": name, "status": "pass", "text": f"{worst[name]:g}"} for name in
             ("startup", "line_sensitivity", "phase_margin", "mismatch_iout1", "mismatch_iout2", "mismatch_iout3",
              "mismatch_iout4", "model_agreement")]
    items.append({"name": "compliance", "status": "fail", "text": "there is no [[bench]] named compliance yet",
                  "pending": "the compliance bench comes later"})
    report = {
        "version": "1.6c", "name": "datasheet", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
        "figures": {f"spec.{name}": value for name, value in worst.items()},
        "checks": {"spec": {"status": "open", "seconds": 1.0, "items": items, "figures": {},
                            "notes": [f"stretch row startup_quick, missed on the schematic: {startup:g} us"]}},
        "inputs": {INPUT: hashlib.sha256((ROOT / INPUT).read_bytes()).hexdigest()},
    }
    (folder / ".signoff").write_text("")
    (folder / "report.json").write_text(json.dumps(report))
    os.utime(folder / ".signoff", (1_800_000_000, 1_800_000_000))
    os.utime(folder / "report.json", (1_800_000_900, 1_800_000_900))
    return folder


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("run"))


def edit_report(run, tmp_path, change):
    data = json.loads((run / "report.json").read_text())
    change(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


# SIGNOFF REPORT

def test_report(run):
    report = datasheet.read_report(run / "report.json")
    assert report.name == "datasheet" and report.verdict == "OPEN"
    assert report.figures["phase_margin"] == pytest.approx(expected_loop()[1], rel=1e-5)
    assert report.items["compliance"].status == "fail"
    assert report.items["compliance"].pending == "the compliance bench comes later"
    assert list(report.inputs) == [INPUT]


def test_report_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("checks"),
    lambda data: data["checks"]["spec"].update(items=[{"name": "startup", "status": 1, "text": ""}]),
    lambda data: data["figures"].update({"spec.startup": "fast"}),
    lambda data: data["inputs"].update({INPUT: "abc"}),
    lambda data: data.update(verdict=None),
])
def test_report_garbled(run, tmp_path, change):
    with pytest.raises(DatasheetError):
        datasheet.read_report(edit_report(run, tmp_path, change))


def test_report_not_json(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "OPEN",')
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_report(path)


def test_inputs_match_the_tree(run):
    datasheet.check_inputs(datasheet.read_report(run / "report.json"), ROOT)


@pytest.mark.parametrize("inputs, message", [
    ({INPUT: "0" * 64}, "has changed"),
    ({"benches/no_such.sp": "0" * 64}, "is missing"),
    ({}, "names no inputs"),
])
def test_inputs_that_differ_fail(run, tmp_path, inputs, message):
    path = edit_report(run, tmp_path, lambda data: data.update(inputs=inputs))
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_inputs(datasheet.read_report(path), ROOT)


def test_run_time_and_text(run):
    report = datasheet.read_report(run / "report.json")
    found = datasheet.signoff_run(report, CONFIG, "abc1234", True, 1_700_000_000)
    assert found.seconds == 900
    assert found.text() == (f"`signoff run {CONFIG}` on commit abc1234, started 2027-01-15 08:00 UTC, took 15.0 min, "
                            "verdict SIGNOFF OPEN")
    assert "abc1234 with uncommitted changes, started" in \
        datasheet.signoff_run(report, CONFIG, "abc1234", False, 1_700_000_000).text()


def test_run_started_before_its_commit(run):
    found = datasheet.signoff_run(datasheet.read_report(run / "report.json"), CONFIG, "abc1234", True, 1_800_000_001)
    assert found.text().startswith(f"`signoff run {CONFIG}` on the tree before commit abc1234, whose hashed inputs "
                                   "it matches, started")


def test_commit_time():
    assert datasheet.commit_time(ROOT) > 1_500_000_000


def test_run_without_its_mark_fails(run, tmp_path):
    path = edit_report(run, tmp_path, lambda data: None)
    with pytest.raises(DatasheetError, match="time of the run"):
        datasheet.signoff_run(datasheet.read_report(path), CONFIG, "abc1234", True, 0)


def test_report_older_than_its_mark_fails(run, tmp_path):
    path = edit_report(run, tmp_path, lambda data: None)
    (tmp_path / ".signoff").write_text("")
    os.utime(path, (1_000, 1_000))
    with pytest.raises(DatasheetError, match="older"):
        datasheet.signoff_run(datasheet.read_report(path), CONFIG, "abc1234", True, 0)


# VALUES AND PLACES

@pytest.mark.parametrize("text, place, shown", [
    ("tt", Place("tt"), "tt"),
    ("ss_cold vdd=1.62", Place("ss_cold", (("vdd", 1.62),)), "ss_cold, 1.62 V"),
    ("ss_cold temp=-40 vdd=1.62 sample 37", Place("ss_cold", (("temp", -40.0), ("vdd", 1.62)), 37),
     "ss_cold, -40 C, 1.62 V, sample 37"),
    ("ss_cold temp=125 vdd=1.62, sigma/mean of 40 samples", Place("ss_cold", (("temp", 125.0), ("vdd", 1.62)), None,
                                                                  "sigma/mean"), "ss_cold, 125 C, 1.62 V"),
])
def test_places(text, place, shown):
    assert datasheet.parse_place(text) == place
    assert place.text() == shown


@pytest.mark.parametrize("text", ["", "ss_cold temp=cold", "ss_cold, 40 samples", "tt sample x"])
def test_garbled_place_fails(text):
    with pytest.raises(DatasheetError, match="unexpected place"):
        datasheet.parse_place(text)


def test_values(run):
    values = datasheet.read_values(run / "spec" / "values.csv")
    assert len(values) == 5 * 2 + 8
    assert values[0] == Value("startup", Place("tt"), pytest.approx(expected_startup() * 1e6, rel=1e-3), "us")


def test_values_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nstartup,tt,1.0\n",
    "row,where,value,unit,netlist\nstartup,tt,fast,us,schematic\n",
    "row,where,value,unit,netlist\nstartup,tt,nan,us,schematic\n",
    "row,where,value,unit,netlist\nstartup,tt temp=hot,1.0,us,schematic\n",
    "row,where,value,unit,netlist\nstartup,tt,1.0\n",
])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_figure_at(config, run):
    values = datasheet.read_values(run / "spec" / "values.csv")
    assert datasheet.figure_at(config, values, "line.line_pct_per_v", "ss_cold") == pytest.approx(0.3)
    sigma = datasheet.figure_at(config, values, "transient.iout2_ua", "ss_cold", (("temp", 125), ("vdd", 1.62)),
                                "sigma/mean")
    assert sigma == pytest.approx(read_back_sigmas(run / "spec", 125)[1])
    with pytest.raises(DatasheetError, match="no value of line.line_pct_per_v at ff_hot"):
        datasheet.figure_at(config, values, "line.line_pct_per_v", "ff_hot")


def test_figure_at_rows_that_disagree(config):
    values = [Value("startup", Place("tt"), 5.0, "us"), Value("startup_quick", Place("tt"), 6.0, "us")]
    with pytest.raises(DatasheetError, match="disagree"):
        datasheet.figure_at(config, values, "transient.startup_us", "tt")


# WORST AND STATUS

def values_of(row, numbers):
    return [Value(row, Place(f"corner{index}"), number, "") for index, number in enumerate(numbers)]


@pytest.mark.parametrize("minimum, maximum, numbers, expected", [
    (None, 20, [3.0, 12.0, 7.0], 12.0),
    (55, None, [92.8, 61.0, 97.9], 61.0),
    (9.7, 10.3, [10.0, 9.8, 10.25], 10.25),  # 0.05 from the top beats 0.1 from the bottom
])
def test_worst_in_both_orders(minimum, maximum, numbers, expected):
    row = limits.Row("row", "bench.figure", minimum, maximum)
    assert datasheet.worst(row, values_of("row", numbers)).value == expected
    assert datasheet.worst(row, values_of("row", numbers[::-1])).value == expected


def test_worst_tie_goes_to_the_first():
    row = limits.Row("row", "bench.figure", None, 20)
    assert datasheet.worst(row, values_of("row", [0.0, 0.0, 0.0])).place == Place("corner0")


def test_worst_of_no_values_and_of_no_limit():
    assert datasheet.worst(limits.Row("row", "bench.figure", None, 20), values_of("other", [1.0])) is None
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.worst(limits.Row("row", "bench.figure"), values_of("row", [1.0]))


def test_judge(config, run):
    report = datasheet.read_report(run / "report.json")
    results = {result.row.name: result for result in
               datasheet.judge(config, report, datasheet.read_values(run / "spec" / "values.csv"))}
    assert results["startup"].status == "met"
    assert results["startup_quick"].status == "missed"
    assert results["phase_margin"].worst.value == pytest.approx(expected_loop()[1], rel=1e-5)
    assert results["mismatch_iout3"].worst.place.text() == "ss_cold, -40 C, 1.62 V"
    assert results["compliance"].status == "unmet" and results["compliance"].worst is None
    assert "comes later" in results["compliance"].note
    lines = datasheet.misses_text(results.values())
    assert lines[0].startswith("- startup_quick (stretch row startup_quick) is missed: 8.9")
    assert lines[1] == ("- Sink compliance, 0.4 to 1.4 V at 1.62 V (row compliance) is unmet: no figure, against at "
                        "most 1 %. signoff: there is no [[bench]] named compliance yet. Pending: the compliance bench "
                        "comes later.")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["figures"].update({"spec.startup": 1.0}), "worst in values.csv"),
    (lambda data: data["checks"]["spec"].update(notes=[]), "stretch row startup_quick"),
    (lambda data: data["checks"]["spec"]["items"].pop(), "rows differ"),
    (lambda data: data["checks"]["spec"]["items"][0].update(status="maybe"), "status"),
    (lambda data: data["checks"]["spec"]["items"][-1].update(status="pass"), "passed"),
])
def test_judge_against_a_report_that_disagrees(config, run, tmp_path, change, message):
    report = datasheet.read_report(edit_report(run, tmp_path, change))
    with pytest.raises(DatasheetError, match=message):
        datasheet.judge(config, report, datasheet.read_values(run / "spec" / "values.csv"))


def test_judge_a_pass_that_misses_its_limit(config, run):
    report = datasheet.read_report(run / "report.json")
    values = [value if value.row != "phase_margin" else Value(value.row, value.place, 50.0, "deg")
              for value in datasheet.read_values(run / "spec" / "values.csv")]
    figures = dict(report.figures, phase_margin=50.0)
    with pytest.raises(DatasheetError, match="passed"):
        datasheet.judge(config, datasheet.Report(**{**report.__dict__, "figures": figures}), values)


@pytest.mark.parametrize("value, unit, statistic, text", [
    (0.0219597, "", "sigma/mean", "2.20%"),
    (10.00947, "uA", "", "10.01 uA"),
    (-2.34388, "dB", "", "-2.344 dB"),
])
def test_figure_text(value, unit, statistic, text):
    assert datasheet.figure_text(value, unit, statistic) == text


def test_limit_text_of_a_sigma_row():
    row = limits.Row("mismatch_iout1", "transient.iout1_ua", None, 0.032)
    assert datasheet.limit_text(row, "sigma/mean") == "at most 3.2%"
    assert datasheet.limit_text(row) == "at most 0.032"


# SOURCES

def test_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells_text("transient"))
    assert datasheet.read_cells(path) == {"vieref_core": True, "vieref_ota": False}


def test_cells_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_cells(tmp_path / "cells.spice")


@pytest.mark.parametrize("text", [
    "* vieref_core\n.subckt vieref_core vdd vss\n.ends\n",
    "* The cells of bench transient\n",
    "* The cells of bench transient\n* vieref_ota\n.subckt vieref_core vdd vss\n.ends\n",
])
def test_cells_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_cells(path)


def test_bench_cells_must_agree(tmp_path):
    for corner, extracted in (("tt", True), ("ss_cold", False)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "cells.spice").write_text(cells_text("transient", extracted))
    with pytest.raises(DatasheetError, match="other cells"):
        datasheet.bench_cells(tmp_path)
    with pytest.raises(DatasheetError, match="no run"):
        datasheet.bench_cells(tmp_path / "tt")


def test_source_labels():
    cells = {"vieref_core": True, "vieref_ota": False, "vieref_dist": False}
    assert datasheet.source_label(cells, "transient") == "extracted core"
    assert datasheet.source_label(cells, "model") == "model against extracted core"
    assert datasheet.source_label({"vieref_ota": False}, "ota_block") == "schematic"
    assert datasheet.source_note(cells) == ("vieref_core from its layout extraction, vieref_dist and vieref_ota from "
                                            "their schematics")
    assert datasheet.source_note({"vieref_ota": False}) == "vieref_ota from its schematic"


# MODEL

def test_model_case():
    model = datasheet.read_model(MODEL_CASE, "tt")
    assert model.temps[0] == -40 and model.temps[-1] == 125
    assert model.model_ua.shape == (8, 4) and model.transistor_ua.shape == (8, 4)
    assert model.error_pct == pytest.approx(np.max(np.abs(model.model_ua / model.transistor_ua - 1)) * 100, rel=1e-5)
    worst = measure.line_pct_per_v(model.supply, model.line_ua.T * 1e-6)
    assert model.line_pct_per_v == pytest.approx(worst.value, rel=1e-4) == 0.25


def test_model_of_another_corner_fails():
    with pytest.raises(DatasheetError, match="not ss_cold"):
        datasheet.read_model(MODEL_CASE, "ss_cold")


def test_model_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_model(tmp_path / "model.json", "tt")


def garbled_models():
    def drop_row(data):
        data["model_ua"].pop()

    def reverse(data):
        data["temps_c"].reverse()

    def short_supply(data):
        data["vdd_v"] = data["vdd_v"][:-1]
        data["line_model_ua"] = data["line_model_ua"][:-1]

    def three_outputs(data):
        data["transistor_ua"] = [row[:3] for row in data["transistor_ua"]]

    def text_value(data):
        data["model_ua"][0][0] = "10.0"

    def no_error(data):
        del data["error_pct"]

    def nan_value(data):
        data["transistor_ua"][2][1] = float("nan")

    return [drop_row, reverse, short_supply, three_outputs, text_value, no_error, nan_value]


@pytest.mark.parametrize("change", garbled_models())
def test_model_garbled(tmp_path, change):
    data = json.loads(MODEL_CASE.read_text())
    change(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError):
        datasheet.read_model(path, "tt")


def test_model_not_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(MODEL_CASE.read_text()[:200])
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_model(path, "tt")


def test_model_report_case():
    report = datasheet.read_model_report(MODEL_REPORT_CASE)
    assert report.corner == "ss_cold" and report.model.corner == "ss_cold"
    assert [entry.temp for entry in report.spreads] == [-40, 125]
    assert list(report.spreads[0].sigma_pct) == [2.0, 2.25, 1.9, 2.1]
    assert report.yields[1].passing == 249 and report.yields[1].samples == 10000
    assert list(report.noise.spot) == [1000.0, 100000.0]
    assert report.noise.band == (10.0, 1e7)


def test_model_report_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_model_report(tmp_path / "report.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["noise"].update(estimate=False), "estimate"),
    (lambda data: data["yield"][0].update(draws_passing=251), "draws_passing"),
    (lambda data: data["yield"][0].update(inside_fraction=1.2), "fraction"),
    (lambda data: data.update(corner="tt"), "not ss_cold"),
    (lambda data: data["mismatch"][0].update(sigma_over_mean_pct=[2.0, 2.0]), "one an output"),
    (lambda data: data["noise"].update(band_hz=[1e7, 10]), "band"),
    (lambda data: data["noise"]["spot_a_per_rthz"].update({"high": 1e-12}), "frequency"),
    (lambda data: data.pop("yield"), "lacks yield"),
    (lambda data: data.pop("run"), "lacks run"),
])
def test_model_report_garbled(tmp_path, change, message):
    data = json.loads(MODEL_REPORT_CASE.read_text())
    change(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model_report(path)


def test_comparison_picks_the_worst_output_in_both_orders():
    report = datasheet.read_model_report(MODEL_REPORT_CASE)
    spreads = [datasheet.Spread(temp, None, None, np.array(sigmas), 40) for temp, sigmas in
               ((-40.0, [1.9, 2.2, 2.0, 2.1]), (125.0, [1.5, 1.6, 1.55, 1.7]))]
    sources = {"transient": "extracted core", "line": "schematic"}
    table = datasheet.comparison_table(report, spreads, 0.258, sources)
    assert "| 2.25% (iout2) | 2.20% (iout2) | extracted core |" in table
    assert "| 1.75% (iout3) | 1.70% (iout4) | extracted core |" in table
    assert "| Line sensitivity at ss_cold | 0.25 %/V | 0.258 %/V | schematic |" in table
    turned = [datasheet.Spread(item.temp, None, None, item.sigma_pct[::-1], 40) for item in spreads]
    assert "| 2.25% (iout2) | 2.20% (iout3) |" in datasheet.comparison_table(report, turned, 0.258, sources)


def test_comparison_needs_the_run_temperatures():
    report = datasheet.read_model_report(MODEL_REPORT_CASE)
    spreads = [datasheet.Spread(-40.0, None, None, np.ones(4), 40)]
    with pytest.raises(DatasheetError, match="125 C"):
        datasheet.comparison_table(report, spreads, 0.258, {"transient": "", "line": ""})


def test_model_tables():
    report = datasheet.read_model_report(MODEL_REPORT_CASE)
    assert "| 125 | 10,000 | 99.99% | 249 of 250 |" in datasheet.yield_table(report)
    assert "| 1 kHz | 1e-12 A/rtHz |" in datasheet.noise_table(report)
    assert "| 100 kHz | 2e-13 A/rtHz |" in datasheet.noise_table(report)
    assert "| 10 Hz to 10 MHz | 1.5e-10 A rms |" in datasheet.noise_table(report)
    assert datasheet.contributions_text(report)[0] == \
        "- -40 C: ota_offset 1.20%, sinks 1.00%, pmos_pair 0.50%, m3 0.50%."


# RAMP

@pytest.mark.parametrize("word, value", [("10u", 10e-6), ("1.62", 1.62), ("2meg", 2e6), ("3m", 3e-3), ("5e-9", 5e-9),
                                         ("20ns", 20e-9), ("{vdd}", 1.62)])
def test_spice_numbers(word, value):
    assert datasheet.spice_number(word, {"vdd": "1.62"}) == pytest.approx(value)


@pytest.mark.parametrize("word", ["x", "{vcc}", "1..2"])
def test_spice_numbers_that_are_not(word):
    with pytest.raises(DatasheetError):
        datasheet.spice_number(word, {"vdd": "1.62"})


def test_ramp_takes_the_last_parameter(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(RUN_DECK.format(vdd=1.62))
    times, volts = datasheet.read_ramp(path)
    assert list(times) == [0, pytest.approx(10e-6)]
    assert list(volts) == [0, 1.62]


@pytest.mark.parametrize("text, message", [
    ("vsup vsrc 0 dc 1.8\n", "no single PWL"),
    ("vsup vsrc 0 pwl(0 0 10u)\n", "pairs"),
    ("vsup vsrc 0 pwl(0 0 10u {vcc})\n", "vcc"),
    ("vsup vsrc 0 pwl(10u 0 0 1.8)\n", "do not rise"),
])
def test_ramp_garbled(tmp_path, text, message):
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_ramp(path)


def test_ramp_missing(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_ramp(tmp_path / "run.sp")


# WAVEFORMS AND SWEEPS

def test_startup(run):
    startup = datasheet.read_startup(run / "spec" / "transient" / "tt", "tt")
    assert startup.seconds == pytest.approx(expected_startup(), rel=1e-4)
    assert startup.currents.shape == (4, 4001)
    assert list(startup.ramp[1]) == [0, 1.8]


def test_startup_slowest_output_in_both_orders(tmp_path):
    time = np.linspace(0, 80e-6, 4001)
    for taus in (TAUS, TAUS[::-1]):
        write_raw(tmp_path / "transient.raw", [("time", time), *zip(("isink1", "isink2", "isink3", "isink4"),
                                                                   startup_currents(time, taus))])
        (tmp_path / "run.sp").write_text(RUN_DECK.format(vdd=1.8))
        assert datasheet.read_startup(tmp_path, "tt").seconds == pytest.approx(expected_startup(), rel=1e-4)


def test_startup_missing_and_garbled(run, tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK.format(vdd=1.8))
    with pytest.raises(RawError, match="cannot read"):
        datasheet.read_startup(tmp_path, "tt")
    data = (run / "spec" / "transient" / "tt" / "transient.raw").read_bytes()
    (tmp_path / "transient.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(RawError, match="truncated"):
        datasheet.read_startup(tmp_path, "tt")


def test_line_worst_output_in_both_orders(run, tmp_path):
    line = datasheet.read_line(run / "spec" / "line" / "tt", "tt")
    assert line.worst.value == pytest.approx(0.3, rel=1e-6) and line.worst.output == 3
    supply = np.round(np.arange(1.98, 1.61999, -0.01), 4)
    write_raw(tmp_path / "line.raw", [("v(v-sweep)", supply)] + [
        (f"isink{number}", 10e-6 * (1 + slope * (supply - 1.8))) for number, slope in enumerate(SLOPES[::-1], start=1)])
    line = datasheet.read_line(tmp_path, "tt")
    assert line.worst.value == pytest.approx(0.3, rel=1e-6) and line.worst.output == 2


def test_line_missing_and_garbled(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        datasheet.read_line(tmp_path, "tt")
    (tmp_path / "line.raw").write_text("Title: x\nNo. Points: 3\nBinary:\n")
    with pytest.raises(RawError):
        datasheet.read_line(tmp_path, "tt")


def test_loop(run):
    found = datasheet.read_loop(run / "spec" / "loop" / "tt", "tt")
    unity, margin = expected_loop()
    assert found.unity == pytest.approx(unity, rel=1e-3)
    assert found.margin == pytest.approx(margin, abs=0.05)
    assert found.gain[0] == pytest.approx(loop_gain(1.0), rel=1e-9)


def test_loop_missing_and_garbled(run, tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        datasheet.read_loop(tmp_path, "tt")
    folder = run / "spec" / "loop" / "tt"
    (tmp_path / "loop_v.raw").write_bytes((folder / "loop_v.raw").read_bytes())
    frequency = np.logspace(0, 9, 301)
    write_raw(tmp_path / "loop_i.raw", [("frequency", frequency + 0j), ("v(pg)", frequency + 0j),
                                        ("i(vprobe)", frequency + 0j)])
    with pytest.raises(NoFigure, match="frequency grids"):
        datasheet.read_loop(tmp_path, "tt")
    write_raw(tmp_path / "loop_i.raw", [("frequency", frequency), ("v(pg)", frequency), ("i(vprobe)", frequency)])
    with pytest.raises(RawError, match="AC analysis"):
        datasheet.read_loop(tmp_path, "tt")


# MISMATCH

def test_spread_known():
    currents = np.full((40, 4), 10.0)
    currents[0] = [9.0, 11.0, 10.0, 10.0]
    currents[1, 3] = 9.1  # 9.0% below a mean of 9.99775 uA
    found = datasheet.spread(-40, currents)
    assert found.inside == 38
    assert found.deviations[1, 3] == pytest.approx((9.1 / currents.mean() - 1) * 100)
    assert found.sigma_pct[0] == pytest.approx(np.std(currents[:, 0], ddof=1) / currents[:, 0].mean() * 100)
    assert found.sigma_pct[2] == 0


@pytest.mark.parametrize("currents", [np.full((40, 3), 10.0), np.full(40, 10.0), np.full((1, 4), 10.0)])
def test_spread_of_a_wrong_shape_fails(currents):
    with pytest.raises(DatasheetError, match="expected"):
        datasheet.spread(-40, currents)


def test_spread_of_a_nan_fails():
    currents = np.full((40, 4), 10.0)
    currents[3, 2] = np.nan
    with pytest.raises(DatasheetError, match="not positive and finite"):
        datasheet.spread(-40, currents)


def test_spreads_of_the_run(run):
    spreads = datasheet.read_spreads(run / "spec" / "transient")
    assert [item.temp for item in spreads] == [-40, 125]
    assert spreads[0].sigma_pct / 100 == pytest.approx(read_back_sigmas(run / "spec", -40), rel=1e-9)
    assert spreads[1].currents.shape == (40, 4)


def test_spreads_missing_and_garbled(run, tmp_path):
    with pytest.raises(SampleError, match="no such folder"):
        datasheet.read_spreads(tmp_path / "transient")
    folder = tmp_path / "transient"
    for sample in (run / "spec" / "transient").glob("ss_cold_temp_*"):
        (folder / sample.name).mkdir(parents=True)
        (folder / sample.name / "post.log").write_text((sample / "post.log").read_text())
    (folder / "ss_cold_temp_125_vdd_1.62_sample_7" / "post.log").write_text("iout1_ua = 8.7\n")
    with pytest.raises(SampleError, match="iout2_ua"):
        datasheet.read_spreads(folder)


@pytest.mark.parametrize("sigmas, expected", [([2.0, 2.2, 1.9, 2.1], (2, 2.2)), ([2.1, 1.9, 2.2, 2.0], (3, 2.2)),
                                              ([2.0, 2.0, 1.0, 1.0], (1, 2.0))])
def test_worst_output(sigmas, expected):
    assert datasheet.worst_output(sigmas) == expected


# CHECKS AGAINST THE RUN

def read_all(run, config):
    spec = run / "spec"
    return ([datasheet.read_startup(spec / "transient" / corner, corner) for corner in CORNERS],
            [datasheet.read_line(spec / "line" / corner, corner) for corner in CORNERS],
            [datasheet.read_loop(spec / "loop" / corner, corner) for corner in CORNERS],
            [datasheet.read_model(spec / "model" / corner / "model.json", corner) for corner in CORNERS],
            datasheet.read_spreads(spec / "transient"))


def test_plotted_curves_give_the_judged_figures(config, run):
    values = datasheet.read_values(run / "spec" / "values.csv")
    datasheet.check_figures(config, values, *read_all(run, config))


@pytest.mark.parametrize("rows, factor, message", [
    (("line_sensitivity",), 1.01, "line.line_pct_per_v at tt"),
    (("startup", "startup_quick"), 0.99, "transient.startup_us at tt"),
    (("phase_margin",), 1.001, "loop.phase_margin_deg at tt"),
    (("model_agreement",), 1.1, "error_pct"),
    (("mismatch_iout2",), 1.001, "iout2 sigma over mean at -40 C"),
])
def test_curves_that_disagree_with_the_run_fail(config, run, rows, factor, message):
    values = [Value(value.row, value.place, value.value * factor, value.unit) if value.row in rows else value
              for value in datasheet.read_values(run / "spec" / "values.csv")]
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_figures(config, values, *read_all(run, config))


# WHOLE DATASHEET

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def generate(run, tmp_path, model_report=MODEL_REPORT_CASE, monkeypatch=None):
    monkeypatch.chdir(ROOT)
    return datasheet.main(["--config", CONFIG, "--run", str(run), "--model-report", str(model_report),
                           "--document", str(tmp_path / "doc" / "datasheet.md")])


def test_datasheet(run, tmp_path, monkeypatch, capsys):
    assert generate(run, tmp_path, monkeypatch=monkeypatch) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[:3] == ["# vieref datasheet", "",
                                     "Generated by `make datasheet` from vieref/datasheet.py. Do not edit by hand."]
    assert "started 2027-01-15 08:00 UTC, took 15.0 min, verdict SIGNOFF OPEN" in text
    assert "a case written for the tests and not made by a model run" in text
    assert "| Line sensitivity, 1.62 to 1.98 V (project row) | at most 1 %/V | 0.3 %/V | tt | extracted core | " \
           "sign-off | met |" in text
    assert "| Model I(T) against the transistors (project row) | at most 1.5 % | 0.5 % | tt | model against " \
           "extracted core | sign-off | met |" in text
    assert "- startup_quick (stretch row startup_quick) is missed: " in text
    assert "(row compliance) is unmet: no figure" in text
    assert "40 of 40 at -40 C and 40 of 40 at 125 C are inside" in text
    assert '"Chapter 2. Current Sources", section 6.3' in text
    assert "- extracted core: vieref_core from its layout extraction, vieref_ota from its schematic" in text
    for name in datasheet.PICTURES.values():
        path = tmp_path / "doc" / name
        assert f"]({name})" in text
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 100_000
    assert f"![Core layout]({os.path.relpath(ROOT / 'doc' / 'vieref_core.png', tmp_path / 'doc')})" in text
    assert "datasheet: written to" in capsys.readouterr().out


def remove(path):
    path.unlink()


@pytest.mark.parametrize("damage, message", [
    (lambda run: remove(run / "report.json"), "report.json: cannot read the signoff report"),
    (lambda run: remove(run / "spec" / "model" / "ss_cold" / "model.json"), "ss_cold/model.json: cannot read"),
    (lambda run: remove(run / "spec" / "loop" / "tt" / "loop_i.raw"), "loop_i.raw: cannot read"),
    (lambda run: remove(run / "spec" / "transient" / "ss_cold" / "run.sp"), "run.sp: cannot read"),
    (lambda run: remove(run / "spec" / "line" / "tt" / "cells.spice"), "line/tt/cells.spice: cannot read"),
    (lambda run: remove(run / "spec" / "transient" / "ss_cold_temp_-40_vdd_1.62_sample_3" / "post.log"),
     "sample_3/post.log: cannot read"),
])
def test_missing_input_writes_nothing(tmp_path, monkeypatch, capsys, damage, message):
    run = make_run(tmp_path / "run")
    damage(run)
    assert generate(run, tmp_path, monkeypatch=monkeypatch) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_model_report_writes_nothing(run, tmp_path, monkeypatch, capsys):
    assert generate(run, tmp_path, tmp_path / "report.json", monkeypatch) == 1
    assert "cannot read the model report" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_core_picture_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert datasheet.main(["--config", CONFIG, "--run", str(run), "--model-report", str(MODEL_REPORT_CASE),
                           "--document", str(tmp_path / "datasheet.md"), "--core", str(tmp_path / "core.png")]) == 1
    assert "make png" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
