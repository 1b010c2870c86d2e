import csv
import hashlib
import json
import os
import struct

import numpy as np
import pytest

from helpers import CASES, ROOT, write_raw
from vieref import datasheet, limits, measure
from vieref.datasheet import DatasheetError
from vieref.measure import NoFigure
from vieref.raw import RawError

CONFIG = "tests/cases/datasheet.toml"
MODEL_CASE = CASES / "datasheet_model.json"
MODEL_REPORT_CASE = CASES / "datasheet_model_report.json"
CORNERS = ("tt", "ss_cold")
INPUT = "benches/line.sp"
OUTPUTS = ("isink1", "isink2", "isink3", "isink4")
FREQUENCY = np.logspace(3, 7, 41)

# supply rejection case: output n changes by SHARES[n] of its 10 uA per volt, rising above CORNERS_HZ[n]
SHARES, CORNERS_HZ = (0.01, 0.02, 0.005, 0.01), (1e6, 1e5, 1e4, 1e7)


@pytest.fixture(scope="module")
def config():
    return limits.load(CONFIG, ROOT)


def ripple(frequency, order=range(4)):
    return np.array([10e-6 * SHARES[n] * (1 + 1j * frequency / CORNERS_HZ[n]) for n in order])


# SUPPLY REJECTION

def test_rejection_known():
    rejection = datasheet.rejection_db(ripple(np.array([1e3, 1e7])), [10e-6] * 4)
    # output 2 rejects least at 1 kHz, and output 3, which rises from 10 kHz, at 10 MHz
    assert rejection[0] == pytest.approx(-20 * np.log10(0.02 * abs(1 + 0.01j)), abs=1e-6)
    assert rejection[0] == pytest.approx(33.98, abs=0.01)
    assert rejection[1] == pytest.approx(-20 * np.log10(0.005 * abs(1 + 1000j)), abs=1e-6)
    assert rejection[1] == pytest.approx(-13.98, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_rejection_takes_the_worst_output_in_any_order(order):
    shares = [SHARES[n] for n in order]
    rejection = datasheet.rejection_db(ripple(FREQUENCY, order), [10e-6] * 4)
    expected = -20 * np.log10(np.max([share * np.abs(1 + 1j * FREQUENCY / CORNERS_HZ[n])
                                      for share, n in zip(shares, order)], axis=0))
    assert rejection == pytest.approx(expected, abs=1e-9)


def test_rejection_at_100k_is_the_bench_figure():
    rejection = datasheet.rejection_db(ripple(FREQUENCY), [10e-6] * 4)
    figure = measure.psrr_db(FREQUENCY, ripple(FREQUENCY), [10e-6] * 4)
    assert rejection[np.argmin(np.abs(FREQUENCY - 1e5))] == pytest.approx(figure.value, abs=1e-9)


@pytest.mark.parametrize("dc, wave", [([10e-6] * 3, ripple(FREQUENCY)), ([0.0] * 4, ripple(FREQUENCY)),
                                      ([10e-6] * 4, 0 * ripple(FREQUENCY)),
                                      ([10e-6] * 4, ripple(FREQUENCY) * np.nan)],
                         ids=["three outputs", "no current", "no ripple", "nan"])
def test_rejection_of_broken_data_fails(dc, wave):
    with pytest.raises(NoFigure):
        datasheet.rejection_db(wave, dc)


def write_psrr(folder, currents=(10e-6,) * 4):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "psrr.raw", [("frequency", FREQUENCY + 0j), *zip(OUTPUTS, ripple(FREQUENCY))],
              plotname="AC Analysis")
    write_raw(folder / "psrr_op.raw", [("i(vs1)", [currents[0]]), *zip(OUTPUTS, ([value] for value in currents))],
              plotname="Operating Point")


def test_read_rejection(tmp_path):
    write_psrr(tmp_path)
    frequency, rejection = datasheet.read_rejection(tmp_path)
    assert frequency == pytest.approx(FREQUENCY)
    assert rejection[0] == pytest.approx(33.98, abs=0.01)


