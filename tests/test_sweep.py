import datetime
import shutil

import pytest

from helpers import CASES, ROOT
from vieref import document, limits, sweep
from vieref.limits import ConfigError
from vieref.sweep import Mark, Outcome, Point, SweepError

COLD = "ss_cold temp=-40.0 vdd=1.62"
KNOWN = {"transient": ("iout_min_ua",), "drift": ("drift_ppm",), "compliance": ("deviation_pct",),
         "ota_block": ("gain_min_db",)}


@pytest.fixture(scope="module")
def config():
    return limits.load("known_sweeps.toml", root=CASES)


def cold(config):
    return Point("ss_cold_-40C_1.62V", config.corners["ss_cold"])


def outcome(config, name, figures, marks=(), vdd=None, temp=None):
    found = Outcome(Point(name, config.corners[name].at(vdd=vdd, temp=temp)), dict(figures))
    found.marks = {mark.row: mark for mark in marks}
    return found


def mark(row, state, text="", limit="at least 70"):
    return Mark(row, state, text, limit)


# POINTS AND COMMANDS

def test_corner_points(config, monkeypatch):
    monkeypatch.setattr(sweep, "PROCESS_CORNERS", ("ss_cold", "tt"))
    points = sweep.corner_points(config)
    assert len(points) == 12
    assert points[0].label == "ss_cold_-40C_1.62V"
    assert (points[0].corner.process, points[0].corner.res, points[0].corner.vdd, points[0].corner.temp) == \
        ("ss", "high", 1.62, -40)
    assert {(point.corner.vdd, point.corner.temp) for point in points[6:]} == \
        {(vdd, temp) for vdd in (1.62, 1.98) for temp in (-40, 27, 125)}


def test_corner_points_need_their_corners(config):
    with pytest.raises(ConfigError, match="ff_hot"):
        sweep.corner_points(config)


def test_crossing_points_are_the_configuration_own(config):
    assert [point.label for point in sweep.crossing_points(config)] == ["sf_cold", "ss_hot"]


def test_command(config):
    assert sweep.command("c.toml", ["drift", "loop"], cold(config), "build/x") == [
        "signoff", "sim", "c.toml", "drift", "loop", "--corner", "ss_cold", "--at", "temp=-40", "--at", "vdd=1.62",
        "--samples", "0", "-j", "1", "--out", "build/x"]


def test_select_skips_what_is_optional(config, monkeypatch):
    monkeypatch.setitem(sweep.FIGURES, "transient", ("iout_min_ua", "settle_us"))
    assert sweep.select(config, ("transient", "step", "drift")) == {"transient": ("iout_min_ua",),
                                                                   "drift": ("drift_ppm",)}


def test_select_needs_every_other_bench(config):
    with pytest.raises(ConfigError, match="line"):
        sweep.select(config, ("line",))


def test_select_needs_a_row_for_every_other_figure(config, monkeypatch):
    monkeypatch.setitem(sweep.FIGURES, "drift", ("drift_ppm", "slope"))
    with pytest.raises(ConfigError, match="drift.slope"):
        sweep.select(config, ("drift",))


# VALUES

def test_parse_where():
    assert sweep.parse_where(COLD) == ("ss_cold", {"temp": -40.0, "vdd": 1.62})
    assert sweep.parse_where("tt") == ("tt", {})


@pytest.mark.parametrize("text", ["", "ss_cold temp=-40.0 sample 3", "ss_cold cload=1p", "ss_cold vdd=high",
                                  "ss_cold vdd=1.62 vdd=1.98"])
def test_parse_where_garbled(text):
    with pytest.raises(SweepError):
        sweep.parse_where(text)


def test_known_values(config):
    assert sweep.read_values(CASES / "values_known.csv", config, cold(config)) == {
        "transient.iout_min_ua": 8.7812, "drift.drift_ppm": 64.3, "compliance.deviation_pct": 0.098,
        "ota_block.gain_min_db": 72.9}


