import itertools

import numpy as np
import pytest

from vieref import measure
from vieref.measure import NoFigure

TEMPERATURE = np.arange(-40.0, 126.0, 5.0)
SUPPLY = np.linspace(1.62, 1.98, 19)
SINK = np.linspace(0.4, 1.4, 51)


def linear_in_temperature(slope_ppm, nominal=10e-6):
    return nominal * (1 + slope_ppm * 1e-6 * (TEMPERATURE - 27))


def parabola(x, vertex, curvature, nominal=10e-6):
    return nominal * (1 - curvature * (x - vertex) ** 2)


# DRIFT

def test_drift_of_linear_current_is_exact():
    worst = measure.drift_ppm(TEMPERATURE, [linear_in_temperature(100)] * 4)
    assert worst.value == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_drift_takes_worst_output(order):
    slopes = [40, 100, -150, 70]
    currents = [linear_in_temperature(slopes[index]) for index in order]
    worst = measure.drift_ppm(TEMPERATURE, currents)
    assert worst.value == pytest.approx(150, rel=1e-9)
    assert worst.output == order.index(2) + 1


@pytest.mark.parametrize("descending", [False, True])
def test_drift_of_parabola(descending):
    # vertex at 60 C, so the maximum is there and the minimum at -40 C (4% down)
    current = parabola(TEMPERATURE, 60, 4e-6)
    nominal = 0.6 * parabola(25, 60, 4e-6) + 0.4 * parabola(30, 60, 4e-6)  # linear between grid points
    expected = 0.04 * 10e-6 / (nominal * 165) * 1e6
    temperature = TEMPERATURE[::-1] if descending else TEMPERATURE
    currents = [current[::-1] if descending else current] * 4
    assert measure.drift_ppm(temperature, currents).value == pytest.approx(expected, rel=1e-9)


def test_drift_interpolates_nominal_temperature():
    # I(27 C) interpolated between 25 and 30 C is 10 uA exactly for a linear current
    current = linear_in_temperature(500)
    assert measure.drift_ppm(TEMPERATURE, [current] * 4).value == pytest.approx(500, rel=1e-9)
    assert 27 not in TEMPERATURE


@pytest.mark.parametrize("temperature", [np.arange(-40.0, 121.0, 5.0), np.arange(-35.0, 126.0, 5.0),
                                         np.arange(-40.0, 126.0, 15.0)])
def test_drift_needs_whole_sweep(temperature):
    current = 10e-6 * np.ones_like(temperature)
    with pytest.raises(NoFigure):
        measure.drift_ppm(temperature, [current] * 4)


@pytest.mark.parametrize("nominal", [4.9e-6, 20.5e-6, 0.0, -10e-6])
def test_drift_guard(nominal):
    currents = [linear_in_temperature(50)] * 3 + [linear_in_temperature(50, nominal)]
    with pytest.raises(NoFigure, match="output 4"):
        measure.drift_ppm(TEMPERATURE, currents)


def test_drift_rejects_nan():
    current = linear_in_temperature(50)
    current[5] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.drift_ppm(TEMPERATURE, [current] * 4)


# LINE

def test_line_of_linear_current_is_exact():
    current = 10e-6 * (1 + 0.005 * (SUPPLY - 1.8))
    assert measure.line_pct_per_v(SUPPLY, [current] * 4).value == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
@pytest.mark.parametrize("descending", [False, True])
def test_line_takes_worst_output(order, descending):
    slopes = [0.002, -0.008, 0.004, 0.001]
    currents = [10e-6 * (1 + slopes[index] * (SUPPLY - 1.8)) for index in order]
    supply = SUPPLY
    if descending:
        supply, currents = supply[::-1], [current[::-1] for current in currents]
    worst = measure.line_pct_per_v(supply, currents)
    assert worst.value == pytest.approx(0.8, rel=1e-9)
    assert worst.output == order.index(1) + 1


def test_line_guard_and_span():
    with pytest.raises(NoFigure, match="1.8 V"):
        measure.line_pct_per_v(SUPPLY, [np.full(SUPPLY.size, 25e-6)] * 4)
    short = np.linspace(1.7, 1.98, 10)
    with pytest.raises(NoFigure, match="short"):
        measure.line_pct_per_v(short, [np.full(short.size, 10e-6)] * 4)


# COMPLIANCE

@pytest.mark.parametrize("descending", [False, True])
def test_deviation_of_parabola(descending):
    # peak at 0.9 V and 2% down at both ends
    current = parabola(SINK, 0.9, 0.08)
    voltage = SINK[::-1] if descending else SINK
    current = current[::-1] if descending else current
    worst = measure.deviation_pct([(voltage, current)] * 4)
    assert worst.value == pytest.approx(0.08 * 0.5 ** 2 * 100, rel=1e-9)


