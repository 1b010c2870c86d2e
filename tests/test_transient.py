import itertools

import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw
from vieref import measure
from vieref.measure import NoFigure


def time_grid():
    """Uneven steps to 80 us, as ngspice takes them."""
    steps = np.random.default_rng(3).uniform(5e-9, 60e-9, 3000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 80e-6]
    return np.append(time, 80e-6)


TIME = time_grid()


def delayed_exponential(delay, tau, final=10e-6, time=TIME):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)


def crossing_of(delay, tau, level=0.9):
    """Crossing of level times delayed_exponential's own 75-80 us mean, its final value."""
    mean = 1 - tau / 5e-6 * (np.exp(-(75e-6 - delay) / tau) - np.exp(-(80e-6 - delay) / tau))
    return delay - tau * np.log(1 - level * mean)


def overshoot(peak, leave, final=10e-6):
    """Up to peak by 8 us, held there until leave, then down to final over 2 us."""
    return np.interp(TIME, [0, 8e-6, leave, leave + 2e-6, 80e-6], [0, peak, peak, final, final])


def undershoot(dip, leave, final=10e-6):
    """Up to dip by 8 us, held there until leave, then up to final over 2 us."""
    return np.interp(TIME, [0, 8e-6, leave, leave + 2e-6, 80e-6], [0, dip, dip, final, final])


# START-UP

def test_delayed_exponential():
    # 90% is reached 2.303 tau after the delay: 6 + 4.605 = 10.605 us
    currents = [delayed_exponential(6e-6, 2e-6)] * 4
    assert measure.startup_time(TIME, currents) == pytest.approx(10.605e-6, abs=5e-9)
    assert crossing_of(6e-6, 2e-6) == pytest.approx(6e-6 + 2e-6 * np.log(10), rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_slowest_output_is_taken(order):
    delays = [2e-6, 9e-6, 4e-6, 7e-6]
    currents = [delayed_exponential(delays[index], 1.5e-6) for index in order]
    assert measure.startup_time(TIME, currents) == pytest.approx(crossing_of(9e-6, 1.5e-6), abs=5e-9)


def test_last_crossing_after_a_dip():
    # up through 90% near 5 us, down through it at 20 us, up again at 25 us
    current = np.interp(TIME, [0, 5e-6, 6e-6, 19e-6, 21e-6, 24e-6, 26e-6, 80e-6],
                        [0, 9.5e-6, 10e-6, 10e-6, 8e-6, 8e-6, 10e-6, 10e-6])
    assert measure.startup_time(TIME, [current] * 4) == pytest.approx(25e-6, abs=5e-9)


def test_flat_at_zero_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.startup_time(TIME, [np.zeros_like(TIME)] * 4)


def test_leakage_alone_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.startup_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [np.full_like(TIME, 2e-9)])


@pytest.mark.parametrize("current", [10e-6 * TIME / 80e-6, delayed_exponential(0.0, 30e-6)],
                         ids=["ramp", "slow_exponential"])
def test_still_rising_gives_no_figure(current):
    with pytest.raises(NoFigure, match="still moves"):
        measure.startup_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [current])


def test_no_crossing_gives_no_figure():
    # on from the first point, so there is no edge to time
    with pytest.raises(NoFigure, match="never crosses"):
        measure.startup_time(TIME, [np.full_like(TIME, 10e-6)] * 4)


def test_short_run_gives_no_figure():
    short = TIME < 78e-6
    with pytest.raises(NoFigure, match="short"):
        measure.startup_time(TIME[short], [delayed_exponential(1e-6, 1e-6)[short]] * 4)


# SETTLING

def test_settling_of_delayed_exponential():
    # within 1% from 6 us + 2 us x ln(100) = 15.21 us
    currents = [delayed_exponential(6e-6, 2e-6)] * 4
    assert measure.settle_time(TIME, currents) == pytest.approx(crossing_of(6e-6, 2e-6, 0.99), abs=5e-9)
    assert crossing_of(6e-6, 2e-6, 0.99) == pytest.approx(15.21e-6, abs=5e-9)


def test_settling_from_above():
    # 15 uA held to 12 us, then down to 10 uA by 14 us: 10.1 uA is passed at 12 + 2 x 4.9 / 5 us
    assert measure.settle_time(TIME, [overshoot(15e-6, 12e-6)] * 4) == pytest.approx(13.96e-6, abs=5e-9)