@pytest.mark.parametrize("damage", ["no operating point", "truncated", "real AC run"])
def test_read_rejection_of_broken_files_fails(tmp_path, damage):
    write_psrr(tmp_path)
    if damage == "no operating point":
        (tmp_path / "psrr_op.raw").unlink()
    elif damage == "truncated":
        data = (tmp_path / "psrr.raw").read_bytes()
        (tmp_path / "psrr.raw").write_bytes(data[:-100])
    else:
        write_raw(tmp_path / "psrr.raw", [("frequency", FREQUENCY), *zip(OUTPUTS, np.abs(ripple(FREQUENCY)))])
    with pytest.raises(RawError):
        datasheet.read_rejection(tmp_path)


# SIGNOFF TABLES

TABLE = datasheet.TABLE_HEADER + "\n" + "|---" * 8 + "|\n"


def table_line(*cells):
    return "| " + " | ".join(cells) + " |\n"


def test_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + table_line(r"Start-up \| to 90%", "at most 20", "10.31", "us", "ss_cold", "5.4", "10.31",
                                       "met on the schematic"))
    assert datasheet.read_table(path) == [["Start-up | to 90%", "at most 20", "10.31", "us", "ss_cold", "5.4",
                                           "10.31", "met on the schematic"]]


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", TABLE + "| a | b | c |\n"],
                         ids=["empty", "other header", "short line"])
def test_table_garbled(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_table(tmp_path / "table.md")


def test_values(config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "line_sensitivity,tt,0.25,%/V,schematic\n"
                    "line_sensitivity,ss_cold,0.3,%/V,schematic\n"
                    "startup,ss_cold temp=-40 vdd=1.62 sample 3,12.5,us,schematic\n"
                    "mismatch_iout2,\"ss_cold temp=-40 vdd=1.62, sigma/mean of 40 samples\",0.022,,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.figure_values(values, config, "line.line_pct_per_v", "ss_cold") == [0.3]
    assert datasheet.figure_values(values, config, "transient.startup_us", "ss_cold") == []
    assert datasheet.figure_values(values, config, "transient.iout2_ua", "ss_cold", "sigma/mean", temp=-40) == [0.022]
    assert datasheet.figure_values(values, config, "transient.iout2_ua", "ss_cold", "sigma/mean", temp=125) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sigma_in_both_orders(config, tmp_path, reverse):
    lines = [f"mismatch_iout{number},\"ss_cold temp=-40 vdd=1.62, sigma/mean of 40 samples\",{value},,schematic"
             for number, value in ((1, 0.0195), (2, 0.0220), (3, 0.0201))]
    lines.append("mismatch_iout4,\"ss_cold temp=125 vdd=1.62, sigma/mean of 40 samples\",0.0301,,schematic")
    (tmp_path / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *(lines[::-1] if reverse else lines)]))
    values = datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.worst_sigma_pct(values, config, "ss_cold", -40) == pytest.approx(2.20)
    assert datasheet.worst_sigma_pct(values, config, "ss_cold", 125) == pytest.approx(3.01)
    assert datasheet.worst_sigma_pct(values, config, "ss_cold", 27) is None


@pytest.mark.parametrize("line", ["line_sensitivity,tt,0.2x,%/V,schematic", "line_sensitivity,tt,nan,%/V,schematic",
                                  "line_sensitivity,tt temp=cold,0.2,%/V,schematic", "line_sensitivity"],
                         ids=["garbled value", "nan", "garbled place", "short line"])
def test_values_garbled(tmp_path, line):
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\n{line}\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


# SOURCES

def cells_text(bench, core_extracted=True):
    core = "* vieref_core, extracted by Magic" if core_extracted else "* vieref_core"
    return "\n".join([f"* The cells of bench {bench}", core, ".subckt vieref_core vdd vss pg va vb", "r1 va vb 1k",
                      ".ends", "* vieref_ota", ".subckt vieref_ota vdd vss inp inn out nb", ".ends", ""])


