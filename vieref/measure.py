from typing import NamedTuple

import numpy as np


class NoFigure(Exception):
    """A guard failed, or the data cannot give the figure."""


class Worst(NamedTuple):
    value: float
    output: int  # 1 to 4, or the sweep's number for compliance


class Rejection(NamedTuple):
    value: float  # dB
    output: int
    frequency: float  # Hz


class Step(NamedTuple):
    value: float  # %
    output: int
    edge: str  # "up" or "down"


class Crossings(NamedTuple):
    down: float  # s, the falling supply passes DIP_HEADROOM
    up: float  # s, the returning supply passes it


OPERATING_RANGE = (5e-6, 20e-6)  # A, every output at the bench's operating point
SETTLED = (20e-6, 25e-6)  # s, window of the final values, at the settling row's limit
RAMP_START = 0.0
PEAK_STEP = 1e-9  # s, largest time step at which a peak counts as resolved
STARTUP_LEVEL = 0.9
STARTUP_MIN_FINAL = 5e-6
STARTUP_MAX_RIPPLE = 0.01
SETTLE_BAND = 0.01

TEMP_RANGE = (-40.0, 125.0)
TEMP_STEP = 5.0
TEMP_NOMINAL = 27.0
SUPPLY_RANGE = (1.62, 1.98)
SUPPLY_NOMINAL = 1.8
SINK_RANGE = (0.4, 1.4)
SINK_RANGE_WIDE = (0.4, 1.7)  # V, reached at a 1.98 V supply
SINK_NOMINAL = 0.9
PSRR_FREQUENCY = 100e3
PSRR_BAND = (1e3, 10e6)  # Hz

STEP_EDGES = (40e-6, 60e-6)  # s, supply up by STEP_SIZE, then back down
STEP_END = 80e-6
STEP_SIZE = 0.05  # V
STEP_BASELINE = (30e-6, 40e-6)  # s
STEP_MAX_RIPPLE = 1e-3

DIP_EDGES = (25e-6, 36e-6)  # s, the supply starts down, then starts back up
DIP_END = 50e-6
DIP_LOW = 1.0  # V
DIP_HEADROOM = 1.6  # V, below it the loop cannot regulate
DIP_BASELINE = SETTLED
DIP_SETTLED = (45e-6, 50e-6)
OPERATING_MATCH = 1e-3  # DC sink against the settled transient of the same deck
SETTLED_STILL = 1e-4  # ripple of the settled transient over OPERATING_SETTLED
OPERATING_SETTLED = (75e-6, 80e-6)  # s, the DC benches' own settled transients run to 80 us


# CHECKS

def _finite(label, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise NoFigure(f"{label}: data holds NaN or infinity")


def _outputs(currents):
    array = np.atleast_2d(np.asarray(currents, dtype=float))
    if array.size == 0:
        raise NoFigure("no output data")
    return array


def check_operating(currents, where):
    """Every output current (A, positive into the sink) must lie inside OPERATING_RANGE."""
    low, high = OPERATING_RANGE
    currents = np.atleast_1d(np.asarray(currents, dtype=float))
    _finite(where, currents)
    for number, current in enumerate(currents, start=1):
        if not low <= current <= high:
            raise NoFigure(f"output {number} carries {current * 1e6:.4g} uA at {where}, "
                           f"outside {low * 1e6:g} to {high * 1e6:g} uA")


def _worst(values, largest=True):
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(values) if largest else np.argmin(values))
    return Worst(float(values[index]), index + 1)


# TIME WINDOWS

def _check_time(time, stop):
    time = np.asarray(time, dtype=float)
    _finite("time", time)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise NoFigure("time is not an increasing scale")
    if time[0] > RAMP_START or time[-1] < stop * (1 - 1e-9):
        raise NoFigure(f"transient spans {time[0]:.3g} to {time[-1]:.3g} s, short of {RAMP_START:g} to {stop:g} s")
    return time


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return times, samples


def window_mean(time, values, start=SETTLED[0], stop=SETTLED[1]):
    """Time-weighted mean over [start, stop], since ngspice steps are uneven."""
    time = _check_time(time, stop)
    values = np.asarray(values, dtype=float)
    _finite("waveform", values)
    times, samples = _window(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (stop - start))


def window_ripple(time, values, start=SETTLED[0], stop=SETTLED[1]):
    """(max - min) / mean over [start, stop]."""
    time = _check_time(time, stop)
    values = np.asarray(values, dtype=float)
    times, samples = _window(time, values, start, stop)
    mean = window_mean(time, values, start, stop)
    return float((samples.max() - samples.min()) / mean)