def test_settling_from_below():
    # 9.5 uA held to 20 us, then up to 10 uA by 22 us: 9.9 uA is passed at 20 + 2 x 0.4 / 0.5 us
    assert measure.settle_time(TIME, [undershoot(9.5e-6, 20e-6)] * 4) == pytest.approx(21.6e-6, abs=5e-9)


def test_settling_ignores_what_startup_times():
    # 9 uA is passed at 5.03 us on the way up, but 14.3 uA is held until 10 us
    currents = [overshoot(14.3e-6, 10e-6)] * 4
    assert measure.startup_time(TIME, currents) == pytest.approx(8e-6 * 9 / 14.3, abs=5e-9)
    assert measure.settle_time(TIME, currents) == pytest.approx(10e-6 + 2e-6 * 4.2 / 4.3, abs=5e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_settling_takes_the_slowest_output(order):
    # settled at 13.96, 21.6, 15.21 and 9.9 us
    shapes = [overshoot(15e-6, 12e-6), undershoot(9.5e-6, 20e-6), delayed_exponential(6e-6, 2e-6),
              overshoot(12e-6, 8e-6)]
    currents = [shapes[index] for index in order]
    assert measure.settle_time(TIME, currents) == pytest.approx(21.6e-6, abs=5e-9)


def test_settled_from_the_first_point():
    assert measure.settle_time(TIME, [np.full_like(TIME, 10e-6)] * 4) == 0.0


def test_settling_without_a_started_reference_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.settle_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [np.full_like(TIME, 2e-9)])


@pytest.mark.parametrize("current", [10e-6 * TIME / 80e-6, delayed_exponential(0.0, 30e-6),
                                     10e-6 * (1 + 0.015 * np.sin(2 * np.pi * TIME / 2e-6))],
                         ids=["ramp", "slow_exponential", "ringing"])
def test_never_settling_gives_no_figure(current):
    good = delayed_exponential(1e-6, 1e-6)
    with pytest.raises(NoFigure, match="output 2 still moves"):
        measure.settle_time(TIME, [good, current, good, good])


def test_settling_of_a_broken_run_gives_no_figure():
    short = TIME < 78e-6
    with pytest.raises(NoFigure, match="short"):
        measure.settle_time(TIME[short], [delayed_exponential(1e-6, 1e-6)[short]] * 4)
    current = delayed_exponential(1e-6, 1e-6)
    current[500] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.settle_time(TIME, [current] * 4)


# PEAK

@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_peak_takes_the_highest_output(order):
    peaks = [12e-6, 15e-6, 9.5e-6, 14.3e-6]
    currents = [overshoot(peaks[index], 12e-6) for index in order]
    highest = measure.peak(TIME, currents)
    assert highest.value == pytest.approx(15e-6, rel=1e-12)
    assert highest.output == order.index(1) + 1


def test_peak_without_overshoot_is_the_final_value():
    assert measure.peak(TIME, [undershoot(9.5e-6, 20e-6)] * 4).value == pytest.approx(10e-6, rel=1e-12)


def test_peak_of_a_broken_run_gives_no_figure():
    short = TIME < 78e-6
    with pytest.raises(NoFigure, match="short"):
        measure.peak(TIME[short], [overshoot(15e-6, 12e-6)[short]] * 4)
    current = overshoot(15e-6, 12e-6)
    current[-10] = np.inf
    with pytest.raises(NoFigure, match="infinity"):
        measure.peak(TIME, [current] * 4)


# THROUGH THE POST SCRIPT

def transient_file(path, currents, supply=35e-6):
    columns = [("time", TIME)]
    columns += [(f"i(isink{number})", current) for number, current in enumerate(currents, start=1)]
    columns += [("i(isupply)", np.full_like(TIME, supply))]
    columns += [(f"v(vout{number})", np.full_like(TIME, 0.7 + 0.1 * number)) for number in range(1, 5)]
    write_raw(path / "transient.raw", columns)