def test_sources(tmp_path):
    for corner, extracted in (("tt", True), ("ss_cold", True)):
        (tmp_path / "line" / corner).mkdir(parents=True)
        (tmp_path / "line" / corner / "cells.spice").write_text(cells_text("line", extracted))
    assert datasheet.bench_source(tmp_path, "line") == \
        ("extracted core", "vieref_core from the layout extraction; vieref_ota from the schematic")
    assert datasheet.bench_source(tmp_path, "loop") is None
    (tmp_path / "line" / "tt" / "cells.spice").write_text(cells_text("line", False))
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.bench_source(tmp_path, "line")
    (tmp_path / "line" / "tt" / "cells.spice").write_text("* a deck\n")
    with pytest.raises(DatasheetError, match="not a cell netlist"):
        datasheet.bench_source(tmp_path, "line")


# CORRECTION CUT

TEMPS = np.arange(-40.0, 126.0, 5.0)
DOME = 1e-6  # /C^2 about 27 C for the corrected case
SLOPES = (-480e-6, -501e-6, -495e-6, -490e-6)  # /C for the cut case, output 2 the worst
# The dome's box is its rise from 25 C (the lowest point) to 125 C over I(27 C), which lies 2/5 of the way
# from 25 to 30 C.
DOME_PPM = DOME * (98**2 - 2**2) / (1 + DOME * (2**2 + 0.4 * (3**2 - 2**2))) / 165 * 1e6


def corrected_currents(temps=TEMPS):
    return np.array([10e-6 * (1 + DOME * share * (temps - 27) ** 2) for share in (1.0, 0.9, 0.95, 0.8)])


def cut_currents(temps=TEMPS):
    return np.array([9.4e-6 * (1 + slope * (temps - 27)) for slope in SLOPES])


def test_ppm_curve_known():
    assert DOME_PPM == pytest.approx(58.18, abs=0.01)
    worst, temps, ppm = datasheet.ppm_curve(TEMPS, cut_currents())
    assert worst == (pytest.approx(501.0), 2)
    assert temps == pytest.approx(TEMPS)
    assert ppm == pytest.approx(SLOPES[1] * (TEMPS - 27) * 1e6)
    worst, _, ppm = datasheet.ppm_curve(TEMPS, corrected_currents())
    assert worst == (pytest.approx(DOME_PPM, rel=1e-9), 1)
    assert ppm[0] == pytest.approx((67**2 - 6) * DOME / (1 + 6 * DOME) * 1e6)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_ppm_curve_in_any_order(order, reverse):
    temps = TEMPS[::-1] if reverse else TEMPS
    worst, sorted_temps, ppm = datasheet.ppm_curve(temps, cut_currents(temps)[list(order)])
    assert worst == (pytest.approx(501.0), list(order).index(1) + 1)
    assert sorted_temps == pytest.approx(TEMPS)
    assert ppm == pytest.approx(SLOPES[1] * (TEMPS - 27) * 1e6)


def write_cut(folder, temps=TEMPS, corrected=None, cut=None, settled=True):
    corrected = corrected_currents(temps) if corrected is None else corrected
    cut = cut_currents(temps) if cut is None else cut
    names = [*OUTPUTS, *datasheet.CUT_OUTPUTS]
    currents = np.concatenate([corrected, cut])
    write_raw(folder / "curv_cut.raw", [("temp-sweep", temps), *zip(names, currents)],
              plotname="DC transfer characteristic")
    if settled:
        time = np.linspace(0, 80e-6, 81)
        coldest = currents[:, int(np.argmin(temps))]
        write_raw(folder / "curv_cut_settle.raw", [("time", time), *((name, value + 0 * time)
                                                                      for name, value in zip(names, coldest))])


