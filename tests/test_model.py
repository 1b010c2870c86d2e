import os
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from helpers import CASES, write_raw
from vieref import model
from vieref.fit import ZERO_CELSIUS, PnpFit, Quadratic, UnitResistor, thermal_voltage
from vieref.model import Blocks, Group, ModelError, Run

UNIT = PnpFit(is0=6.1e-18, xti=5.5, eg=1.09, ideality=1.0, residual_v=0.0)
CELSIUS = np.arange(-40.0, 126.0, 5.0)


# NETLIST

def design_case(tmp_path, *edits):
    text = (CASES / "model_design.spice").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_design_counts_from_netlist(tmp_path):
    design = model.read_design(design_case(tmp_path))
    assert (design.q1_units, design.q2_units) == (1, 3)
    assert (design.r1_units, design.r2a_units, design.r2b_units) == (4, 3, 3)
    assert (design.m1.units, design.m2.units, design.m3.units) == (2, 2, 2)
    assert design.m1.area == pytest.approx(96.0)
    assert design.reference.units == 1
    assert [sink.units for sink in design.sinks] == [1, 2, 1, 1]
    assert (design.pair_p.units, design.pair_n.units, design.fold.units, design.mirror.units) == (1, 1, 2, 2)
    assert design.pair_p.area == pytest.approx(100.0)
    assert design.fold.area == pytest.approx(128.0)
    assert design.mirror.area == pytest.approx(128.0)
    assert design.mirror.device == "pfet_01v8"
    assert design.divisor_units == 6
    assert [design.curv[name].units for name in ("xmqa", "xmqb", "xmqc", "xmqd", "xmp", "xmpd")] == [3, 2, 1, 1, 2, 2]
    assert design.curv["xma1"].device == "nfet_01v8_lvt"


def test_strap_across_an_r1_unit_leaves_three(tmp_path):
    path = design_case(tmp_path, ("X17 r1a r1b", "X17 r1a r1c"), ("X18 r1c r1b", "X18 r1c r1c"))
    assert model.read_design(path).r1_units == 3


def test_pnp_moved_to_the_other_branch(tmp_path):
    design = model.read_design(design_case(tmp_path, ("X4 vss vss ve", "X4 vss vss va")))
    assert (design.q1_units, design.q2_units) == (2, 2)


@pytest.mark.parametrize("edits", [
    [("X14 b1 b2", "X14 b1 open")],
    [("X1 vss vss va", "X1 vss vss vss")],
    [("X19 r1c ve vss sky130_fd_pr__res_high_po_1p41 l=27.4", "X19 r1c ve vss sky130_fd_pr__res_high_po_1p41 l=20")],
    [("X0 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40", "X0 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68")],
    [("X31 vdd pg va vdd", "X31 vdd vdd va vdd")],
    [(".subckt vieref_dist", ".subckt vieref_other")],
    [("XMB4A x4 nb", "XMB4A x4 vss")],
    [(".subckt vieref_curv", ".subckt vieref_other")],
    [("XMO2 nb od", "XMO2 nbx od")],
    [("XRD[2] rd[1] rd[2]", "XRD[2] rd[1] open")],
    [("XMQA[2] n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1\n", "")],
    [("XMV2 x dv vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 mult=1 m=1\n", "")],
    [("XRD[3] rd[2] rd[3] vss sky130_fd_pr__res_high_po_1p41 L=27.4", "XRD[3] rd[2] rd[3] vss sky130_fd_pr__res_high_po_1p41 L=20")],
])
def test_broken_design_fails(tmp_path, edits):
    with pytest.raises(ModelError):
        model.read_design(design_case(tmp_path, *edits))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_design(tmp_path / "none.spice")


# EQUATION