def last_crossing(time, values, level):
    """Time of the last crossing of level in either direction, linearly interpolated, or None."""
    above = values >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        return None
    index = edges[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# TRANSIENT

def settled_means(time, waveforms):
    return [window_mean(time, waveform) for waveform in _outputs(waveforms)]


def _started(time, currents):
    """Each output's settled mean, once every output has ended as a started reference.

    No figure unless every final value is at least STARTUP_MIN_FINAL and every output varies
    by less than STARTUP_MAX_RIPPLE over the settled window.
    """
    finals = []
    for number, current in enumerate(currents, start=1):
        final = window_mean(time, current)
        if final < STARTUP_MIN_FINAL:
            raise NoFigure(f"output {number} ends at {final * 1e6:.4g} uA, below {STARTUP_MIN_FINAL * 1e6:g} uA")
        ripple = window_ripple(time, current)
        if ripple >= STARTUP_MAX_RIPPLE:
            raise NoFigure(f"output {number} still moves by {ripple * 100:.3g}% over the settled window")
        finals.append(final)
    return finals


def startup_time(time, currents):
    """Seconds from the start of the supply ramp to the last 90% crossing of the slowest output.

    Each output's final value is its settled mean, and the outputs must have started (_started).
    """
    time = _check_time(time, SETTLED[1])
    currents = _outputs(currents)
    _finite("sink currents", currents)

    crossings = []
    for number, (current, final) in enumerate(zip(currents, _started(time, currents)), start=1):
        crossing = last_crossing(time, current, STARTUP_LEVEL * final)
        if crossing is None:
            raise NoFigure(f"output {number} never crosses {STARTUP_LEVEL:.0%} of its final value")
        crossings.append(crossing)
    return max(crossings) - RAMP_START


def settle_time(time, currents):
    """Seconds from the start of the supply ramp until every output stays within SETTLE_BAND of its final value.

    The final values and their guards are those of startup_time. Each output's time is its last
    exit from the band, linearly interpolated.
    """
    time = _check_time(time, SETTLED[1])
    currents = _outputs(currents)
    _finite("sink currents", currents)

    times = []
    for current, final in zip(currents, _started(time, currents)):
        deviation = current / final - 1
        outside = np.flatnonzero(np.abs(deviation) > SETTLE_BAND)
        if outside.size == 0:
            times.append(RAMP_START)
            continue
        index = outside[-1]
        level = np.copysign(SETTLE_BAND, deviation[index])
        fraction = (level - deviation[index]) / (deviation[index + 1] - deviation[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return max(times) - RAMP_START


def peak(time, currents):
    """Highest value of any output from the start of the supply ramp on."""
    time = _check_time(time, SETTLED[1])
    currents = _outputs(currents)
    _finite("sink currents", currents)
    return _worst(currents[:, time >= RAMP_START].max(axis=1))


def check_resolution(time, start, stop, step=PEAK_STEP):
    """No figure unless every time step that overlaps [start, stop] is at most step long."""
    time = np.asarray(time, dtype=float)
    widths = np.diff(time)
    overlapping = (time[1:] > start) & (time[:-1] < stop)
    if not np.any(overlapping):
        raise NoFigure(f"no time step between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    widest = int(np.argmax(np.where(overlapping, widths, -np.inf)))
    if widths[widest] > step * (1 + 1e-6):
        raise NoFigure(f"a time step of {widths[widest] * 1e9:.4g} ns at {time[widest] * 1e6:.6g} us is coarser "
                       f"than the {step * 1e9:g} ns that resolves a peak")


def _peaks_over(time, currents, references, start, stop):
    """Each output's highest and lowest value over [start, stop], divided by its reference."""
    highest, lowest = [], []
    for current, reference in zip(currents, references):
        _, samples = _window(time, current, start, stop)
        highest.append(samples.max() / reference)
        lowest.append(samples.min() / reference)
    return highest, lowest


def peak_ratio(time, currents, start=RAMP_START):
    """Highest value of each output from start on over its own settled mean, for the output that peaks most.

    The outputs must have started (_started), and the run must step by at most PEAK_STEP from start on.
    """
    time = _check_time(time, SETTLED[1])
    currents = _outputs(currents)
    _finite("sink currents", currents)
    check_resolution(time, start, time[-1])
    highest, _ = _peaks_over(time, currents, _started(time, currents), start, time[-1])
    return _worst(highest)


def final_window(time):
    """The last stretch of a run, as long as SETTLED, over which a start's final values are read."""
    end = float(np.asarray(time, dtype=float)[-1])
    return end - (SETTLED[1] - SETTLED[0]), end


def _against_reference(time, currents, reference):
    """The time, the currents and the ramp's reference currents, checked against each other."""
    time = _check_time(time, SETTLED[1])
    currents = _outputs(currents)
    reference = np.atleast_1d(np.asarray(reference, dtype=float))
    _finite("sink currents", currents, reference)
    if reference.size != currents.shape[0]:
        raise NoFigure(f"{reference.size} reference currents for {currents.shape[0]} outputs")
    check_operating(reference, "the reference ramp's end")
    return time, currents, reference


def peak_over_reference(time, currents, reference, start=RAMP_START):
    """Highest value of each output from start on over its reference current, for the output that peaks most.

    reference holds the operating point that the same circuit reaches after a ramp, so the figure
    exists also for a start that never settles. The run must step by at most PEAK_STEP from start on.
    """
    time, currents, reference = _against_reference(time, currents, reference)
    check_resolution(time, start, time[-1])
    highest, _ = _peaks_over(time, currents, reference, start, time[-1])
    return _worst(highest)


def restart_time(time, currents, reference):
    """Start-up from a held supply against the operating point that a ramp reaches.

    reference holds each output's settled current after the ramp. An output has started once
    it ends within STARTUP_MAX_RIPPLE of its reference and is settled; its time is its last
    crossing of 90% of the reference, or the first point if it never was below. An output
    that has not started by the end of the run is given the run's length, a lower bound
    that fails any shorter limit, and is named in the notes. Returns (seconds, notes).
    """
    time, currents, reference = _against_reference(time, currents, reference)

    window = final_window(time)
    times, notes = [], []
    for number, (current, target) in enumerate(zip(currents, reference), start=1):
        final = window_mean(time, current, *window)
        offset = abs(final / target - 1)
        ripple = window_ripple(time, current, *window)
        if offset >= STARTUP_MAX_RIPPLE or ripple >= STARTUP_MAX_RIPPLE:
            notes.append(f"output {number} ends at {final * 1e6:.4g} uA, {offset * 100:.3g}% from its "
                         f"{target * 1e6:.4g} uA after a ramp, moving by {ripple * 100:.3g}%: "
                         f"not started within {time[-1] * 1e6:g} us")
            times.append(time[-1])
            continue
        crossing = last_crossing(time, current, STARTUP_LEVEL * target)
        times.append(time[0] if crossing is None else crossing)
    return max(times) - RAMP_START, notes


# SWEEPS

def _sweep(scale, currents, low, high, max_step=None, label="sweep"):
    """Sort a DC sweep ascending, check that it spans [low, high], and keep the points inside."""
    scale = np.real(np.asarray(scale)).astype(float)
    currents = _outputs(np.real(np.asarray(currents)))
    _finite(label, scale, currents)
    if currents.shape[1] != scale.size:
        raise NoFigure(f"{label}: {currents.shape[1]} values for {scale.size} sweep points")

    order = np.argsort(scale, kind="stable")
    scale = scale[order]
    currents = currents[:, order]
    tolerance = 1e-6 * (high - low)
    if scale.size < 3 or scale[0] > low + tolerance or scale[-1] < high - tolerance:
        raise NoFigure(f"{label} spans {scale[0]:.4g} to {scale[-1]:.4g}, short of {low:g} to {high:g}")

    inside = (scale >= low - tolerance) & (scale <= high + tolerance)
    scale = scale[inside]
    currents = currents[:, inside]
    if max_step is not None and np.diff(scale).max() > max_step + tolerance:
        raise NoFigure(f"{label} steps by up to {np.diff(scale).max():.4g}, coarser than {max_step:g}")
    return scale, currents


def drift_ppm(temperature, currents):
    """Box drift (Imax - Imin) / (I(27 C) x 165 C), in ppm/C, for the worst output."""
    low, high = TEMP_RANGE
    temperature, currents = _sweep(temperature, currents, low, high, TEMP_STEP, "temperature sweep")
    nominal = np.array([np.interp(TEMP_NOMINAL, temperature, current) for current in currents])
    check_operating(nominal, f"{TEMP_NOMINAL:g} C")
    drifts = (currents.max(axis=1) - currents.min(axis=1)) / (nominal * (high - low)) * 1e6
    return _worst(drifts)


def line_pct_per_v(supply, currents):
    """(Imax - Imin) / I(1.8 V) / 0.36 V, in %/V, for the worst output."""
    low, high = SUPPLY_RANGE
    supply, currents = _sweep(supply, currents, low, high, label="supply sweep")
    nominal = np.array([np.interp(SUPPLY_NOMINAL, supply, current) for current in currents])
    check_operating(nominal, f"{SUPPLY_NOMINAL:g} V supply")
    lines = (currents.max(axis=1) - currents.min(axis=1)) / (nominal * (high - low)) * 100
    return _worst(lines)


def deviation_pct(sweeps, span=SINK_RANGE):
    """Largest |I(V) / I(0.9 V) - 1| in percent over span, for the worst sink.

    sweeps holds one (output voltage, sink current) pair for each swept sink.
    """
    if not sweeps:
        raise NoFigure("no compliance sweeps")
    deviations = []
    low, high = span
    for number, (voltage, current) in enumerate(sweeps, start=1):
        voltage, current = _sweep(voltage, current, low, high, label=f"sink {number} output sweep")
        nominal = np.interp(SINK_NOMINAL, voltage, current[0])
        if not OPERATING_RANGE[0] <= nominal <= OPERATING_RANGE[1]:
            raise NoFigure(f"sink {number} carries {nominal * 1e6:.4g} uA at {SINK_NOMINAL:g} V, "
                           f"outside {OPERATING_RANGE[0] * 1e6:g} to {OPERATING_RANGE[1] * 1e6:g} uA")
        deviations.append(np.max(np.abs(current[0] / nominal - 1)) * 100)
    return _worst(deviations)


# SUPPLY REJECTION

def _ripple(frequency, ripple_currents, dc_currents):
    """Frequency ascending, the magnitude of each output's ripple current on it, and the DC currents."""
    check_operating(dc_currents, "the operating point")
    dc_currents = np.asarray(dc_currents, dtype=float)
    frequency = np.real(np.asarray(frequency)).astype(float)
    ripple = np.atleast_2d(np.asarray(ripple_currents))
    _finite("supply rejection", frequency, ripple)
    if ripple.shape != (dc_currents.size, frequency.size):
        raise NoFigure(f"{ripple.shape[0]} AC outputs for {dc_currents.size} DC outputs")

    order = np.argsort(frequency)
    return frequency[order], np.abs(ripple[:, order]), dc_currents


def psrr_db(frequency, ripple_currents, dc_currents, at=PSRR_FREQUENCY):
    """-20 log10(|i_out| / I_out) for 1 V of supply ripple, for the output with the least rejection."""
    frequency, magnitude, dc_currents = _ripple(frequency, ripple_currents, dc_currents)
    exact = np.flatnonzero(np.abs(frequency - at) <= 1e-6 * at)
    if exact.size:
        amplitude = magnitude[:, exact[0]]
    elif frequency[0] < at < frequency[-1] and frequency[0] > 0:
        with np.errstate(divide="ignore"):
            amplitude = np.exp([np.interp(np.log(at), np.log(frequency), np.log(row)) for row in magnitude])
    else:
        raise NoFigure(f"AC sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {at:g} Hz")
    if np.any(amplitude <= 0):
        raise NoFigure(f"an output has no AC current at {at:g} Hz")
    return _worst(-20 * np.log10(amplitude / dc_currents), largest=False)


def psrr_min_db(frequency, ripple_currents, dc_currents, band=PSRR_BAND):
    """Least rejection, as psrr_db gives it, at any point of the sweep inside band and on any output."""
    frequency, magnitude, dc_currents = _ripple(frequency, ripple_currents, dc_currents)
    low, high = band
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise NoFigure(f"AC sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    frequency, magnitude = frequency[inside], magnitude[:, inside]
    for number, row in enumerate(magnitude, start=1):
        if np.any(row <= 0):
            raise NoFigure(f"output {number} has no AC current at {frequency[np.argmax(row <= 0)]:.4g} Hz")

    rejection = -20 * np.log10(magnitude / dc_currents[:, None])
    output, point = np.unravel_index(np.argmin(rejection), rejection.shape)
    return Rejection(float(rejection[output, point]), int(output) + 1, float(frequency[point]))


# SUPPLY STEP

def _check_supply_step(time, supply):
    """The supply must rise by STEP_SIZE between the edges and come back to its level before them."""
    before = window_mean(time, supply, *STEP_BASELINE)
    held = np.interp(STEP_EDGES[1], time, supply) - before
    after = np.interp(STEP_END, time, supply) - before
    tolerance = 0.02 * STEP_SIZE
    if abs(held - STEP_SIZE) > tolerance or abs(after) > tolerance:
        raise NoFigure(f"the supply moves by {held * 1e3:.4g} mV and then ends {after * 1e3:.4g} mV from its "
                       f"level, not {STEP_SIZE * 1e3:g} mV up and back")


def step_pct(time, currents, supply):
    """Largest |I / I(first edge) - 1| in percent after either supply edge, for the worst output and edge.

    Each output must carry an operating current and be settled over STEP_BASELINE, within
    STEP_MAX_RIPPLE, so that what is left of the start-up is not taken for the step's answer.
    """
    time = _check_time(time, STEP_END)
    currents = _outputs(currents)
    supply = np.asarray(supply, dtype=float)
    _finite("supply step", currents, supply)
    _check_supply_step(time, supply)

    baseline = np.array([np.interp(STEP_EDGES[0], time, current) for current in currents])
    check_operating(baseline, "the first supply edge")
    for number, current in enumerate(currents, start=1):
        ripple = window_ripple(time, current, *STEP_BASELINE)
        if ripple >= STEP_MAX_RIPPLE:
            raise NoFigure(f"output {number} still moves by {ripple * 100:.3g}% before the supply step")

    edges = (("up", STEP_EDGES[0], STEP_EDGES[1]), ("down", STEP_EDGES[1], STEP_END))
    steps = []
    for number, (current, start) in enumerate(zip(currents, baseline), start=1):
        for edge, begin, end in edges:
            _, samples = _window(time, current, begin, end)
            steps.append(Step(float(np.max(np.abs(samples / start - 1)) * 100), number, edge))
    return max(steps, key=lambda step: step.value)


# SUPPLY DIP

def dip_crossings(time, supply):
    """When the supply falls through DIP_HEADROOM into the dip, and when it comes back through it.

    The supply must sit above DIP_HEADROOM over DIP_BASELINE, reach DIP_LOW within 20 mV after
    DIP_EDGES[0], and end within 20 mV of its level before the dip.
    """
    time = _check_time(time, DIP_END)
    supply = np.asarray(supply, dtype=float)
    _finite("supply", supply)
    if supply.shape != time.shape:
        raise NoFigure(f"{supply.size} supply values for {time.size} time points")

    level = window_mean(time, supply, *DIP_BASELINE)
    final = window_mean(time, supply, *DIP_SETTLED)
    inside = np.flatnonzero((time >= DIP_EDGES[0]) & (time <= DIP_SETTLED[0]))
    lowest = inside[np.argmin(supply[inside])] if inside.size else 0
    tolerance = 0.02
    if level <= DIP_HEADROOM or abs(supply[lowest] - DIP_LOW) > tolerance or abs(final - level) > tolerance:
        raise NoFigure(f"the supply sits at {level:.4g} V, falls to {supply[lowest]:.4g} V and ends at {final:.4g} V, "
                       f"not from above {DIP_HEADROOM:g} V down to {DIP_LOW:g} V and back")

    above = supply >= DIP_HEADROOM
    edges = np.flatnonzero(above[1:] != above[:-1])
    falls = edges[above[edges] & (edges >= np.searchsorted(time, DIP_BASELINE[1])) & (edges < lowest)]
    rises = edges[~above[edges] & (edges >= lowest)]
    if falls.size == 0 or rises.size == 0 or not above[-1]:
        raise NoFigure(f"the supply does not pass {DIP_HEADROOM:g} V on the way down and back up")

    def crossing(index):
        fraction = (DIP_HEADROOM - supply[index]) / (supply[index + 1] - supply[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    return Crossings(crossing(falls[0]), crossing(rises[0]))


def _dip_inputs(time, currents, supply):
    """The time, the currents, the supply's crossings, and each output's settled mean before the dip."""
    crossings = dip_crossings(time, supply)
    time = np.asarray(time, dtype=float)
    currents = _outputs(currents)
    _finite("sink currents", currents)
    if currents.shape[1] != time.size:
        raise NoFigure(f"{currents.shape[1]} current values for {time.size} time points")

    before = np.array([window_mean(time, current, *DIP_BASELINE) for current in currents])
    check_operating(before, "the settled window before the dip")
    for number, current in enumerate(currents, start=1):
        ripple = window_ripple(time, current, *DIP_BASELINE)
        if ripple >= STARTUP_MAX_RIPPLE:
            raise NoFigure(f"output {number} still moves by {ripple * 100:.3g}% before the dip")
    return time, currents, crossings, before


def dip_peak_ratio(time, currents, supply):
    """Highest value of each output over its settled mean before the dip, from the returning
    supply's DIP_HEADROOM crossing to the end, for the output that peaks most.

    No figure unless every output is back within SETTLE_BAND of its value before the dip at every
    point of DIP_SETTLED.
    """
    time, currents, crossings, before = _dip_inputs(time, currents, supply)
    check_resolution(time, crossings.up, time[-1])
    for number, (current, value) in enumerate(zip(currents, before), start=1):
        _, samples = _window(time, current, *DIP_SETTLED)
        deviation = np.max(np.abs(samples / value - 1))
        if deviation > SETTLE_BAND:
            raise NoFigure(f"output {number} ends up to {deviation * 100:.3g}% from its value before the dip")
    highest, _ = _peaks_over(time, currents, before, crossings.up, time[-1])
    return _worst(highest)


def dip_low_ratios(time, currents, supply):
    """Highest and lowest value of each output over its settled mean before the dip, while the supply
    is below DIP_HEADROOM, each for its worst output."""
    time, currents, crossings, before = _dip_inputs(time, currents, supply)
    check_resolution(time, crossings.down, crossings.up)
    highest, lowest = _peaks_over(time, currents, before, crossings.down, crossings.up)
    return _worst(highest), _worst(lowest, largest=False)


# OPERATING POINT AGAINST A SETTLED TRANSIENT

def settled_state(time, currents):
    """Each output's mean over OPERATING_SETTLED, once every output carries an operating current and lies still.

    The DC points of a bench are judged against these values, so a transient still moving by
    SETTLED_STILL or more over the window gives no reference.
    """
    time = _check_time(time, OPERATING_SETTLED[1])
    currents = _outputs(currents)
    _finite("settled transient", currents)
    means = np.array([window_mean(time, current, *OPERATING_SETTLED) for current in currents])
    check_operating(means, "the end of the settled transient")
    for number, current in enumerate(currents, start=1):
        ripple = window_ripple(time, current, *OPERATING_SETTLED)
        if ripple >= SETTLED_STILL:
            raise NoFigure(f"output {number} still moves by {ripple * 100:.3g}% at the end of the settled transient")
    return means


def operating_match(dc, settled, where, sinks=None):
    """Largest |I_dc / I_settled - 1| in percent over the judged sinks and DC points, for the worst sink.

    dc holds one row an output and one column a DC point (or one value an output), settled each
    output's current at the end of the transient, and where names the DC point, or each column.
    sinks lists the outputs to judge, numbered from 1; the default is every output. Any judged
    sink further than OPERATING_MATCH from its settled value raises NoFigure with the sink, both
    currents and the point.
    """
    settled = np.atleast_1d(np.asarray(settled, dtype=float))
    dc = np.asarray(dc, dtype=float)
    dc = dc[:, None] if dc.ndim == 1 else dc
    if dc.ndim != 2 or dc.size == 0 or dc.shape[0] != settled.size:
        raise NoFigure(f"DC currents of shape {dc.shape} for {settled.size} settled outputs")
    labels = [where] * dc.shape[1] if isinstance(where, str) else list(where)
    if len(labels) != dc.shape[1]:
        raise NoFigure(f"{len(labels)} names for {dc.shape[1]} DC points")
    _finite("operating point", dc, settled)
    if np.any(settled <= 0):
        raise NoFigure("a settled output carries no current")

    numbers = range(1, settled.size + 1) if sinks is None else list(sinks)
    if not numbers or any(number not in range(1, settled.size + 1) for number in numbers):
        raise NoFigure(f"sinks {list(numbers)} to judge among {settled.size} outputs")
    rows = np.array(numbers) - 1
    offsets = np.abs(dc[rows] / settled[rows, None] - 1)
    row, point = np.unravel_index(np.argmax(offsets), offsets.shape)
    number = int(rows[row]) + 1
    if offsets[row, point] > OPERATING_MATCH:
        raise NoFigure(f"sink {number} reads {dc[number - 1, point] * 1e6:.5g} uA at {labels[point]} and "
                       f"{settled[number - 1] * 1e6:.5g} uA in the settled transient, "
                       f"{offsets[row, point] * 100:.3g}% apart (at most {OPERATING_MATCH * 100:g}%): "
                       f"the DC solution is not the reference's own operating point")
    return Worst(float(offsets[row, point] * 100), number)