@pytest.mark.parametrize("reverse", [False, True], ids=["corrected first", "cut first"])
def test_read_cut(tmp_path, reverse):
    corrected, cut = corrected_currents(), cut_currents()
    write_cut(tmp_path, corrected=cut if reverse else corrected, cut=corrected if reverse else cut)
    found = datasheet.read_cut(tmp_path)
    assert (found.cut if reverse else found.corrected).value == pytest.approx(DOME_PPM, rel=1e-9)
    assert (found.corrected if reverse else found.cut) == (pytest.approx(501.0), 2)
    assert found.match.value == pytest.approx(0, abs=1e-9)
    assert found.temps_c == pytest.approx(TEMPS)


@pytest.mark.parametrize("damage, error", [
    (lambda folder: (folder / "curv_cut.raw").unlink(), RawError),
    (lambda folder: (folder / "curv_cut_settle.raw").unlink(), RawError),
    (lambda folder: (folder / "curv_cut.raw").write_bytes((folder / "curv_cut.raw").read_bytes()[:-50]), RawError),
    (lambda folder: write_cut(folder, TEMPS[:-4], settled=False), NoFigure),
    (lambda folder: write_cut(folder, cut=cut_currents() * np.nan, settled=False), NoFigure),
    (lambda folder: write_raw(folder / "curv_cut.raw", [("temp-sweep", TEMPS), *zip(OUTPUTS, corrected_currents())]),
     RawError),
    (lambda folder: write_cut(folder, cut=cut_currents() * 0.1), NoFigure),
], ids=["no sweep", "no settled transient", "truncated", "short of 125 C", "nan", "no cut outputs", "no current"])
def test_read_cut_of_broken_files_fails(tmp_path, damage, error):
    write_cut(tmp_path)
    damage(tmp_path)
    with pytest.raises(error):
        datasheet.read_cut(tmp_path)


def test_read_cut_from_another_state_fails(tmp_path):
    write_cut(tmp_path)
    currents = corrected_currents()
    currents[:, 0] *= 1.01
    write_cut(tmp_path, corrected=currents, settled=False)
    with pytest.raises(NoFigure, match="settled"):
        datasheet.read_cut(tmp_path)


def test_cut_copy_of_the_committed_top_level():
    datasheet.check_cut_copy((ROOT / datasheet.TOP_LEVEL).read_text(), (ROOT / datasheet.CUT_DECK).read_text())


@pytest.mark.parametrize("old, new", [
    ("xdist vdd vss pg nb nbo", "xdist vdd vss pg ncut nbo"),
    ("xcurv vdd vss pg va ncut", "xcurv vdd vss pg va nb"),
    ("sky130_fd_pr__nfet_01v8 L=4 W=16", "sky130_fd_pr__nfet_01v8 L=4 W=8"),
    ("xwires vss", "* xwires vss"),
], ids=["distribution on the diode", "correction on nb", "diode size", "no wire loads"])
def test_cut_copy_that_differs_fails(old, new):
    deck = (ROOT / datasheet.CUT_DECK).read_text()
    assert old in deck
    with pytest.raises(DatasheetError, match="vieref_cut"):
        datasheet.check_cut_copy((ROOT / datasheet.TOP_LEVEL).read_text(), deck.replace(old, new, 1))


CUT_DECK_TEXT = "- correction cut: benches/datasheet/curv_cut.sp"
DRIFT_HEADER = "* run at tt, 1.8 V, 27 C\n.lib models.spice tt\n.temp 27\n.param vdd=1.8\n"


