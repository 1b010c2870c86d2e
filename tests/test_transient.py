import itertools

import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw
from vieref import measure
from vieref.measure import NoFigure


END = 25e-6


def time_grid():
    """Uneven steps to the end of the run, as ngspice takes them on a coarse maximum step."""
    steps = np.random.default_rng(3).uniform(5e-9, 60e-9, 1000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < END]
    return np.append(time, END)


TIME = time_grid()
FINE = np.linspace(0, END, 25001)  # the 1 ns step that resolves a peak


def delayed_exponential(delay, tau, final=10e-6, time=TIME):
    return np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)


def crossing_of(delay, tau, level=0.9):
    """Crossing of level times delayed_exponential's own 20-25 us mean, its final value."""
    mean = 1 - tau / 5e-6 * (np.exp(-(20e-6 - delay) / tau) - np.exp(-(25e-6 - delay) / tau))
    return delay - tau * np.log(1 - level * mean)


def overshoot(peak, leave, final=10e-6, time=TIME):
    """Up to peak by 4 us, held there until leave, then down to final over 2 us."""
    return np.interp(time, [0, 4e-6, leave, leave + 2e-6, END], [0, peak, peak, final, final])


def undershoot(dip, leave, final=10e-6, time=TIME):
    """Up to dip by 4 us, held there until leave, then up to final over 2 us."""
    return np.interp(time, [0, 4e-6, leave, leave + 2e-6, END], [0, dip, dip, final, final])


# START-UP

def test_delayed_exponential():
    # 90% is reached 2.303 tau after the delay: 4 + 2.303 = 6.303 us
    currents = [delayed_exponential(4e-6, 1e-6)] * 4
    assert measure.startup_time(TIME, currents) == pytest.approx(6.303e-6, abs=5e-9)
    assert crossing_of(4e-6, 1e-6) == pytest.approx(4e-6 + 1e-6 * np.log(10), rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_slowest_output_is_taken(order):
    delays = [2e-6, 9e-6, 4e-6, 7e-6]
    currents = [delayed_exponential(delays[index], 1.5e-6) for index in order]
    assert measure.startup_time(TIME, currents) == pytest.approx(crossing_of(9e-6, 1.5e-6), abs=5e-9)


def test_last_crossing_after_a_dip():
    # up through 90% near 3 us, down through it at 8 us, up again at 13 us
    current = np.interp(TIME, [0, 3e-6, 4e-6, 7e-6, 9e-6, 12e-6, 14e-6, END],
                        [0, 9.5e-6, 10e-6, 10e-6, 8e-6, 8e-6, 10e-6, 10e-6])
    assert measure.startup_time(TIME, [current] * 4) == pytest.approx(13e-6, abs=5e-9)


def test_flat_at_zero_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.startup_time(TIME, [np.zeros_like(TIME)] * 4)


def test_leakage_alone_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.startup_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [np.full_like(TIME, 2e-9)])


@pytest.mark.parametrize("current", [10e-6 * TIME / END, delayed_exponential(0.0, 30e-6)],
                         ids=["ramp", "slow_exponential"])
def test_still_rising_gives_no_figure(current):
    with pytest.raises(NoFigure, match="still moves"):
        measure.startup_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [current])


def test_no_crossing_gives_no_figure():
    # on from the first point, so there is no edge to time
    with pytest.raises(NoFigure, match="never crosses"):
        measure.startup_time(TIME, [np.full_like(TIME, 10e-6)] * 4)


def test_short_run_gives_no_figure():
    short = TIME < 23e-6
    with pytest.raises(NoFigure, match="short"):
        measure.startup_time(TIME[short], [delayed_exponential(1e-6, 1e-6)[short]] * 4)


# SETTLING

def test_settling_of_delayed_exponential():
    # within 1% from 4 us + 1 us x ln(100) = 8.605 us
    currents = [delayed_exponential(4e-6, 1e-6)] * 4
    assert measure.settle_time(TIME, currents) == pytest.approx(crossing_of(4e-6, 1e-6, 0.99), abs=5e-9)
    assert crossing_of(4e-6, 1e-6, 0.99) == pytest.approx(8.605e-6, abs=5e-9)