@pytest.mark.parametrize("line, message", [
    ("output_min,ss_cold temp=-40.0 vdd=1.62,8.9,uA,schematic", "two values"),
    ("output_min,ss_cold temp=125.0 vdd=1.62,8.7812,uA,schematic", "not at temp"),
    ("output_min,tt temp=-40.0 vdd=1.62,8.7812,uA,schematic", "not at ss_cold"),
    ("output_min,ss_cold temp=-40.0 vdd=1.62,8.7x,uA,schematic", "not a number"),
    ("output_min,ss_cold temp=-40.0 vdd=1.62,nan,uA,schematic", "is nan"),
    ("output_min,ss_cold temp=-40.0 vdd=1.62", "not a number"),
    ("slope,ss_cold temp=-40.0 vdd=1.62,3,uA,schematic", "no \\[\\[spec\\]\\] row"),
], ids=["conflict", "other temperature", "other corner", "garbled", "nan", "short line", "unknown row"])
def test_garbled_values(config, tmp_path, line, message):
    path = tmp_path / "values.csv"
    shutil.copy(CASES / "values_known.csv", path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(SweepError, match=message):
        sweep.read_values(path, config, cold(config))


def test_values_without_columns(config, tmp_path):
    (tmp_path / "values.csv").write_text("name,value\noutput_min,8.7\n")
    with pytest.raises(SweepError, match="columns"):
        sweep.read_values(tmp_path / "values.csv", config, cold(config))


def test_netlist_line():
    log = "loop tt: phase_margin_deg=102.44\nNot a sign-off. Schematic of vieref_core, vieref_ota; runs in b/spec\n"
    assert sweep.netlist_line(log) == "Schematic of vieref_core, vieref_ota"
    with pytest.raises(SweepError):
        sweep.netlist_line("loop tt: phase_margin_deg=102.44\n")


# ROW LINES

@pytest.mark.parametrize("line, state, limit", [
    (f"row output_min, met on the schematic: 8.77278 uA (at least 5) at {COLD}", "met", "at least 5"),
    (f"row output_typical_min, missed: 8.77278 uA (at least 9.7, at most 10.3) at {COLD}", "missed",
     "at least 9.7, at most 10.3"),
    (f"row compliance, met: 0.0312 (at most 1) at {COLD}", "met", "at most 1"),
    (f"row unity_record, measured on the schematic: 0.6554 MHz (no limit) at {COLD}", "measured", "no limit"),
    ("row ota_gain, not measured: 1 of 1 runs gave no value: at ss_cold, gain_min_db has no value", "not measured", ""),
], ids=["met", "both bounds", "no unit", "no limit", "not measured"])
def test_row_line(config, line, state, limit):
    found = sweep.parse_row_line(line, config, cold(config))
    assert (found.row, found.state, found.limit) == (line.split()[1].rstrip(","), state, limit)
    assert found.text == line.split(": ", 1)[1]


@pytest.mark.parametrize("line", [
    f"row output_min, passed: 8.77 uA (at least 5) at {COLD}",
    f"row output_min, met on the layout: 8.77 uA (at least 5) at {COLD}",
    f"row output_min met: 8.77 uA (at least 5) at {COLD}",
    f"row output_min, met: 8.7x uA (at least 5) at {COLD}",
    f"row output_min, met: nan uA (at least 5) at {COLD}",
    f"row output_min, met: 8.77 uA at {COLD}",
    f"row output_min, met: 8.77 uA (at least five) at {COLD}",
    f"row output_min, met: 8.77 uA (at least 5) at {COLD}; 2 values from 8.77 to 8.8",
    "row output_min, met: 8.77 uA (at least 5) at ss_cold temp=125.0 vdd=1.62",
    "row output_min, met: 8.77 uA (at least 5) at tt",
    "row output_min, met: ",
], ids=["other state", "other netlist", "no comma", "garbled value", "nan", "no limit", "limit in words",
        "two values", "other temperature", "other corner", "empty"])
def test_garbled_row_line(config, line):
    with pytest.raises(SweepError):
        sweep.parse_row_line(line, config, cold(config))


def test_row_printed_twice(config):
    line = f"row output_min, met: 8.77 uA (at least 5) at {COLD}\n"
    with pytest.raises(SweepError, match="twice"):
        sweep.read_marks(line * 2, config, cold(config))


# ONE POINT

@pytest.fixture
def point_run(tmp_path):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values_known.csv", tmp_path / "out" / "spec" / "values.csv")
    shutil.copy(CASES / "point_known.log", tmp_path / "point.log")
    return tmp_path / "out", tmp_path / "point.log"


def test_read_point(config, point_run):
    out, log = point_run
    result = sweep.read_point(config, KNOWN, cold(config), out, log, 1)
    assert result.failures == []
    assert result.figures == {"transient.iout_min_ua": 8.7812, "drift.drift_ppm": 64.3,
                              "compliance.deviation_pct": 0.098, "ota_block.gain_min_db": 72.9}
    assert {name: found.state for name, found in result.marks.items()} == {
        "output_min": "met", "drift": "met", "compliance": "met", "ota_gain": "met"}
    assert result.left_out == {"output_typical_min", "drift_typical"}
    assert result.netlists == "Schematic of vieref_ota, vieref_startup, vieref_dist"


def test_typical_row_missed_elsewhere_leaves_the_mark_alone(config, point_run):
    out, log = point_run
    result = sweep.read_point(config, KNOWN, cold(config), out, log, 1)
    assert sweep.cell(*sweep.marks_of(config, result, "transient.iout_min_ua")) == "8.781 met"


def damage_log(log, old, new):
    log.write_text(log.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda out, log: log.write_text(log.read_text().replace("Not a sign-off.", "Stopped.")), "no closing line"),
    (lambda out, log: damage_log(log, "row drift, met", "row drift, passed"), "unread row line"),
    (lambda out, log: damage_log(log, "row drift, met on the schematic: 64.3 ppm/C (at most 200) at ss_cold "
                                 "temp=-40.0 vdd=1.62\n", ""), "row drift printed no line"),
    (lambda out, log: (out / "spec" / "values.csv").unlink(), "cannot read"),
    (lambda out, log: (out / "spec" / "values.csv").write_text(
        "\n".join(line for line in (CASES / "values_known.csv").read_text().splitlines()
                  if not line.startswith("drift")) + "\n"), "drift.drift_ppm gave no value"),
], ids=["no closing line", "unread row line", "row without a line", "no values", "figure without a value"])
def test_read_point_fails(config, point_run, damage, message):
    out, log = point_run
    damage(out, log)
    result = sweep.read_point(config, KNOWN, cold(config), out, log, 1)
    assert any(message in failure and str(log) in failure for failure in result.failures), result.failures
    assert sweep.cell(*sweep.marks_of(config, result, "drift.drift_ppm")) != "64.3 met"