@pytest.mark.parametrize("descending", [False, True])
def test_deviation_of_offset_parabola(descending):
    # vertex at 1.0 V, so I(0.9 V) lies on the slope and the worst point is at 0.4 V
    current = parabola(SINK, 1.0, 0.05)
    nominal = parabola(0.9, 1.0, 0.05)
    expected = abs(parabola(0.4, 1.0, 0.05) / nominal - 1) * 100
    voltage = SINK[::-1] if descending else SINK
    current = current[::-1] if descending else current
    assert measure.deviation_pct([(voltage, current)] * 4).value == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_deviation_takes_worst_sink(order):
    curvatures = [0.01, 0.03, 0.02, 0.005]
    sweeps = [(SINK, parabola(SINK, 0.9, curvatures[index])) for index in order]
    worst = measure.deviation_pct(sweeps)
    assert worst.value == pytest.approx(0.03 * 0.25 * 100, rel=1e-9)
    assert worst.output == order.index(1) + 1


@pytest.mark.parametrize("descending", [False, True])
def test_deviation_over_the_wide_range(descending):
    # vertex at 0.9 V: 0.5 V to the narrow range's ends, 0.8 V to the wide range's top
    voltage = np.linspace(0.4, 1.7, 27)
    current = parabola(voltage, 0.9, 0.02)
    if descending:
        voltage, current = voltage[::-1], current[::-1]
    sweeps = [(voltage, current)] * 4
    assert measure.deviation_pct(sweeps).value == pytest.approx(0.02 * 0.25 * 100, rel=1e-9)
    assert measure.deviation_pct(sweeps, measure.SINK_RANGE_WIDE).value == pytest.approx(0.02 * 0.64 * 100, rel=1e-9)
    with pytest.raises(NoFigure, match="short"):
        measure.deviation_pct([(SINK, parabola(SINK, 0.9, 0.02))] * 4, measure.SINK_RANGE_WIDE)


def test_deviation_guard_and_span():
    good = (SINK, np.full(SINK.size, 10e-6))
    with pytest.raises(NoFigure, match="sink 3"):
        measure.deviation_pct([good, good, (SINK, np.full(SINK.size, 3e-6)), good])
    short = np.linspace(0.4, 1.2, 41)
    with pytest.raises(NoFigure, match="short"):
        measure.deviation_pct([good, (short, np.full(short.size, 10e-6)), good, good])


# SUPPLY REJECTION