@pytest.mark.parametrize("reverse", [False, True])
def test_transient_figures(tmp_path, reverse):
    finals = [10e-6, 9.5e-6, 10.5e-6, 10.2e-6]
    delays = [3e-6, 4e-6, 5e-6, 6e-6]
    if reverse:
        finals, delays = finals[::-1], delays[::-1]
    transient_file(tmp_path, [delayed_exponential(delay, 2e-6, final) for delay, final in zip(delays, finals)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["iout1_ua", "iout2_ua", "iout3_ua", "iout4_ua", "iout_min_ua", "iout_max_ua",
                            "isupply_ua", "vout1_v", "vout2_v", "vout3_v", "vout4_v", "iout_peak_ua",
                            "startup_us", "settle_us"]
    for number, final in enumerate(finals, start=1):
        assert values[f"iout{number}_ua"] == pytest.approx(final * 1e6, rel=1e-5)
        assert values[f"vout{number}_v"] == pytest.approx(0.7 + 0.1 * number, rel=1e-5)
    assert values["iout_min_ua"] == pytest.approx(9.5, rel=1e-5)
    assert values["iout_max_ua"] == pytest.approx(10.5, rel=1e-5)
    assert values["isupply_ua"] == pytest.approx(35, rel=1e-5)
    assert values["startup_us"] == pytest.approx(crossing_of(6e-6, 2e-6) * 1e6, abs=0.005)
    assert values["settle_us"] == pytest.approx(crossing_of(6e-6, 2e-6, 0.99) * 1e6, abs=0.005)


@pytest.mark.parametrize("reverse", [False, True])
def test_transient_peak_and_settling(tmp_path, reverse):
    # the highest peak (15 uA) and the last to settle (at 21.6 us) are on different outputs
    currents = [overshoot(12e-6, 8e-6), overshoot(15e-6, 12e-6), undershoot(9.5e-6, 20e-6),
                delayed_exponential(6e-6, 2e-6)]
    if reverse:
        currents = currents[::-1]
    transient_file(tmp_path, currents)
    result = run_post("transient", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iout_peak_ua"] == pytest.approx(15, rel=1e-5)
    assert values["settle_us"] == pytest.approx(21.6, abs=0.005)
    assert f"peak on output {3 if reverse else 2}" in result.stderr


def test_transient_without_startup(tmp_path):
    transient_file(tmp_path, [delayed_exponential(2e-6, 1e-6)] * 3 + [delayed_exponential(0, 30e-6)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    values = figures(result.stdout)
    assert "startup_us" not in values and "settle_us" not in values
    assert values["iout1_ua"] == pytest.approx(10, rel=1e-5)
    assert "startup_us" in result.stderr and "settle_us" in result.stderr


def test_transient_missing_vector(tmp_path):
    write_raw(tmp_path / "transient.raw", [("time", TIME)] +
              [(f"i(isink{number})", np.full_like(TIME, 1e-5)) for number in range(1, 5)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector" in result.stderr


def test_transient_with_nan(tmp_path):
    current = delayed_exponential(2e-6, 1e-6)
    current[-100] = np.nan
    transient_file(tmp_path, [current] * 4)
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "NaN" in result.stderr


def test_transient_from_ngspice(tmp_path):
    run_ngspice("transient_known.sp", tmp_path)
    result = run_post("transient", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = {"iout1_ua": 10, "iout2_ua": 9.5, "iout3_ua": 10.5, "iout4_ua": 10, "iout_min_ua": 9.5,
                "iout_max_ua": 10.5, "isupply_ua": 36 + 9 + 6 + 4.5 + 3.6,
                "vout1_v": 0.9, "vout2_v": 0.6, "vout3_v": 0.45, "vout4_v": 0.36}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name
    # output 2 is the slowest, 8 us of delay, and output 3 the highest
    assert values["startup_us"] == pytest.approx(8 + 2 * np.log(10), abs=0.005)
    assert values["settle_us"] == pytest.approx(8 + 2 * np.log(100), abs=0.005)
    assert values["iout_peak_ua"] == pytest.approx(10.5, rel=1e-5)


# HELD SUPPLY AND DEAD ZONE

REFERENCE = [10e-6, 9.6e-6, 10.1e-6, 10e-6]


def starved(leave, final=10e-6, rest=4.4e-6, tau=1e-6):
    """Rests at rest until leave, then rises to final."""
    return np.where(TIME < leave, rest, final - (final - rest) * np.exp(-(TIME - leave) / tau))


def test_restart_on_the_operating_point():
    seconds, notes = measure.restart_time(TIME, [np.full_like(TIME, value) for value in REFERENCE], REFERENCE)
    assert seconds == 0.0 and notes == []


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_restart_takes_the_slowest_output(order):
    # leaves at 30, 12, 5 and 20 us; 90% of 10 uA from 4.4 uA is reached 1 us x ln(5.6) later
    leaves = [30e-6, 12e-6, 5e-6, 20e-6]
    currents = [starved(leaves[index]) for index in order]
    seconds, notes = measure.restart_time(TIME, currents, [10e-6] * 4)
    assert seconds == pytest.approx(30e-6 + 1e-6 * np.log(5.6), abs=5e-9)
    assert notes == []


@pytest.mark.parametrize("rest", [4.43e-6, 5.36e-6], ids=["below_5uA", "above_5uA"])
def test_restart_in_a_false_state_takes_the_run_length(rest):
    # one output rests in a false state to the end, above or below the ramp's 5 uA guard
    currents = [np.full_like(TIME, 10e-6)] * 3 + [np.full_like(TIME, rest)]
    seconds, notes = measure.restart_time(TIME, currents, [10e-6] * 4)
    assert seconds == pytest.approx(80e-6)
    assert len(notes) == 1 and notes[0].startswith("output 4 ends at")


def test_restart_off_by_two_percent_has_not_started():
    seconds, notes = measure.restart_time(TIME, [np.full_like(TIME, 9.8e-6)] + [np.full_like(TIME, 10e-6)] * 3,
                                          [10e-6] * 4)
    assert seconds == pytest.approx(80e-6)
    assert "output 1" in notes[0]


def test_restart_still_moving_has_not_started():
    seconds, notes = measure.restart_time(TIME, [starved(78e-6, tau=0.5e-6)] * 4, [10e-6] * 4)
    assert seconds == pytest.approx(80e-6)
    assert len(notes) == 4


def test_restart_needs_a_running_reference():
    with pytest.raises(NoFigure, match="reference ramp"):
        measure.restart_time(TIME, [np.full_like(TIME, 10e-6)] * 4, [10e-6, 10e-6, 3e-6, 10e-6])
    with pytest.raises(NoFigure, match="3 reference currents"):
        measure.restart_time(TIME, [np.full_like(TIME, 10e-6)] * 4, [10e-6] * 3)


def restart_files(folder, bench, currents, reference=REFERENCE):
    ramp = [delayed_exponential(3e-6, 1e-6, final) for final in reference]
    write_raw(folder / "ramp.raw",
              [("time", TIME)] + [(f"i(isink{number})", current) for number, current in enumerate(ramp, 1)])
    write_raw(folder / f"{bench}.raw",
              [("time", TIME)] + [(f"i(isink{number})", current) for number, current in enumerate(currents, 1)])


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_figures(tmp_path, bench):
    currents = [np.full_like(TIME, 10e-6), starved(12e-6, 9.6e-6, tau=2e-6), np.full_like(TIME, 10.1e-6),
                np.full_like(TIME, 10e-6)]
    restart_files(tmp_path, bench, currents)
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 90% of 9.6 uA from 4.4 uA is 2 us x ln(5.2 / 0.96) after 12 us
    assert values["startup_us"] == pytest.approx(12 + 2 * np.log(5.2 / 0.96), abs=0.005)
    assert values["iout_min_ua"] == pytest.approx(9.6, rel=1e-4)
    assert values["offset_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_stuck_reports_the_run_length(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(TIME, 5.36e-6)] * 4)
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(80)
    assert values["iout_min_ua"] == pytest.approx(5.36, rel=1e-4)
    assert values["offset_pct"] == pytest.approx(100 * (1 - 5.36 / 10.1), rel=1e-4)
    assert "not started within 80 us" in result.stderr


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_without_a_started_ramp_gives_no_figure(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(TIME, 10e-6)] * 4, reference=[10e-6, 10e-6, 2e-9, 10e-6])
    result = run_post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "below 5 uA" in result.stderr


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_without_the_ramp(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(TIME, 10e-6)] * 4)
    (tmp_path / "ramp.raw").unlink()
    result = run_post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