def test_read_point_fails_on_its_exit_code(config, point_run):
    out, log = point_run
    result = sweep.read_point(config, KNOWN, cold(config), out, log, 2)
    assert result.figures == {} and result.failures == [f"signoff sim exited 2; see {log}"]


# MARKS

def test_cell_marks():
    assert sweep.cell(None, []) == "no figure"
    assert sweep.cell(0.59592, []) == "0.5959"
    assert sweep.cell(0.6554, [(mark("unity_record", "measured", limit="no limit"), True)]) == "0.6554"
    assert sweep.cell(10.013, [(mark("a", "met"), False), (mark("b", "met"), False)]) == "10.01 met"
    assert sweep.cell(9.1, [(mark("a", "met"), False), (mark("b", "missed"), False)]) == "**9.1 missed**"
    assert sweep.cell(9.1, [(mark("a", "not measured", limit=""), False)]) == "**9.1 missed**"
    assert sweep.cell(90.0, [(mark("a", "met"), False), (mark("b", "missed"), True)]) == "90 missed (stretch)"


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_takes_the_worst_mark_in_both_orders(reverse):
    marks = [(mark("a", "met"), False), (mark("b", "missed"), True), (mark("c", "missed"), False)]
    assert sweep.cell(9.1, marks[::-1] if reverse else marks) == "**9.1 missed**"
    assert sweep.cell(9.1, marks[1::-1] if reverse else marks[:2]) == "9.1 missed (stretch)"


def test_misses_quote_signoff(config):
    text = "60.52 dB (at least 70) at ss_hot temp=125.0 vdd=1.62"
    outcomes = [outcome(config, "ss_hot", {"ota_block.gain_min_db": 60.52}, [mark("ota_gain", "missed", text)]),
                outcome(config, "sf_cold", {"ota_block.gain_min_db": 75.0}, [mark("ota_gain", "met")])]
    assert sweep.misses(config, outcomes, {"ota_block": ("gain_min_db",)}) == [
        f"ss (high), 1.62 V, 125 C: row ota_gain missed: {text} (project row)"]


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_in_both_orders(config, reverse):
    outcomes = [outcome(config, "ss_cold", {"drift.drift_ppm": 64.3}),
                outcome(config, "tt", {"drift.drift_ppm": 62.2}),
                outcome(config, "sf_cold", {}),
                outcome(config, "ss_hot", {"drift.drift_ppm": 71.0})]
    if reverse:
        outcomes.reverse()
    least, low, greatest, high = sweep.extremes(outcomes, "drift.drift_ppm")
    assert (least, low.label, greatest, high.label) == (62.2, "tt", 71.0, "ss_hot")
    assert sweep.extremes(outcomes, "loop.unity_mhz") is None


def test_shared_names_are_headed_by_bench():
    benches = {"transient": ("iout_min_ua", "startup_us"), "held": ("startup_us",)}
    assert [header for _, _, header in sweep.columns(benches)] == \
        ["iout_min_ua", "transient.startup_us", "held.startup_us"]


# SECTIONS

RUN = document.Run("make crossings", "abc1234", True, datetime.datetime(2000, 1, 2, 3, 4), 300.0, 3)


