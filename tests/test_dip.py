import itertools

import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw
from vieref import measure
from vieref.measure import NoFigure

END = 50e-6
TIME = np.linspace(0, END, 50001)  # the 1 ns step that resolves a peak


def supply(level=1.8, low=1.0, final=None):
    """The usual ramp, down to low from 25 to 26 us, and back up to final from 36 to 37 us."""
    final = level if final is None else final
    return np.interp(TIME, [0, 10e-6, 25e-6, 26e-6, 36e-6, 37e-6, END], [0, level, level, low, low, final, final])


def bump(at, height, width=0.1e-6):
    """A triangle of height (relative) on top of 1, centred at at."""
    return np.interp(TIME, [0, at - width, at, at + width, END], [0, 0, height, 0, 0])


def output(*bumps, level=10e-6):
    return level * np.minimum(TIME / 10e-6, 1) * (1 + sum(bumps))


# CROSSINGS

@pytest.mark.parametrize("level", [1.8, 1.62, 1.98])
def test_crossings_of_the_pwl(level):
    down, up = measure.dip_crossings(TIME, supply(level))
    assert down == pytest.approx(25e-6 + (level - 1.6) / (level - 1.0) * 1e-6, abs=1e-12)
    assert up == pytest.approx(36e-6 + 0.6 / (level - 1.0) * 1e-6, abs=1e-12)


def test_crossings_on_an_uneven_grid():
    time = np.sort(np.concatenate([TIME[::7], [36.75e-6 - 3e-10, END]]))
    down, up = measure.dip_crossings(time, np.interp(time, TIME, supply()))
    assert (down, up) == (pytest.approx(25.25e-6, abs=1e-12), pytest.approx(36.75e-6, abs=1e-12))


@pytest.mark.parametrize("shape, match", [
    (supply(low=2.2), "falls to"),  # up instead of down
    (supply(low=1.3), "falls to"),
    (supply(final=1.0), "ends at"),
    (supply(level=1.55), "sits at"),
    (np.full_like(TIME, 1.8), "falls to"),
], ids=["swapped", "shallow", "no_return", "no_headroom", "flat"])
def test_crossings_of_a_wrong_supply(shape, match):
    with pytest.raises(NoFigure, match=match):
        measure.dip_crossings(TIME, shape)


def test_crossings_of_a_broken_supply():
    broken = supply()
    broken[40000] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.dip_crossings(TIME, broken)
    with pytest.raises(NoFigure, match="supply values"):
        measure.dip_crossings(TIME, supply()[:-5])
    with pytest.raises(NoFigure, match="short"):
        measure.dip_crossings(TIME[TIME < 48e-6], supply()[TIME < 48e-6])


# PEAK AFTER THE DIP

def test_peak_counts_from_the_returning_crossing():
    # 6 times at 36.5 us is below 1.6 V and 1.3 times at 37.2 us above it (crossing at 36.75 us)
    currents = [output(bump(36.5e-6, 5), bump(37.2e-6, 0.3))] * 4
    assert measure.dip_peak_ratio(TIME, currents, supply()).value == pytest.approx(1.3, rel=1e-9)
    highest, lowest = measure.dip_low_ratios(TIME, currents, supply())
    assert highest.value == pytest.approx(6, rel=1e-9)
    assert lowest.value == pytest.approx(1, rel=1e-9)


def test_peak_just_after_the_crossing_counts():
    # the same spike, starting at the crossing
    currents = [output(bump(36.85e-6, 5))] * 4
    assert measure.dip_peak_ratio(TIME, currents, supply()).value == pytest.approx(6, rel=1e-9)
    assert measure.dip_low_ratios(TIME, currents, supply())[0].value == pytest.approx(1, rel=1e-6)


def test_peak_is_over_the_value_before_the_dip():
    # 26 uA over 13 uA settled before the dip
    currents = [output(bump(40e-6, 1), level=13e-6)] * 4
    assert measure.dip_peak_ratio(TIME, currents, supply()).value == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_dip_takes_the_worst_output(order):
    # highest after the dip on output 2 (1.8), highest below 1.6 V on output 3 (4), lowest on output 4 (0.3)
    shapes = [output(bump(38e-6, 0.5)), output(bump(39e-6, 0.8), bump(30e-6, 2)),
              output(bump(31e-6, 3), bump(37.5e-6, 0.2)), output(bump(29e-6, -0.7), bump(40e-6, 0.1))]
    currents = [shapes[index] for index in order]
    ratio = measure.dip_peak_ratio(TIME, currents, supply())
    assert ratio == (pytest.approx(1.8, rel=1e-9), order.index(1) + 1)
    highest, lowest = measure.dip_low_ratios(TIME, currents, supply())
    assert highest == (pytest.approx(4, rel=1e-9), order.index(2) + 1)
    assert lowest == (pytest.approx(0.3, rel=1e-9), order.index(3) + 1)


