import itertools

import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw
from vieref import measure
from vieref.measure import NoFigure

# ngspice puts a point on every corner of the supply's PWL
TIME = np.union1d(np.arange(0, 80e-6, 37e-9), np.array([10, 40, 41, 42, 60, 61, 62, 80]) * 1e-6)


def supply(rise=0.05, fall=0.05, level=1.8):
    return np.interp(TIME, [0, 10e-6, 40e-6, 41e-6, 60e-6, 61e-6, 80e-6],
                     [0, level, level, level + rise, level + rise, level + rise - fall, level + rise - fall])


def answer(up, down, level=10e-6):
    """Settled at level from 10 us, off by up from 41 to 42 us and by down from 61 to 62 us.

    Each recovers with a time constant of 1 us.
    """
    def bump(start):
        held = np.interp(TIME, [0, start, start + 1e-6, start + 2e-6, 80e-6], [0, 0, 1, 1, 1])
        return held * np.exp(-np.clip(TIME - start - 2e-6, 0, None) / 1e-6)

    return np.minimum(TIME / 10e-6, 1) * level * (1 + up * bump(40e-6) + down * bump(60e-6))


# KNOWN ANSWERS

def test_one_output_off_by_two_percent():
    worst = measure.step_pct(TIME, [answer(0.02, 0)] + [answer(0, 0)] * 3, supply())
    assert worst == (pytest.approx(2, rel=1e-6), 1, "up")


@pytest.mark.parametrize("up, down, edge", [(0.03, -0.05, "down"), (-0.05, 0.03, "up"),
                                            (-0.03, 0.05, "down"), (0.05, -0.03, "up")])
def test_larger_edge_is_taken(up, down, edge):
    worst = measure.step_pct(TIME, [answer(up, down)] * 4, supply())
    assert worst == (pytest.approx(5, rel=1e-6), 1, edge)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_worst_output_is_taken(order):
    answers = [answer(0.02, -0.01), answer(-0.01, -0.07), answer(0.04, 0.01), answer(0.01, 0.03)]
    worst = measure.step_pct(TIME, [answers[index] for index in order], supply())
    assert worst == (pytest.approx(7, rel=1e-6), order.index(1) + 1, "down")


def test_deviation_is_from_the_value_before_the_step():
    # 11 uA before the step and 10.89 uA after it is 1% off, whatever the output carried at the ramp
    worst = measure.step_pct(TIME, [answer(-0.01, 0, 11e-6)] * 4, supply())
    assert worst.value == pytest.approx(1, rel=1e-6)


def test_line_sensitivity_alone_stays_after_the_up_edge():
    # 0.4% a volt over 50 mV holds 0.02% through the hold and no more after the down edge
    currents = 10e-6 * (1 + 0.004 * (supply() - 1.8)) * np.minimum(TIME / 10e-6, 1)
    worst = measure.step_pct(TIME, [currents] * 4, supply())
    assert worst.value == pytest.approx(0.02, rel=1e-6)
    assert worst.edge == "up"


# GUARDS

def test_reference_off_its_operating_point_gives_no_figure():
    good = answer(0.01, 0.01)
    with pytest.raises(NoFigure, match="output 3 carries 4.5 uA at the first supply edge"):
        measure.step_pct(TIME, [good, good, answer(0.01, 0.01, 4.5e-6), good], supply())


def test_reference_still_settling_gives_no_figure():
    # still 0.2% short of its final value at 35 us
    good = answer(0.01, 0.01)
    settling = 10e-6 * (1 - 0.2 * np.exp(-TIME / 6e-6))
    with pytest.raises(NoFigure, match="output 2 still moves .* before the supply step"):
        measure.step_pct(TIME, [good, settling, good, good], supply())


@pytest.mark.parametrize("rise, fall",
                         [(0, 0), (0.1, 0.1), (0.025, 0.025), (0.05, 0), (0.05, 0.1), (-0.05, -0.05)],
                         ids=["none", "twice", "half", "no_return", "overshoot", "down_first"])
def test_wrong_supply_step_gives_no_figure(rise, fall):
    with pytest.raises(NoFigure, match="not 50 mV up and back"):
        measure.step_pct(TIME, [answer(0.01, 0.01)] * 4, supply(rise, fall))


def test_broken_run_gives_no_figure():
    short = TIME < 79e-6
    with pytest.raises(NoFigure, match="short"):
        measure.step_pct(TIME[short], [answer(0.01, 0.01)[short]] * 4, supply()[short])
    current = answer(0.01, 0.01)
    current[1700] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.step_pct(TIME, [current] * 4, supply())
    level = supply()
    level[-3] = np.inf
    with pytest.raises(NoFigure, match="infinity"):
        measure.step_pct(TIME, [answer(0.01, 0.01)] * 4, level)


# THROUGH THE POST SCRIPT

def test_step_from_ngspice(tmp_path):
    run_ngspice("step_known.sp", tmp_path)
    result = run_post("step", tmp_path)
    assert result.returncode == 0, result.stderr
    # 1 + p - 10 p^2 on sink 3 at p = -50 mV x (1 - exp(-1)), at the end of the down edge
    edge = 0.05 * (1 - np.exp(-1))
    assert figures(result.stdout) == {"step_pct": pytest.approx((edge + 10 * edge ** 2) * 100, rel=1e-4)}
    assert "worst output 3 after the down edge" in result.stderr


def test_step_without_the_supply(tmp_path):
    write_raw(tmp_path / "step.raw", [("time", TIME)] +
              [(f"i(isink{number})", answer(0.01, 0.01)) for number in range(1, 5)])
    result = run_post("step", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector 'vsupply'" in result.stderr


def test_step_off_its_operating_point(tmp_path):
    currents = [(f"i(isink{number})", answer(0.01, 0.01, 25e-6)) for number in range(1, 5)]
    write_raw(tmp_path / "step.raw", [("time", TIME)] + currents + [("v(vsupply)", supply())])
    result = run_post("step", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "output 1 carries 25 uA" in result.stderr