def test_crossings_section(config):
    missed = "60.52 dB (at least 70) at ss_hot temp=125.0 vdd=1.62"
    outcomes = [outcome(config, "sf_cold", {"ota_block.gain_min_db": 77.25}, [mark("ota_gain", "met")]),
                outcome(config, "ss_hot", {"ota_block.gain_min_db": 60.52}, [mark("ota_gain", "missed", missed)])]
    outcomes[0].netlists = outcomes[1].netlists = "Schematic of vieref_ota"
    outcomes[0].failures.append("drift.drift_ppm gave no value; see build/sf_cold.log")
    outcomes[1].left_out.add("drift_typical")
    benches = {"drift": ("drift_ppm",), "ota_block": ("gain_min_db",)}
    text = sweep.crossings_section(config, outcomes, benches, RUN)
    assert text.startswith("## Crossings\n")
    assert ("Run: `make crossings` on commit abc1234, started 2000-01-02 03:04 UTC, took 5.0 min on 3 cores. "
            "signoff reported for every point: \"Schematic of vieref_ota\".") in text
    assert "| sf_cold | sf | typical | 1.62 | -40 | no figure | 77.25 met |" in text
    assert "| ss_hot | ss | high | 1.62 | 125 | no figure | **60.52 missed** |" in text
    assert "| ota_block.gain_min_db | ota_gain | at least 70 dB | project row |" in text
    assert "points of those corners: drift_typical (tt)." in text
    assert f"- ss (high), 1.62 V, 125 C: row ota_gain missed: {missed} (project row)" in text
    assert "- sf_cold: drift.drift_ppm gave no value; see build/sf_cold.log" in text


def test_run_text_says_when_the_tree_was_changed():
    changed = document.Run("make corners", "abc1234", False, datetime.datetime(2000, 1, 2), 90.0, 3)
    assert changed.text().startswith("`make corners` on commit abc1234 with uncommitted changes, started")


def test_listing():
    assert sweep.listing((-40, 27, 125), "C") == "-40, 27 and 125 C"
    assert sweep.listing((1.62,), "V") == "1.62 V"
    assert sweep.listing(["transient", "drift"], "") == "transient and drift"


def test_processes_text(config, monkeypatch):
    monkeypatch.setattr(sweep, "PROCESS_CORNERS", ("ss_cold", "tt"))
    assert sweep.processes_text(config) == "ss (res and cap high) and tt"


# DOCUMENT

def test_replace_section_keeps_the_other():
    text = document.skeleton("Runs", "Generated.", ["corners", "crossings"], "Not run yet.")
    first = document.replace_section(text, "crossings", "## Crossings\n\nfigures")
    second = document.replace_section(first, "corners", "## Corners\n\nmore")
    assert "## Crossings\n\nfigures\n" in second
    assert "## Corners\n\nmore\n" in second
    assert second.count("Not run yet.") == 0
    assert document.replace_section(second, "corners", "## Corners\n\nmore") == second


@pytest.mark.parametrize("text", ["# Runs\n\nno markers\n",
                                  "<!-- section corners: start -->\nhalf\n",
                                  "<!-- section corners: start -->\na\n<!-- section corners: end -->\n"
                                  "<!-- section corners: start -->\nb\n<!-- section corners: end -->\n"],
                         ids=["none", "unclosed", "twice"])
def test_replace_section_fails_on_bad_markers(text):
    with pytest.raises(document.DocumentError):
        document.replace_section(text, "corners", "body")


def test_update_creates_the_document(tmp_path):
    path = tmp_path / "doc" / "runs.md"
    document.update(path, "crossings", "## Crossings", "Runs", "Generated.", ["corners", "crossings"], "Not run.")
    text = path.read_text()
    assert text.startswith("# Runs\n\nGenerated.\n")
    assert text.count("Not run.") == 1 and "## Crossings" in text


def test_table_rejects_a_short_row():
    with pytest.raises(document.DocumentError):
        document.table(["a", "b"], [["1"]])


# PROJECT CONFIGURATION

def test_project_sweeps_can_run():
    project = limits.load(sweep.CONFIG, root=ROOT)
    for names, _, _ in sweep.TARGETS.values():
        sweep.select(project, names)
    assert len(sweep.corner_points(project)) == 18
    crossings = {(point.corner.process, point.corner.passives, point.corner.vdd, point.corner.temp)
                 for point in sweep.crossing_points(project)}
    assert crossings == {("ss", "high", 1.62, 125), ("ff", "low", 1.62, 125), ("tt", "typical", 1.8, -40),
                         ("ff", "high", 1.98, -40), ("ff", "high", 1.98, 125), ("ss", "low", 1.62, -40),
                         ("sf", "typical", 1.62, -40), ("sf", "typical", 1.62, 125),
                         ("fs", "typical", 1.62, -40), ("fs", "typical", 1.62, 125)}


def test_missing_signoff_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    document_path = tmp_path / "corners.md"
    assert sweep.main(["crossings", "--document", str(document_path), "--out", str(tmp_path / "run")]) == 2
    assert not document_path.exists() and not (tmp_path / "run").exists()