def write_drift(run, header=DRIFT_HEADER):
    folder = run / "spec" / "drift" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(header + ".include cells.spice\nxdut vip 0 iout1 iout2 iout3 iout4 vieref\n.end\n")
    (folder / "cells.spice").write_text(cells_text("drift"))
    (run / "spice").mkdir(exist_ok=True)
    (run / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/elsewhere' )\n")
    return folder


def test_prepare_cut(tmp_path):
    drift = write_drift(tmp_path / "run")
    cells = datasheet.prepare_cut(drift, tmp_path / "cut", ROOT)
    assert cells == {"vieref_core": True, "vieref_ota": False}
    assert (tmp_path / "cut" / "header.spice").read_text() == DRIFT_HEADER
    assert (tmp_path / "cut" / "cells.spice").read_text() == cells_text("drift")
    assert (tmp_path / "cut" / ".spiceinit").read_text() == \
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"


@pytest.mark.parametrize("damage", [
    lambda drift: (drift / "run.sp").write_text(DRIFT_HEADER.replace("tt, 1.8 V", "ss, 1.62 V")
                                                + ".include cells.spice\n"),
    lambda drift: (drift / "run.sp").write_text(DRIFT_HEADER),
    lambda drift: (drift / "cells.spice").write_text("* a deck\n"),
    lambda drift: (drift.parents[2] / "spice" / ".spiceinit").unlink(),
], ids=["other corner", "no cells included", "garbled cells", "no settings"])
def test_prepare_cut_of_a_broken_drift_folder_fails(tmp_path, damage):
    drift = write_drift(tmp_path / "run")
    damage(drift)
    with pytest.raises(DatasheetError):
        datasheet.prepare_cut(drift, tmp_path / "cut", ROOT)


# WHOLE DATASHEET

def write_corner(spec, corner):
    time = np.linspace(0, 80e-6, 801)
    currents = [10e-6 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / tau)) for tau in (2e-6, 1e-6, 3e-6, 1.5e-6)]
    supply = np.linspace(1.62, 1.98, 37)
    frequency = np.logspace(0, 9, 91)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e6))
    total = 2 + 2 * gain
    runs = {
        "transient": {"transient.raw": [("time", time), *zip(OUTPUTS, currents)]},
        "line": {"line.raw": [("v(v-sweep)", supply), *((name, 10e-6 * (1 + 0.002 * (supply - 1.8)))
                                                         for name in OUTPUTS)]},
        "loop": {"loop_v.raw": [("frequency", frequency + 0j), ("v(pg)", -1 / total), ("i(vprobe)", -1 / total)],
                 "loop_i.raw": [("frequency", frequency + 0j), ("v(pg)", 1 / total + 0 * frequency),
                                ("i(vprobe)", -(1 + 2 * gain) / total)]},
    }
    for bench, files in runs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        for name, columns in files.items():
            write_raw(folder / name, columns)
        (folder / "cells.spice").write_text(cells_text(bench))
    write_psrr(spec / "psrr" / corner)
    (spec / "psrr" / corner / "cells.spice").write_text(cells_text("psrr"))
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(MODEL_CASE.read_text())
    (folder / "cells.spice").write_text(cells_text("model"))


def write_samples(spec):
    generator = np.random.default_rng(7)
    for temp in (-40, 125):
        for number in range(1, 41):
            folder = spec / "transient" / f"ss_cold_temp_{temp}_vdd_1.62_sample_{number}"
            folder.mkdir()
            lines = [f"iout{output}_ua = {value:.6g}" for output, value in
                     enumerate(8.78 * (1 + generator.normal(0, 0.02, 4)), start=1)]
            (folder / "post.log").write_text("\n".join(lines) + "\nstartup_us = 10.3\n")