def test_psrr_known_ratio():
    frequency = np.logspace(3, 7, 41)
    dc = np.array([10e-6, 10e-6, 10e-6, 10e-6])
    ripple = np.full((4, 41), 1e-7 * (1 + 0.5j))  # |i| / I = 1.118%
    worst = measure.psrr_db(frequency, ripple, dc)
    assert worst.value == pytest.approx(-20 * np.log10(abs(1e-7 * (1 + 0.5j)) / 10e-6), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_psrr_takes_least_rejection(order):
    frequency = np.array([1e5])
    amplitudes = [1e-8, 1e-6, 1e-7, 1e-9]  # 60, 20, 40 and 80 dB
    ripple = np.array([[amplitudes[index]] for index in order], dtype=complex)
    worst = measure.psrr_db(frequency, ripple, np.full(4, 10e-6))
    assert worst.value == pytest.approx(20, rel=1e-9)
    assert worst.output == order.index(1) + 1


def test_psrr_interpolates_between_points():
    # a 20 dB/decade rise is a straight line in log-log
    frequency = np.array([3e4, 3e5])
    ripple = np.tile(1e-8 * frequency / 1e5, (4, 1)).astype(complex)
    worst = measure.psrr_db(frequency, ripple, np.full(4, 10e-6))
    assert worst.value == pytest.approx(60, rel=1e-9)


def test_psrr_guards():
    frequency = np.logspace(3, 7, 41)
    ripple = np.full((4, 41), 1e-7, dtype=complex)
    with pytest.raises(NoFigure, match="output 2"):
        measure.psrr_db(frequency, ripple, [10e-6, 30e-6, 10e-6, 10e-6])
    with pytest.raises(NoFigure, match="misses"):
        measure.psrr_db(frequency[:15], ripple[:, :15], np.full(4, 10e-6))
    ripple[2, 20] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.psrr_db(frequency, ripple, np.full(4, 10e-6))


# TIME-WEIGHTED MEAN

def test_window_mean_weights_by_time():
    # dense samples on a short 20 uA plateau would pull a plain average up to about 19 uA
    time = np.concatenate([np.linspace(0, 75e-6, 10), np.linspace(75e-6, 79e-6, 3)[1:],
                           np.linspace(79.001e-6, 80e-6, 200)])
    current = np.where(time > 79e-6, 20e-6, 10e-6)
    expected = (10e-6 * 4e-6 + 0.5 * (10e-6 + 20e-6) * 1e-9 + 20e-6 * 0.999e-6) / 5e-6
    assert measure.window_mean(time, current, 75e-6, 80e-6) == pytest.approx(expected, rel=1e-9)
    assert np.mean(current[time >= 75e-6]) > 19e-6


# SUPPLY REJECTION OVER THE BAND

# as ngspice's dec 10 from 1 kHz, whose last point lies a hair above 10 MHz
BAND = np.logspace(3, 7, 41) * (1 + np.linspace(0, 2e-15, 41))


def resonance(peak, at, frequency=BAND, floor=1e-9):
    """|i| rising to peak at the frequency at, a factor of 10 a decade either side."""
    return np.maximum(floor, peak * 10.0 ** -np.abs(np.log10(frequency / at))).astype(complex)


def test_psrr_min_of_a_flat_curve():
    # 1 nA a volt on 10 uA rejects by 80 dB
    worst = measure.psrr_min_db(BAND, np.full((4, BAND.size), 1e-9 + 0j), np.full(4, 10e-6))
    assert worst.value == pytest.approx(80, rel=1e-9)


def test_psrr_min_finds_the_resonance():
    ripple = np.array([resonance(1e-6, 1e6 * 10 ** (-0.1 * number)) for number in range(4)])
    ripple[1] = resonance(2e-6, 10 ** 5.5)
    worst = measure.psrr_min_db(BAND, ripple, np.full(4, 10e-6))
    assert worst.value == pytest.approx(-20 * np.log10(2e-6 / 10e-6), rel=1e-9)
    assert worst.output == 2
    assert worst.frequency == pytest.approx(10 ** 5.5, rel=1e-9)
    assert measure.psrr_db(BAND, ripple, np.full(4, 10e-6)).value > worst.value


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
@pytest.mark.parametrize("descending", [False, True])
def test_psrr_min_takes_the_worst_output(order, descending):
    # 40, 20, 30 and 60 dB at 10 kHz, 1 MHz, 100 kHz and flat
    curves = [resonance(1e-7, 1e4), resonance(1e-6, 1e6), resonance(10 ** -6.5, 1e5),
              np.full(BAND.size, 1e-8 + 0j)]
    ripple = np.array([curves[index] for index in order])
    frequency = BAND
    if descending:
        frequency, ripple = frequency[::-1], ripple[:, ::-1]
    worst = measure.psrr_min_db(frequency, ripple, np.full(4, 10e-6))
    assert worst.value == pytest.approx(20, rel=1e-9)
    assert worst.output == order.index(1) + 1
    assert worst.frequency == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("outside, edge", [(1e2, 1e3), (1e8, 1e7)])
def test_psrr_min_leaves_out_the_sweep_beyond_the_band(outside, edge):
    # -20 dB a decade outside the band, 0 dB at its edge
    frequency = np.logspace(2, 8, 61)
    ripple = np.full((4, frequency.size), 1e-9 + 0j)
    ripple[2] = resonance(1e-4, outside, frequency)
    worst = measure.psrr_min_db(frequency, ripple, np.full(4, 10e-6))
    assert worst.value == pytest.approx(0, abs=1e-9)
    assert worst.frequency == pytest.approx(edge, rel=1e-9)
    assert worst.output == 3


def test_psrr_min_guards():
    ripple = np.full((4, BAND.size), 1e-7 + 0j)
    with pytest.raises(NoFigure, match="output 3"):
        measure.psrr_min_db(BAND, ripple, [10e-6, 10e-6, 4e-6, 10e-6])
    with pytest.raises(NoFigure, match="misses 1000 to 1e\\+07"):
        measure.psrr_min_db(BAND[:-1], ripple[:, :-1], np.full(4, 10e-6))
    with pytest.raises(NoFigure, match="misses"):
        measure.psrr_min_db(BAND[1:], ripple[:, 1:], np.full(4, 10e-6))
    with pytest.raises(NoFigure, match="3 AC outputs"):
        measure.psrr_min_db(BAND, ripple[:3], np.full(4, 10e-6))
    ripple[3, 7] = 0
    with pytest.raises(NoFigure, match="output 4 has no AC current"):
        measure.psrr_min_db(BAND, ripple, np.full(4, 10e-6))
    ripple[3, 7] = np.nan
    with pytest.raises(NoFigure, match="NaN"):
        measure.psrr_min_db(BAND, ripple, np.full(4, 10e-6))


# OPERATING POINT AGAINST THE SETTLED TRANSIENT

SETTLED = np.array([10e-6, 9.9e-6, 10.1e-6, 10.05e-6])


def test_operating_match_known_offset():
    dc = SETTLED * np.array([1, 1, 1 + 6e-4, 1])
    worst = measure.operating_match(dc, SETTLED, "-40 C")
    assert worst.value == pytest.approx(0.06, rel=1e-6)
    assert worst.output == 3


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_operating_match_takes_worst_sink(order):
    offsets = np.array([2e-4, -7e-4, 5e-4, 0.0])[list(order)]
    worst = measure.operating_match(SETTLED * (1 + offsets), SETTLED, "the operating point")
    assert worst.value == pytest.approx(0.07, rel=1e-6)
    assert worst.output == order.index(1) + 1


@pytest.mark.parametrize("swapped", [False, True])
def test_operating_match_over_points(swapped):
    # sink 4 is 0.05% off at the first point, sink 2 0.08% off at the last
    dc = np.tile(SETTLED[:, None], (1, 3))
    dc[3, 0] *= 1.0005
    dc[1, 2] *= 0.9992
    labels = ["0.4 V", "0.9 V", "1.4 V"]
    if swapped:
        dc, labels = dc[:, ::-1], labels[::-1]
    worst = measure.operating_match(dc, SETTLED, labels)
    assert worst.value == pytest.approx(0.08, rel=1e-6)
    assert worst.output == 2


def test_operating_match_fails_with_sink_values_and_place():
    dc = SETTLED.copy()
    dc[1] = 9.62e-6
    with pytest.raises(NoFigure, match=r"sink 2 reads 9\.62 uA at sink 4 swept to 0\.4 V and 9\.9 uA"):
        measure.operating_match(dc, SETTLED, "sink 4 swept to 0.4 V")


def test_operating_match_just_outside():
    with pytest.raises(NoFigure, match="sink 1"):
        measure.operating_match(SETTLED * np.array([1.0011, 1, 1, 1]), SETTLED, "-40 C")
    assert measure.operating_match(SETTLED * np.array([1.0009, 1, 1, 1]), SETTLED, "-40 C").output == 1


def test_operating_match_leaves_out_the_swept_sink():
    dc = np.tile(SETTLED[:, None], (1, 2))
    dc[3] *= 1.2
    worst = measure.operating_match(dc, SETTLED, ["0.4 V", "1.7 V"], sinks=[1, 2, 3])
    assert worst.value == 0
    with pytest.raises(NoFigure, match="sink 4"):
        measure.operating_match(dc, SETTLED, ["0.4 V", "1.7 V"])


@pytest.mark.parametrize("dc, settled, where, sinks", [
    (SETTLED[:3], SETTLED, "x", None),
    (np.array([]), SETTLED, "x", None),
    (SETTLED * np.array([1, np.nan, 1, 1]), SETTLED, "x", None),
    (SETTLED, SETTLED * np.array([1, 1, 0, 1]), "x", None),
    (np.tile(SETTLED[:, None], (1, 3)), SETTLED, ["a", "b"], None),
    (SETTLED, SETTLED, "x", [0, 1]),
    (SETTLED, SETTLED, "x", [5]),
    (SETTLED, SETTLED, "x", []),
])
def test_operating_match_rejects_bad_input(dc, settled, where, sinks):
    with pytest.raises(NoFigure):
        measure.operating_match(dc, settled, where, sinks)


def settling(final, time=np.linspace(0, 80e-6, 801), tau=5e-6):
    return final * (1 - np.exp(-time / tau))


def test_settled_state_known_means():
    time = np.linspace(0, 80e-6, 801)
    means = measure.settled_state(time, [settling(value, time) for value in SETTLED])
    assert means == pytest.approx(SETTLED, rel=1e-6)


@pytest.mark.parametrize("output", [0, 3])
def test_settled_state_needs_a_still_end(output):
    time = np.linspace(0, 80e-6, 801)
    currents = [settling(value, time) for value in SETTLED]
    currents[output] = settling(SETTLED[output], time, tau=20e-6)
    with pytest.raises(NoFigure, match=f"output {output + 1} still moves"):
        measure.settled_state(time, currents)


@pytest.mark.parametrize("time, final", [
    (np.linspace(0, 60e-6, 601), 10e-6),  # ends before the window
    (np.linspace(0, 80e-6, 801), 1e-9),  # reference not running
    (np.linspace(0, 80e-6, 801), np.nan),
])
def test_settled_state_rejects_bad_runs(time, final):
    with pytest.raises(NoFigure):
        measure.settled_state(time, [settling(final, time)] * 4)