def test_branch_current_matches_closed_form():
    kelvin = CELSIUS + ZERO_CELSIUS
    r1, r2 = 20.5e3, 292e3
    current = model.branch_current(CELSIUS, UNIT, UNIT.scaled(8), r1, r2, r2, offset=0.0)
    ptat = thermal_voltage(kelvin) * np.log(8) / r1
    np.testing.assert_allclose(current, ptat + UNIT.vbe(ptat, kelvin) / r2, rtol=1e-9)
    assert current[CELSIUS == 25.0][0] == pytest.approx(4.97e-6, rel=0.02)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_branch_current_offset_against_direct_solve(offset):
    celsius, r1, r2 = 27.0, 20.5e3, 292e3
    kelvin = celsius + ZERO_CELSIUS
    q2 = UNIT.scaled(8)

    def residual(current_q1):
        va = UNIT.vbe(current_q1, kelvin)
        current_q2 = current_q1 + va / r2 - (va + offset) / r2
        return q2.vbe(current_q2, kelvin) + current_q2 * r1 - va - offset

    current_q1 = brentq(residual, 0.5e-6, 20e-6, xtol=1e-18)
    expected = current_q1 + UNIT.vbe(current_q1, kelvin) / r2
    solved = model.branch_current(celsius, UNIT, q2, r1, r2, r2, offset=offset)
    assert solved == pytest.approx(expected, rel=1e-9)
    nominal = model.branch_current(celsius, UNIT, q2, r1, r2, r2, offset=0.0)
    # vb above va adds to R1's drop, so the current rises
    assert (solved > nominal) == (offset > 0)


def test_branch_current_needs_a_larger_q2():
    with pytest.raises(ModelError):
        model.branch_current(27.0, UNIT, UNIT, 20.5e3, 292e3, 292e3, offset=0.0)


def test_output_adds_the_correction_over_the_untrimmed_ratio():
    ratio = np.array([[2.0, 2.0], [2.02, 1.98]])
    currents = model.output_currents(ratio, np.array([4.7e-6, 4.5e-6]), np.array([0.2e-6, 0.8e-6]), 2.0)
    np.testing.assert_allclose(currents, [[9.6e-6, 9.8e-6], [9.696e-6, 9.702e-6]], rtol=1e-12)


def test_prediction_carries_the_correction():
    design_ = design()
    bare = model.predict_temperature(blocks(correction=0.0), design_)
    corrected = model.predict_temperature(blocks(correction=0.5e-6), design_)
    np.testing.assert_allclose(corrected - bare, 0.5e-6, rtol=1e-9)


def test_skew_of_m2_moves_the_current():
    base = model.branch_current(27.0, UNIT, UNIT.scaled(8), 20.5e3, 292e3, 292e3, offset=0.0)
    more = model.branch_current(27.0, UNIT, UNIT.scaled(8), 20.5e3, 292e3, 292e3, offset=0.0, skew=0.01)
    assert more < base


# RAW FILES AND BENCHES

def test_missing_raw_fails(tmp_path):
    with pytest.raises(ModelError):
        Run(tmp_path, tmp_path / "h", tmp_path / "n").raw("pnp.raw")


def test_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "pnp.raw", [("temp-sweep", CELSIUS), ("v(eunitlo)", 0.7 + 0 * CELSIUS)])
    data = (tmp_path / "pnp.raw").read_bytes()
    (tmp_path / "pnp.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(ModelError):
        Run(tmp_path, tmp_path / "h", tmp_path / "n").raw("pnp.raw")
    (tmp_path / "pnp.raw").write_bytes(b"Title: x\nNo. Garbage\n")
    with pytest.raises(ModelError):
        Run(tmp_path, tmp_path / "h", tmp_path / "n").raw("pnp.raw")


def correction_raw(folder, current, celsius=CELSIUS):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "curv.raw", [("temp-sweep", celsius), ("icurv", current)], "DC transfer characteristic")
    return Run(folder, folder / "h", folder / "n").raw("curv.raw")


def test_correction_read_from_its_bench(tmp_path):
    current = 0.45e-6 * ((CELSIUS + ZERO_CELSIUS) / 300.15) ** 2
    plot = correction_raw(tmp_path, current)
    np.testing.assert_array_equal(model.read_correction(plot, CELSIUS, np.full_like(CELSIUS, 4.7e-6)), current)