def test_settling_from_above():
    # 15 uA held to 8 us, then down to 10 uA by 10 us: 10.1 uA is passed at 8 + 2 x 4.9 / 5 us
    assert measure.settle_time(TIME, [overshoot(15e-6, 8e-6)] * 4) == pytest.approx(9.96e-6, abs=5e-9)


def test_settling_from_below():
    # 9.5 uA held to 14 us, then up to 10 uA by 16 us: 9.9 uA is passed at 14 + 2 x 0.4 / 0.5 us
    assert measure.settle_time(TIME, [undershoot(9.5e-6, 14e-6)] * 4) == pytest.approx(15.6e-6, abs=5e-9)


def test_settling_ignores_what_startup_times():
    # 9 uA is passed at 2.52 us on the way up, but 14.3 uA is held until 10 us
    currents = [overshoot(14.3e-6, 10e-6)] * 4
    assert measure.startup_time(TIME, currents) == pytest.approx(4e-6 * 9 / 14.3, abs=5e-9)
    assert measure.settle_time(TIME, currents) == pytest.approx(10e-6 + 2e-6 * 4.2 / 4.3, abs=5e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_settling_takes_the_slowest_output(order):
    # settled at 9.96, 15.6, 8.605 and 7.9 us
    shapes = [overshoot(15e-6, 8e-6), undershoot(9.5e-6, 14e-6), delayed_exponential(4e-6, 1e-6),
              overshoot(12e-6, 6e-6)]
    currents = [shapes[index] for index in order]
    assert measure.settle_time(TIME, currents) == pytest.approx(15.6e-6, abs=5e-9)


def test_settled_from_the_first_point():
    assert measure.settle_time(TIME, [np.full_like(TIME, 10e-6)] * 4) == 0.0


def test_settling_without_a_started_reference_gives_no_figure():
    with pytest.raises(NoFigure, match="below 5 uA"):
        measure.settle_time(TIME, [delayed_exponential(1e-6, 1e-6)] * 3 + [np.full_like(TIME, 2e-9)])


@pytest.mark.parametrize("current", [10e-6 * TIME / END, delayed_exponential(0.0, 30e-6),
                                     10e-6 * (1 + 0.015 * np.sin(2 * np.pi * TIME / 2e-6))],
                         ids=["ramp", "slow_exponential", "ringing"])
def test_never_settling_gives_no_figure(current):
    good = delayed_exponential(1e-6, 1e-6)
    with pytest.raises(NoFigure, match="output 2 still moves"):
        measure.settle_time(TIME, [good, current, good, good])


def test_settling_of_a_broken_run_gives_no_figure():
    short = TIME < 23e-6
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
    assert measure.peak(TIME, [undershoot(9.5e-6, 14e-6)] * 4).value == pytest.approx(10e-6, rel=1e-12)


def test_peak_of_a_broken_run_gives_no_figure():
    short = TIME < 23e-6
    with pytest.raises(NoFigure, match="short"):
        measure.peak(TIME[short], [overshoot(15e-6, 12e-6)[short]] * 4)
    current = overshoot(15e-6, 12e-6)
    current[-10] = np.inf
    with pytest.raises(NoFigure, match="infinity"):
        measure.peak(TIME, [current] * 4)


# PEAK OVER THE SETTLED VALUE

def test_peak_ratio_known_answer():
    # 25 uA over a settled 10 uA
    ratio = measure.peak_ratio(FINE, [overshoot(25e-6, 8e-6, time=FINE)] * 4)
    assert ratio.value == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_peak_ratio_takes_the_output_that_peaks_most(order):
    # the highest current (24 uA over 12 uA) is not the highest ratio (20 uA over 8 uA)
    shapes = [overshoot(24e-6, 8e-6, 12e-6, FINE), overshoot(20e-6, 8e-6, 8e-6, FINE),
              overshoot(15e-6, 8e-6, 10e-6, FINE), undershoot(9e-6, 8e-6, 10e-6, FINE)]
    ratio = measure.peak_ratio(FINE, [shapes[index] for index in order])
    assert ratio.value == pytest.approx(2.5, rel=1e-9)
    assert ratio.output == order.index(1) + 1


def test_peak_ratio_ignores_an_undershoot():
    ratio = measure.peak_ratio(FINE, [undershoot(2e-6, 8e-6, time=FINE)] * 4)
    assert ratio.value == pytest.approx(1, rel=1e-9)


def test_peak_ratio_counts_from_its_start():
    # a 50 uA spike at 1 us, long before the outputs settle at 10 uA
    current = delayed_exponential(3e-6, 1e-6, time=FINE) + np.interp(FINE, [0, 0.9e-6, 1e-6, 1.1e-6, END],
                                                                        [0, 0, 50e-6, 0, 0])
    assert measure.peak_ratio(FINE, [current] * 4).value == pytest.approx(5, rel=1e-6)
    assert measure.peak_ratio(FINE, [current] * 4, start=2e-6).value == pytest.approx(1, rel=1e-6)


def test_peak_ratio_of_a_coarse_run_gives_no_figure():
    with pytest.raises(NoFigure, match="coarser than the 1 ns"):
        measure.peak_ratio(TIME, [overshoot(25e-6, 8e-6)] * 4)


def test_peak_ratio_without_a_started_output_gives_no_figure():
    with pytest.raises(NoFigure, match="output 3 ends at"):
        measure.peak_ratio(FINE, [overshoot(25e-6, 8e-6, time=FINE)] * 2 + [np.full_like(FINE, 2e-9)]
                           + [overshoot(25e-6, 8e-6, time=FINE)])
    current = overshoot(25e-6, 8e-6, time=FINE)
    current[9000] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.peak_ratio(FINE, [current] * 4)


# TIME RESOLUTION

def test_resolution_of_the_resolved_step():
    measure.check_resolution(FINE, 0, END)


def test_resolution_finds_one_coarse_step():
    time = np.delete(FINE, 12000)  # a 2 ns step from 11.999 us
    with pytest.raises(NoFigure, match="2 ns at 11.999 us"):
        measure.check_resolution(time, 0, END)
    measure.check_resolution(time, 12.001e-6, END)
    with pytest.raises(NoFigure, match="2 ns"):
        measure.check_resolution(time, 12.0005e-6, END)


def test_resolution_without_a_step_in_the_window():
    with pytest.raises(NoFigure, match="no time step"):
        measure.check_resolution(FINE, 30e-6, 40e-6)


# THROUGH THE POST SCRIPT

def transient_file(path, currents, supply=35e-6):
    columns = [("time", FINE)]
    columns += [(f"i(isink{number})", current) for number, current in enumerate(currents, start=1)]
    columns += [("i(isupply)", np.full_like(FINE, supply))]
    columns += [(f"v(vout{number})", np.full_like(FINE, 0.7 + 0.1 * number)) for number in range(1, 5)]
    write_raw(path / "transient.raw", columns)


@pytest.mark.parametrize("reverse", [False, True])
def test_transient_figures(tmp_path, reverse):
    finals = [10e-6, 9.5e-6, 10.5e-6, 10.2e-6]
    delays = [2e-6, 3e-6, 4e-6, 5e-6]
    if reverse:
        finals, delays = finals[::-1], delays[::-1]
    transient_file(tmp_path, [delayed_exponential(delay, 1e-6, final, FINE) for delay, final in zip(delays, finals)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["iout1_ua", "iout2_ua", "iout3_ua", "iout4_ua", "iout_min_ua", "iout_max_ua",
                            "isupply_ua", "vout1_v", "vout2_v", "vout3_v", "vout4_v", "iout_peak_ua",
                            "startup_us", "settle_us", "peak_ratio"]
    for number, final in enumerate(finals, start=1):
        assert values[f"iout{number}_ua"] == pytest.approx(final * 1e6, rel=1e-5)
        assert values[f"vout{number}_v"] == pytest.approx(0.7 + 0.1 * number, rel=1e-5)
    assert values["iout_min_ua"] == pytest.approx(9.5, rel=1e-5)
    assert values["iout_max_ua"] == pytest.approx(10.5, rel=1e-5)
    assert values["isupply_ua"] == pytest.approx(35, rel=1e-5)
    assert values["startup_us"] == pytest.approx(crossing_of(5e-6, 1e-6) * 1e6, abs=0.005)
    assert values["settle_us"] == pytest.approx(crossing_of(5e-6, 1e-6, 0.99) * 1e6, abs=0.005)
    assert values["peak_ratio"] == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("reverse", [False, True])
def test_transient_peak_and_settling(tmp_path, reverse):
    # the highest peak (15 uA) is output 2's, the highest ratio (14 over 8 uA) output 1's, and
    # output 3 is the last to settle (at 15.6 us)
    currents = [overshoot(14e-6, 6e-6, 8e-6, FINE), overshoot(15e-6, 8e-6, time=FINE),
                undershoot(9.5e-6, 14e-6, time=FINE), delayed_exponential(4e-6, 1e-6, time=FINE)]
    if reverse:
        currents = currents[::-1]
    transient_file(tmp_path, currents)
    result = run_post("transient", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iout_peak_ua"] == pytest.approx(15, rel=1e-5)
    assert values["settle_us"] == pytest.approx(15.6, abs=0.005)
    assert values["peak_ratio"] == pytest.approx(1.75, rel=1e-5)
    assert f"peak on output {3 if reverse else 2}" in result.stderr
    assert f"peak ratio on output {4 if reverse else 1}" in result.stderr


def test_transient_without_startup(tmp_path):
    transient_file(tmp_path, [delayed_exponential(2e-6, 1e-6, time=FINE)] * 3 + [delayed_exponential(0, 30e-6, time=FINE)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    values = figures(result.stdout)
    assert "startup_us" not in values and "settle_us" not in values and "peak_ratio" not in values
    assert values["iout1_ua"] == pytest.approx(10, rel=1e-5)
    assert "startup_us" in result.stderr and "settle_us" in result.stderr and "peak_ratio" in result.stderr


def test_transient_on_a_coarse_step(tmp_path):
    columns = [("time", TIME)] + [(f"i(isink{number})", overshoot(25e-6, 8e-6)) for number in range(1, 5)]
    columns += [("i(isupply)", np.full_like(TIME, 35e-6))]
    columns += [(f"v(vout{number})", np.full_like(TIME, 0.9)) for number in range(1, 5)]
    write_raw(tmp_path / "transient.raw", columns)
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    values = figures(result.stdout)
    assert "peak_ratio" not in values and values["iout_peak_ua"] == pytest.approx(25, rel=1e-5)
    assert "coarser than the 1 ns" in result.stderr


def test_transient_missing_vector(tmp_path):
    write_raw(tmp_path / "transient.raw", [("time", FINE)] +
              [(f"i(isink{number})", np.full_like(FINE, 1e-5)) for number in range(1, 5)])
    result = run_post("transient", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector" in result.stderr


def test_transient_with_nan(tmp_path):
    current = delayed_exponential(2e-6, 1e-6, time=FINE)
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
    # output 2 is the slowest, 8 us of delay, and output 3 overshoots to 1 + 2.5 exp(-1.4) of its value
    assert values["startup_us"] == pytest.approx(8 + np.log(10), abs=0.005)
    assert values["settle_us"] == pytest.approx(8 + np.log(100), abs=0.005)
    assert values["iout_peak_ua"] == pytest.approx(10.5 * (1 + 2.5 * np.exp(-1.4)), rel=1e-5)
    assert values["peak_ratio"] == pytest.approx(1 + 2.5 * np.exp(-1.4), rel=1e-5)


# HELD SUPPLY AND DEAD ZONE

REFERENCE = [10e-6, 9.6e-6, 10.1e-6, 10e-6]


def starved(leave, final=10e-6, rest=4.4e-6, tau=1e-6, time=TIME):
    """Rests at rest until leave, then rises to final."""
    return np.where(time < leave, rest, final - (final - rest) * np.exp(-(time - leave) / tau))


def test_restart_on_the_operating_point():
    seconds, notes = measure.restart_time(TIME, [np.full_like(TIME, value) for value in REFERENCE], REFERENCE)
    assert seconds == 0.0 and notes == []


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_restart_takes_the_slowest_output(order):
    # leaves at 12, 6, 3 and 9 us; 90% of 10 uA from 4.4 uA is reached 1 us x ln(5.6) later
    leaves = [12e-6, 6e-6, 3e-6, 9e-6]
    currents = [starved(leaves[index]) for index in order]
    seconds, notes = measure.restart_time(TIME, currents, [10e-6] * 4)
    assert seconds == pytest.approx(12e-6 + 1e-6 * np.log(5.6), abs=5e-9)
    assert notes == []


@pytest.mark.parametrize("rest", [4.43e-6, 5.36e-6], ids=["below_5uA", "above_5uA"])
def test_restart_in_a_false_state_takes_the_run_length(rest):
    # one output rests in a false state to the end, above or below the ramp's 5 uA guard
    currents = [np.full_like(TIME, 10e-6)] * 3 + [np.full_like(TIME, rest)]
    seconds, notes = measure.restart_time(TIME, currents, [10e-6] * 4)
    assert seconds == pytest.approx(END)
    assert len(notes) == 1 and notes[0].startswith("output 4 ends at")


def test_restart_off_by_two_percent_has_not_started():
    seconds, notes = measure.restart_time(TIME, [np.full_like(TIME, 9.8e-6)] + [np.full_like(TIME, 10e-6)] * 3,
                                          [10e-6] * 4)
    assert seconds == pytest.approx(END)
    assert "output 1" in notes[0]


def test_restart_still_moving_has_not_started():
    seconds, notes = measure.restart_time(TIME, [starved(23e-6, tau=0.5e-6)] * 4, [10e-6] * 4)
    assert seconds == pytest.approx(END)
    assert len(notes) == 4


def test_restart_needs_a_running_reference():
    with pytest.raises(NoFigure, match="reference ramp"):
        measure.restart_time(TIME, [np.full_like(TIME, 10e-6)] * 4, [10e-6, 10e-6, 3e-6, 10e-6])
    with pytest.raises(NoFigure, match="3 reference currents"):
        measure.restart_time(TIME, [np.full_like(TIME, 10e-6)] * 4, [10e-6] * 3)


def restart_files(folder, bench, currents, reference=REFERENCE, core=None):
    """The ramp and the start; the core's own current follows output 1 unless given."""
    ramp = [delayed_exponential(3e-6, 1e-6, final) for final in reference]
    core = currents[0] if core is None else core
    write_raw(folder / "ramp.raw",
              [("time", TIME)] + [(f"i(isink{number})", current) for number, current in enumerate(ramp, 1)]
              + [("i(icore)", ramp[0])])
    write_raw(folder / f"{bench}.raw",
              [("time", FINE)] + [(f"i(isink{number})", current) for number, current in enumerate(currents, 1)]
              + [("i(icore)", core)])


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_figures(tmp_path, bench):
    # output 2 rises from 4.4 uA at 6 us to 9.6 uA, with a bump to 1.5 times that at 16 us
    bump = np.interp(FINE, [0, 15.5e-6, 16e-6, 16.5e-6, END], [0, 0, 0.5 * 9.6e-6, 0, 0])
    currents = [np.full_like(FINE, 10e-6), starved(6e-6, 9.6e-6, tau=1e-6, time=FINE) + bump,
                np.full_like(FINE, 10.1e-6), np.full_like(FINE, 10e-6)]
    restart_files(tmp_path, bench, currents)
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 90% of 9.6 uA from 4.4 uA is 1 us x ln(5.2 / 0.96) after 6 us
    assert values["startup_us"] == pytest.approx(6 + np.log(5.2 / 0.96), abs=0.005)
    assert values["iout_min_ua"] == pytest.approx(9.6, rel=1e-4)
    assert values["offset_pct"] == pytest.approx(0, abs=0.01)
    if bench == "deadzone":
        assert values["peak_ratio"] == pytest.approx(1.5, rel=1e-4)
        assert "peak ratio on output 2" in result.stderr
    else:
        assert "peak_ratio" not in values


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_stuck_reports_the_run_length(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(FINE, 5.36e-6)] * 4)
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(25)
    assert values["iout_min_ua"] == pytest.approx(5.36, rel=1e-4)
    assert values["offset_pct"] == pytest.approx(100 * (1 - 5.36 / 10.1), rel=1e-4)
    assert "not started within 25 us" in result.stderr
    if bench == "deadzone":
        # a stuck start still has a peak over the ramp's operating point: 5.36 over 9.6 uA
        assert values["peak_ratio"] == pytest.approx(5.36 / 9.6, rel=1e-4)
    else:
        assert "peak_ratio" not in values


def test_deadzone_on_a_coarse_step(tmp_path):
    restart_files(tmp_path, "deadzone", [np.full_like(FINE, value) for value in REFERENCE])
    plot = [("time", TIME)] + [(f"i(isink{number})", np.full_like(TIME, value))
                               for number, value in enumerate(REFERENCE, 1)]
    write_raw(tmp_path / "deadzone.raw", plot + [("i(icore)", np.full_like(TIME, REFERENCE[0]))])
    result = run_post("deadzone", tmp_path)
    assert result.returncode == 1
    assert "startup_us" in figures(result.stdout)
    assert "coarser than the 1 ns" in result.stderr


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_without_a_started_ramp_takes_the_run_length(tmp_path, bench):
    # the start itself sits at 10 uA, but the ramp's output 3 ends at 2 nA: no operating point
    restart_files(tmp_path, bench, [np.full_like(FINE, 10e-6)] * 4, reference=[10e-6, 10e-6, 2e-9, 10e-6])
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(25)
    assert values["core_startup_us"] == pytest.approx(25)
    assert "the ramp did not start" in result.stderr and "below 5 uA" in result.stderr
    assert "peak_ratio" not in values


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_with_a_started_ramp_keeps_its_own_time(tmp_path, bench):
    # the same start against a ramp that did start reads 0 us, so the run length above comes
    # from the ramp alone
    restart_files(tmp_path, bench, [np.full_like(FINE, 10e-6)] * 4, reference=[10e-6] * 4)
    values = figures(run_post(bench, tmp_path).stdout)
    assert values["startup_us"] == pytest.approx(0)


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_without_the_ramp(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(FINE, 10e-6)] * 4)
    (tmp_path / "ramp.raw").unlink()
    result = run_post(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("order", [1, -1])
def test_peak_over_reference_takes_the_worst_output(order):
    references = [10e-6, 8e-6][::order]
    currents = [np.full_like(FINE, 15e-6), np.full_like(FINE, 14e-6)][::order]
    worst = measure.peak_over_reference(FINE, currents, references)
    # 15 over 10 is 1.5, 14 over 8 is 1.75
    assert worst.value == pytest.approx(1.75)
    assert worst.output == (2 if order == 1 else 1)


def test_peak_over_reference_needs_a_reference_for_every_output():
    with pytest.raises(measure.NoFigure):
        measure.peak_over_reference(FINE, [np.full_like(FINE, 10e-6)] * 4, [10e-6] * 3)
    with pytest.raises(measure.NoFigure):
        measure.peak_over_reference(FINE, [np.full_like(FINE, 10e-6)] * 4, [10e-6, 0, 10e-6, 10e-6])
    with pytest.raises(measure.NoFigure):
        measure.peak_over_reference(TIME, [np.full_like(TIME, 10e-6)] * 4, [10e-6] * 4)


def test_final_window_is_the_end_of_the_run():
    assert measure.final_window(np.linspace(0, 40e-6, 101)) == pytest.approx((35e-6, 40e-6))
    assert measure.final_window(FINE) == pytest.approx((20e-6, 25e-6))


def test_restart_reads_the_end_of_a_longer_run():
    # 10 uA that still decays by 1.1% between 20 and 25 us and by 0.2% between 35 and 40 us
    time = np.linspace(0, 40e-6, 40001)
    current = 10e-6 * (1 + 0.3 * np.exp(-time / 8e-6))
    seconds, notes = measure.restart_time(time, [current] * 4, [10e-6] * 4)
    assert notes == [] and seconds == pytest.approx(0)
    seconds, notes = measure.restart_time(time[time <= 25e-6], [current[time <= 25e-6]] * 4, [10e-6] * 4)
    assert seconds == pytest.approx(25e-6) and len(notes) == 4


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_waits_for_the_core(tmp_path, bench):
    # the outputs sit at their reference from the start; the core rises from 4.4 uA at 6 us
    currents = [np.full_like(FINE, value) for value in REFERENCE]
    core = starved(6e-6, REFERENCE[0], tau=1e-6, time=FINE)
    restart_files(tmp_path, bench, currents, core=core)
    values = figures(run_post(bench, tmp_path).stdout)
    assert values["core_startup_us"] == pytest.approx(6 + np.log((REFERENCE[0] - 4.4e-6) / (0.1 * REFERENCE[0])), abs=0.005)
    assert values["startup_us"] == pytest.approx(values["core_startup_us"])


@pytest.mark.parametrize("bench", ["held", "deadzone"])
def test_restart_core_stuck_while_outputs_run(tmp_path, bench):
    restart_files(tmp_path, bench, [np.full_like(FINE, value) for value in REFERENCE],
                  core=np.full_like(FINE, 3e-6))
    result = run_post(bench, tmp_path)
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(25)
    assert values["core_startup_us"] == pytest.approx(25)
    assert "the core ends at 3 uA" in result.stderr


def test_restart_without_the_core_fails(tmp_path):
    restart_files(tmp_path, "held", [np.full_like(FINE, value) for value in REFERENCE])
    raw = (tmp_path / "held.raw").read_bytes()
    write_raw(tmp_path / "held.raw", [("time", FINE)] + [(f"i(isink{number})", np.full_like(FINE, value))
                                                         for number, value in enumerate(REFERENCE, 1)])
    result = run_post("held", tmp_path)
    assert result.returncode != 0
    assert "icore" in result.stderr


# CORRECTION START-UP FROM ITS STARVED STATES

def curvstart_files(folder, low, high):
    """The ramp and the two starts, each output rising from 4.4 uA to its reference at its own time."""
    restart_files(folder, "curvlow", [starved(low, value, time=FINE) for value in REFERENCE])
    write_raw(folder / "curvhigh.raw",
              [("time", FINE)] + [(f"i(isink{number})", starved(high, value, time=FINE))
                                  for number, value in enumerate(REFERENCE, 1)]
              + [("i(icore)", np.full_like(FINE, REFERENCE[0]))])


@pytest.mark.parametrize("low, high", [(6e-6, 2e-6), (2e-6, 6e-6)])
def test_curvstart_takes_the_slower_state(tmp_path, low, high):
    curvstart_files(tmp_path, low, high)
    result = run_post("curvstart", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 90% of a reference F from 4.4 uA takes 1 us x ln((F - 4.4) / 0.1 F) after the later start,
    # 6 us; output 3 at 10.1 uA takes the longest, ln(5.7 / 1.01)
    assert values["startup_us"] == pytest.approx(6 + np.log(5.7 / 1.01), abs=0.005)
    assert values["offset_pct"] == pytest.approx(0, abs=0.01)


def test_curvstart_stuck_in_one_state(tmp_path):
    curvstart_files(tmp_path, 2e-6, 2e-6)
    write_raw(tmp_path / "curvhigh.raw",
              [("time", FINE)] + [(f"i(isink{number})", np.full_like(FINE, 9.0e-6)) for number in range(1, 5)]
              + [("i(icore)", np.full_like(FINE, REFERENCE[0]))])
    result = run_post("curvstart", tmp_path)
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(25)
    assert values["iout_min_ua"] == pytest.approx(9.0, rel=1e-4)
    assert "o2 at vdd" in result.stderr


def test_curvstart_without_one_state_fails(tmp_path):
    curvstart_files(tmp_path, 2e-6, 2e-6)
    (tmp_path / "curvhigh.raw").unlink()
    result = run_post("curvstart", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