def make_run(folder):
    """A signoff run folder of tests/cases/datasheet.toml, with its tables written as signoff writes them."""
    spec = folder / "spec"
    for corner in CORNERS:
        write_corner(spec, corner)
    write_samples(spec)
    write_drift(folder)
    values = [("startup", corner, 8.4, "us") for corner in CORNERS]
    values += [("line_sensitivity", "tt", 0.2, "%/V"), ("line_sensitivity", "ss_cold", 0.3, "%/V"),
               ("phase_margin", "ss_cold", 92.5, "deg"), ("supply_rejection", "ss_cold", 33.98, "dB"),
               ("model_agreement", "ss_cold", 0.5, "%"),
               ("mismatch_iout2", "ss_cold temp=-40 vdd=1.62, sigma/mean of 40 samples", 0.0215, "")]
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([[*entry, "schematic"] for entry in values])
    (spec / "table.md").write_text(
        TABLE + table_line(r"Start-up after a 10 us ramp \| to 90%", "at most 20", "8.4", "us", "tt", "8.4", "8.4",
                           "met on the schematic")
        + table_line("supply_rejection", "at least 40", "33.98", "dB", "ss_cold", "33.98", "33.98",
                     "missed on the schematic (stretch)")
        + table_line("compliance", "at most 1", "", "%", "", "", "", "not measured"))
    report = {
        "version": "1.6c", "name": "datasheet", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
        "figures": {"spec.startup": 8.4},
        "checks": {"spec": {"status": "open", "seconds": 1.0, "figures": {}, "notes": [],
                            "items": [{"name": "startup", "status": "pass", "text": "8.4 us (at most 20) at tt"},
                                      {"name": "compliance", "status": "fail",
                                       "text": "there is no [[bench]] named compliance yet",
                                       "pending": "the compliance bench comes later"}]}},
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


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def fake_ngspice(deck, folder):
    assert deck.resolve() == ROOT / datasheet.CUT_DECK
    assert {"header.spice", "cells.spice", ".spiceinit"} <= {path.name for path in folder.iterdir()}
    write_cut(folder)


def generate(run, tmp_path, monkeypatch, model_report=MODEL_REPORT_CASE, ngspice=fake_ngspice):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "run_ngspice", ngspice)
    return datasheet.main(["--config", CONFIG, "--run", str(run), "--model-report", str(model_report),
                           "--document", str(tmp_path / "doc" / "datasheet.md"),
                           "--cut-folder", str(tmp_path / "cut")])


def test_datasheet(run, tmp_path, monkeypatch):
    assert generate(run, tmp_path, monkeypatch) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[:3] == ["# vieref datasheet", "",
                                     "Generated by `make datasheet` from vieref/datasheet.py. Do not edit by hand."]
    assert "(signoff 1.6c), whose hashed inputs match commit " in text and "started 2027-01-15 08:00 UTC, took 15.0 min, verdict " \
                                                  "SIGNOFF OPEN" in text
    assert "a case written for the tests and not made by a model run" in text
    assert '"Chapter 2. Current Sources", section 6.3' in text
    assert '"Chapter 2. Current Sources", sections 6.4 and 6.5 |' in text
    assert "R2/R1 is 10.0" in text and "56 half units in each R2" not in text
    assert "| vieref_curv |" in text and "| vieref_dist | M3, cascode bias, four cascoded sinks, the OTA's bias " \
                                          "diode nbo | vdd vss pg nb nbo iout1 iout2 iout3 iout4 |" in text
    assert "| With the correction | 58.2 ppm/C | iout1 |" in text
    assert "| Correction cut | 501.0 ppm/C | iout2 |" in text
    assert f"the cells (vieref_core from the layout extraction; vieref_ota from the schematic) of {run}/spec/drift/tt" \
        in text
    assert r"| Start-up after a 10 us ramp \| to 90% | at most 20 | 8.4 us | tt | extracted core | " \
           "met on the schematic |" in text
    assert "| supply_rejection | at least 40 | 33.98 dB | ss_cold | extracted core | " \
           "missed on the schematic (stretch) |" in text
    assert "| compliance | at most 1 |  |  |  | not measured |" in text
    assert "- spec compliance (fail): there is no [[bench]] named compliance yet; open: the compliance bench " \
           "comes later" in text
    assert "| Sigma over mean at ss_cold, -40 C, worst output | 2.25% | 2.15% |" in text
    assert "| Line sensitivity at ss_cold | 0.25 %/V | 0.3 %/V |" in text
    assert "- extracted core: vieref_core from the layout extraction; vieref_ota from the schematic " \
           "(transient, line, loop, psrr)." in text
    for name in datasheet.PICTURES.values():
        assert f"]({name})" in text
        assert png_size(tmp_path / "doc" / name) == (640, 420)


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "report.json").unlink(), "report.json: cannot read the signoff report"),
    (lambda run: (run / "spec" / "table.md").unlink(), "table.md: cannot read"),
    (lambda run: (run / "spec" / "psrr" / "tt" / "psrr_op.raw").unlink(), "psrr_op.raw: cannot read"),
    (lambda run: (run / "spec" / "model" / "ss_cold" / "model.json").unlink(), "ss_cold/model.json: cannot read"),
    (lambda run: (run / "spec" / "transient" / "ss_cold_temp_-40_vdd_1.62_sample_3" / "post.log").unlink(),
     "sample_3/post.log: cannot read"),
    (lambda run: (run / "spec" / "table.md").write_text(TABLE + table_line("drift", "at most 200", "64", "ppm/C", "tt",
                                                                          "64", "64", "met")), "lacks"),
], ids=["report", "table", "psrr", "model", "sample", "unknown row"])
def test_missing_input_writes_nothing(tmp_path, monkeypatch, capsys, damage, message):
    run = make_run(tmp_path / "run")
    damage(run)
    assert generate(run, tmp_path, monkeypatch) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def ngspice_fails(deck, folder):
    raise DatasheetError(f"{deck}: ngspice ended with status 1")