def test_not_settled_again_gives_no_figure():
    # 2% off from 45 us on, which the dip's own low figures do not mind
    offset = np.interp(TIME, [0, 44e-6, 45e-6, END], [0, 0, 0.02, 0.02])
    currents = [output()] * 3 + [output(offset)]
    with pytest.raises(NoFigure, match="output 4 ends up to 2%"):
        measure.dip_peak_ratio(TIME, currents, supply())
    assert measure.dip_low_ratios(TIME, currents, supply())[0].value == pytest.approx(1, rel=1e-9)


def test_settled_within_the_band_gives_a_figure():
    offset = np.interp(TIME, [0, 44e-6, 45e-6, END], [0, 0, 0.009, 0.009])
    ratio = measure.dip_peak_ratio(TIME, [output(offset)] * 4, supply())
    assert ratio.value == pytest.approx(1.009, rel=1e-9)


def test_unsettled_before_the_dip_gives_no_figure():
    ringing = 0.02 * np.sin(2 * np.pi * TIME / 2e-6) * (TIME < 26e-6)
    with pytest.raises(NoFigure, match="output 1 still moves"):
        measure.dip_peak_ratio(TIME, [output(ringing)] + [output()] * 3, supply())
    with pytest.raises(NoFigure, match="output 2 carries"):
        measure.dip_low_ratios(TIME, [output(), output(level=1e-9), output(), output()], supply())


def test_dip_on_a_coarse_step_gives_no_figure():
    time = TIME[::5]
    currents = [output()[::5]] * 4
    with pytest.raises(NoFigure, match="coarser than the 1 ns"):
        measure.dip_peak_ratio(time, currents, supply()[::5])
    with pytest.raises(NoFigure, match="coarser than the 1 ns"):
        measure.dip_low_ratios(time, currents, supply()[::5])


def test_dip_with_broken_currents():
    current = output()
    current[30000] = np.inf
    with pytest.raises(NoFigure, match="infinity"):
        measure.dip_peak_ratio(TIME, [current] * 4, supply())
    with pytest.raises(NoFigure, match="current values"):
        measure.dip_low_ratios(TIME, [output()[:-3]] * 4, supply())


# THROUGH THE POST SCRIPT

def dip_file(path, currents, vsupply):
    columns = [("time", TIME)] + [(f"i(isink{number})", current) for number, current in enumerate(currents, 1)]
    write_raw(path / "dip.raw", columns + [("v(vsupply)", vsupply)])


def test_dip_figures_from_ngspice(tmp_path):
    run_ngspice("dip_known.sp", tmp_path)
    result = run_post("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["low_peak_ratio", "low_min_ratio", "low_us", "peak_ratio"]
    assert values["peak_ratio"] == pytest.approx(1.3, rel=1e-4)
    assert values["low_peak_ratio"] == pytest.approx(6, rel=1e-4)
    assert values["low_min_ratio"] == pytest.approx(0.6, rel=1e-4)
    assert values["low_us"] == pytest.approx(36.75 - 25.25, abs=1e-4)
    assert "peak ratio on output 3" in result.stderr
    assert "highest on output 2, lowest on output 4" in result.stderr


def test_dip_not_settled_again(tmp_path):
    offset = np.interp(TIME, [0, 44e-6, 45e-6, END], [0, 0, -0.05, -0.05])
    dip_file(tmp_path, [output(offset)] * 4, supply())
    result = run_post("dip", tmp_path)
    assert result.returncode == 1
    values = figures(result.stdout)
    assert "peak_ratio" not in values and values["low_peak_ratio"] == pytest.approx(1, rel=1e-9)
    assert "ends up to 5%" in result.stderr


def test_dip_without_the_supply(tmp_path):
    write_raw(tmp_path / "dip.raw", [("time", TIME)] + [(f"i(isink{number})", output()) for number in range(1, 5)])
    result = run_post("dip", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector" in result.stderr


def test_dip_with_a_garbled_file(tmp_path):
    dip_file(tmp_path, [output()] * 4, supply())
    data = (tmp_path / "dip.raw").read_bytes()
    (tmp_path / "dip.raw").write_bytes(data[: len(data) // 2])
    result = run_post("dip", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