@pytest.mark.parametrize("current, celsius", [
    (np.where(CELSIUS == 60.0, -0.1e-6, 0.45e-6), CELSIUS),
    (np.where(CELSIUS == 60.0, 5e-6, 0.45e-6), CELSIUS),
    (np.full_like(CELSIUS, 0.45e-6), CELSIUS + 1),
])
def test_correction_out_of_range_fails(tmp_path, current, celsius):
    plot = correction_raw(tmp_path, current, celsius)
    with pytest.raises(ModelError):
        model.read_correction(plot, CELSIUS, np.full_like(CELSIUS, 4.7e-6))


def test_correction_bench_without_its_current_fails(tmp_path):
    tmp_path.mkdir(exist_ok=True)
    write_raw(tmp_path / "curv.raw", [("temp-sweep", CELSIUS), ("ibranch", 4.7e-6 + 0 * CELSIUS)])
    plot = Run(tmp_path, tmp_path / "h", tmp_path / "n").raw("curv.raw")
    with pytest.raises(ModelError):
        model.read_correction(plot, CELSIUS, np.full_like(CELSIUS, 4.7e-6))


def test_raw_without_the_vector_fails(tmp_path):
    write_raw(tmp_path / "bias_temp.raw", [("temp-sweep", CELSIUS), ("ibranch", 5e-6 + 0 * CELSIUS)])
    plot = Run(tmp_path, tmp_path / "h", tmp_path / "n").raw("bias_temp.raw")
    with pytest.raises(ModelError):
        model._vector(plot, "offset")


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    monkeypatch.setattr(model, "BENCHES", benches)
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return benches, Run(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_bench_that_runs(bench_folder):
    benches, run = bench_folder
    (benches / "divider.sp").write_text(
        "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = run.simulate("divider")
    assert "v(b) = 7.50000" in log
    assert (run.folder / ".spiceinit").read_text().startswith("set num_threads=1")


@pytest.mark.parametrize("body", [
    "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n",
    "no vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n",
])
def test_bench_that_fails(bench_folder, body):
    benches, run = bench_folder
    (benches / "broken.sp").write_text(body)
    with pytest.raises(ModelError):
        run.simulate("broken")


def test_missing_bench_fails(bench_folder):
    with pytest.raises(ModelError):
        bench_folder[1].simulate("absent")


# OPERATING POINT

def settled_run(folder, currents, time=np.linspace(0, 80e-6, 81)):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "reference_settle.raw", [("time", time)] +
              [(f"i(isink{k})", np.full(time.size, value)) for k, value in enumerate(currents, start=1)])


def test_operating_match_of_the_reference_bench(bench_folder):
    run = bench_folder[1]
    settled_run(run.folder, [10e-6, 9.9e-6, 10.1e-6, 10e-6])
    match = model.operating_match(run, "reference", np.array([10e-6, 9.9e-6, 10.1e-6 * 1.0004, 10e-6]), "-40 C")
    assert match.value == pytest.approx(0.04, rel=1e-6)
    assert match.output == 3


@pytest.mark.parametrize("currents, message", [
    ([10e-6, 9.62e-6, 10e-6, 10e-6], "reference bench: sink 2 reads 9.62 uA at -40 C and 9.88 uA"),
    ([10e-6, 9.88e-6, 10e-6, np.nan], "NaN"),
])
def test_operating_match_fails(bench_folder, currents, message):
    run = bench_folder[1]
    settled_run(run.folder, [10e-6, 9.88e-6, 10e-6, 10e-6])
    with pytest.raises(ModelError, match=message):
        model.operating_match(run, "reference", np.array(currents), "-40 C")


def test_operating_match_needs_the_settled_run(bench_folder):
    run = bench_folder[1]
    run.folder.mkdir(parents=True)
    with pytest.raises(ModelError, match="reference_settle.raw"):
        model.operating_match(run, "reference", np.full(4, 10e-6), "-40 C")


# MISMATCH AND YIELD

def blocks(gmid=10.0, correction=0.4e-6):
    resistor = UnitResistor(Quadratic(4975.0, 507e-6, 1.22e-6), Quadratic(278.0, 1e-4, 0.0))
    gmids = {name: np.full_like(CELSIUS, gmid) for name in ("m3", "ref", "sink")}
    gmids.update({f"gm_{name}": np.full_like(CELSIUS, gmid * 1e-6) for name in ("pair", "fold", "mirror")})
    curv = dict(core_va=0.65, subtract=0.33e-6, divisor=0.66e-6, square_n1=0.46, square_n2=0.46 * 2 + np.log(1.5) / 24,
                gmid_drive=8.0, gmid_subtract=15.0, gmid_divisor=12.0, gmid_mirror=11.0, load_over_pair=0.5)
    gmids.update({f"curv_{name}": np.full_like(CELSIUS, value) for name, value in curv.items()})
    return Blocks(celsius=CELSIUS, unit=UNIT, array_unit=UNIT, resistor=resistor,
                  ratio=np.full((4, len(CELSIUS)), 2.0), offset=np.zeros_like(CELSIUS), gmid=gmids,
                  supply=np.array([1.62, 1.8, 1.98]), supply_ratio=np.full((4, 3), 2.0),
                  supply_offset=np.zeros(3), correction=np.full_like(CELSIUS, correction),
                  supply_correction=np.full(3, correction))


CURV = {name: Group([(12.0, 8.0)] * units, "nfet_01v8") for name, units in
        (("xmqa", 3), ("xmqb", 2), ("xmqc", 4), ("xmqd", 9), ("xms1", 1), ("xms2", 1), ("xmv1", 1), ("xmv2", 1))}
CURV.update({name: Group([(4.0, 16.0)] * units, "pfet_01v8_lvt") for name, units in
             (("xmp", 4), ("xmpd", 4), ("xmps", 1), ("xmpv", 2), ("xml1", 1), ("xml2", 1))})
CURV.update(xma1=Group([(4.0, 2.0)], "nfet_01v8_lvt"), xma2=Group([(4.0, 2.0)], "nfet_01v8_lvt"),
            xmo1=Group([(4.0, 8.0)], "pfet_01v8"), xmo2=Group([(4.0, 8.0)], "pfet_01v8"))


def design(sink_area=64.0):
    sink = Group([(16.0, sink_area / 16)])
    return model.Design(q1_units=1, q2_units=8, r1_units=4, r2a_units=40, r2b_units=40,
                        m1=Group([(8.0, 6.0)] * 2), m2=Group([(8.0, 6.0)] * 2), m3=Group([(8.0, 6.0)] * 4),
                        reference=Group([(16.0, 4.0)]), sinks=[sink] * 4, pair_p=Group([(50.0, 2.0)] * 4),
                        pair_n=Group([(50.0, 2.0)] * 4), fold=Group([(8.0, 8.0)] * 2),
                        mirror=Group([(16.0, 4.0)] * 2, "pfet_01v8"), divisor_units=80, curv=CURV)


KIT = model.KitMismatch(vth={"pfet_01v8_lvt": 1.089e-2, "nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3,
                             "nfet_01v8_lvt": 5.456e-3},
                        resistor_body=2.06e-2, resistor_head=6.3e-2, pnp_is=2.16e-3)


@pytest.mark.parametrize("gmid, sink_area", [(10.0, 64.0), (20.0, 16.0)])
def test_sink_mismatch_follows_pelgrom(gmid, sink_area):
    samples = model.mismatch_samples(blocks(gmid), design(sink_area), KIT, 27.0, 20000, 3, only="sinks")
    sigma = samples.std(axis=0) / samples.mean(axis=0)
    expected = gmid * np.hypot(3.356e-3 / np.sqrt(64.0), 3.356e-3 / np.sqrt(sink_area))
    np.testing.assert_allclose(sigma, expected, rtol=0.04)


def test_mismatch_is_zero_with_nothing_varied():
    samples = model.mismatch_samples(blocks(), design(), KIT, 27.0, 100, 3, only="nothing")
    assert np.ptp(samples) == 0.0


def test_mismatch_is_repeatable_by_seed():
    first = model.mismatch_samples(blocks(), design(), KIT, 27.0, 50, 7)
    again = model.mismatch_samples(blocks(), design(), KIT, 27.0, 50, 7)
    np.testing.assert_array_equal(first, again)


def squarer_only():
    curv = {name: Group([(1e6, 1e6)], group.device) if name not in ("xmqa", "xmqb", "xmqc", "xmqd") else group
            for name, group in CURV.items()}
    return model.Design(**{**design().__dict__, "curv": curv})


def test_squarer_mismatch_follows_pelgrom():
    rng = np.random.default_rng(5)
    draw = lambda group, sigma: rng.standard_normal(20000) * sigma
    spread = model.correction_spread(blocks(), squarer_only(), KIT, 27.0, draw, np.zeros(20000), 0.0)
    expected = 24 * 3.356e-3 * np.sqrt(sum(1 / CURV[name].area for name in ("xmqa", "xmqb", "xmqc", "xmqd")))
    assert spread.std() == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("square_n2", [0.92, 0.90, np.nan])
def test_squarer_out_of_weak_inversion_fails(square_n2):
    garbled = blocks()
    garbled.gmid["curv_square_n2"] = np.full_like(CELSIUS, square_n2)
    draw = lambda group, sigma: np.zeros(10)
    with pytest.raises(ModelError):
        model.correction_spread(garbled, design(), KIT, 27.0, draw, np.zeros(10), 0.0)


def test_correction_adds_to_the_output_spread():
    alone = model.mismatch_samples(blocks(), design(), KIT, 27.0, 20000, 3, only="correction")
    assert 0 < np.max(alone.std(axis=0) / alone.mean(axis=0)) < 0.01


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("outside, passing", [(2, 1), (4, 0)])
def test_yield_counts_samples_outside(reverse, outside, passing):
    values = [10.0] * (40 - outside) + [10.9, 9.1] * (outside // 2)
    samples = np.repeat(np.array(values)[:, None], 4, axis=1)
    if reverse:
        samples = samples[::-1]
    result = model.yield_report(samples, -40.0)
    assert result["inside_fraction"] == pytest.approx((40 - outside) / 40)
    assert (result["draws_of_40"], result["draws_passing"]) == (1, passing)
    assert result["worst_deviation_pct"] == pytest.approx(9.0)


def test_yield_judges_the_worst_output_of_a_sample():
    samples = np.full((40, 4), 10.0)
    samples[5, 2] = 10.9
    samples[6, 0] = 9.15
    assert model.yield_report(samples, 125.0)["inside_fraction"] == pytest.approx(38 / 40, abs=1e-12)


# KIT

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_kit_mismatch_coefficients(tmp_path):
    continuous = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    header = tmp_path / "header.spice"
    header.write_text(f".include {continuous / 'models_global.spice'}\n.include {continuous / 'models_bjt.spice'}\n")
    kit = model.KitMismatch.read(header)
    assert kit.vth["pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    assert kit.vth["nfet_01v8"] == pytest.approx(3.356e-3)
    assert kit.resistor_body == pytest.approx(2.06e-2)
    assert kit.pnp_is == pytest.approx(0.13 * 1.662e-2)


def test_kit_mismatch_needs_its_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no includes\n")
    with pytest.raises(ModelError):
        model.KitMismatch.read(header)


# CORNER NAMES

def test_corner_by_process_when_unique():
    config = model.limits.load(model.CONFIG, model.ROOT)
    assert model.resolve_corner(config, "ss").name == "ss_cold"
    assert model.resolve_corner(config, "ff_hot").name == "ff_hot"
    with pytest.raises(ModelError):
        model.resolve_corner(config, "ff")
    with pytest.raises(ModelError):
        model.resolve_corner(config, "nokit")