def ngspice_writes_nothing(deck, folder):
    pass


def ngspice_stops_early(deck, folder):
    write_cut(folder, TEMPS[:20])


def ngspice_truncates(deck, folder):
    write_cut(folder)
    (folder / "curv_cut.raw").write_bytes((folder / "curv_cut.raw").read_bytes()[:-8])


@pytest.mark.parametrize("ngspice, message", [
    (ngspice_fails, "ngspice ended with status 1"), (ngspice_writes_nothing, "curv_cut.raw: cannot read"),
    (ngspice_stops_early, "temperature sweep spans -40 to 55"), (ngspice_truncates, "curv_cut.raw"),
], ids=["failed", "no data", "short sweep", "truncated"])
def test_failed_cut_run_writes_nothing(run, tmp_path, monkeypatch, capsys, ngspice, message):
    assert generate(run, tmp_path, monkeypatch, ngspice=ngspice) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_stale_cut_results_are_not_read(run, tmp_path, monkeypatch, capsys):
    (tmp_path / "cut").mkdir()
    write_cut(tmp_path / "cut")
    assert generate(run, tmp_path, monkeypatch, ngspice=ngspice_writes_nothing) == 1
    assert "curv_cut.raw: cannot read" in capsys.readouterr().err


def test_drift_folder_by_argument(run, tmp_path, monkeypatch):
    drift = write_drift(tmp_path / "sim")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "run_ngspice", fake_ngspice)
    assert datasheet.main(["--config", CONFIG, "--run", str(run), "--model-report", str(MODEL_REPORT_CASE),
                           "--document", str(tmp_path / "doc" / "datasheet.md"), "--cut-folder", str(tmp_path / "cut"),
                           "--drift", str(drift)]) == 0
    assert f"{CUT_DECK_TEXT} on the cells of {drift}, in {tmp_path / 'cut'}." in \
        (tmp_path / "doc" / "datasheet.md").read_text()


def test_garbled_model_report_writes_nothing(run, tmp_path, monkeypatch, capsys):
    report = json.loads(MODEL_REPORT_CASE.read_text())
    del report["noise"]["band_hz"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert generate(run, tmp_path, monkeypatch, tmp_path / "report.json") == 1
    assert "garbled model report" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_run_of_another_tree_fails(tmp_path, monkeypatch, capsys):
    run = make_run(tmp_path / "run")
    report = json.loads((run / "report.json").read_text())
    report["inputs"][INPUT] = "0" * 64
    (run / "report.json").write_text(json.dumps(report))
    assert generate(run, tmp_path, monkeypatch) == 1
    assert "benches/line.sp has changed" in capsys.readouterr().err
