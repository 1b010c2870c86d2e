import os
import sys
from pathlib import Path

import numpy as np

from . import loop, measure
from .measure import NoFigure
from .raw import RawError, read_raw

OUTPUTS = ("isink1", "isink2", "isink3", "isink4")
CORE = "icore"  # four core units on pg, as M3


def _currents(plot):
    return np.array([plot[name] for name in OUTPUTS])


def _operating_point(path):
    plot = read_raw(path)
    if plot.points != 1:
        raise RawError(f"{path}: {plot.points} points, expected one operating point")
    return np.real(_currents(plot)[:, 0])


def _settled(path):
    plot = read_raw(path)
    return measure.settled_state(np.real(plot.scale), np.real(_currents(plot)))


def _first_point(scale, currents, at, unit):
    """The currents at the sweep point at, the first of the bench's range."""
    scale = np.real(np.asarray(scale, dtype=complex))
    index = np.flatnonzero(np.abs(scale - at) <= 1e-6 * max(1.0, abs(at)))
    if index.size == 0:
        raise NoFigure(f"the sweep has no point at {at:g} {unit}")
    return np.real(currents[:, index[0]])


def _ac(path):
    plot = read_raw(path)
    if not plot.is_complex:
        raise RawError(f"{path}: real data, expected an AC analysis")
    return plot


def _agreement(match):
    return f"operating point within {match.value:.4f}% of the settled transient (sink {match.output})"


# BENCHES

def transient(folder):
    plot = read_raw(folder / "transient.raw")
    time = np.real(plot.scale)
    currents = _currents(plot)
    voltages = np.array([plot[f"vout{number}"] for number in range(1, 5)])

    figures = {}
    means = measure.settled_means(time, currents)
    for number, mean in enumerate(means, start=1):
        figures[f"iout{number}_ua"] = mean * 1e6
    figures["iout_min_ua"] = min(means) * 1e6
    figures["iout_max_ua"] = max(means) * 1e6
    figures["isupply_ua"] = measure.window_mean(time, plot["isupply"]) * 1e6
    for number, mean in enumerate(measure.settled_means(time, voltages), start=1):
        figures[f"vout{number}_v"] = mean

    highest = measure.peak(time, currents)
    figures["iout_peak_ua"] = highest.value * 1e6

    failures, notes = [], [f"peak on output {highest.output}"]
    for name, timer in (("startup_us", measure.startup_time), ("settle_us", measure.settle_time)):
        try:
            figures[name] = timer(time, currents) * 1e6
        except NoFigure as error:
            failures.append(f"{name}: {error}")
    try:
        ratio = measure.peak_ratio(time, currents)
        figures["peak_ratio"] = ratio.value
        notes.append(f"peak ratio on output {ratio.output}")
    except NoFigure as error:
        failures.append(f"peak_ratio: {error}")
    return figures, failures, ", ".join(notes)


def restart(folder, name, peak=False):
    """Start-up from a held supply, or from a starved state, against the same circuit's ramp.

    The start-up time is the later of the outputs' and the core's own current's, so an output
    that the correction holds up does not pass for a started core. With peak, also the outputs'
    peak from the start over the operating point that the ramp reaches, which a start that never
    settles has too. A ramp that does not start leaves no operating point to start to: the start
    is then given the run's length, which fails any shorter limit, the offset is taken against
    what the ramp reached, and the peak ratio is left out, so that its row finds no figure.
    """
    ramp = read_raw(folder / "ramp.raw")
    ramp_time = np.real(ramp.scale)
    ramp_currents = _currents(ramp)
    ramp_core = np.real(ramp[CORE])
    try:
        measure.startup_time(ramp_time, ramp_currents)
        ramp_note = None
    except NoFigure as error:
        ramp_note = f"the ramp did not start ({error}), so the start is given the run's length"
    window = measure.final_window(ramp_time)
    reference = [measure.window_mean(ramp_time, current, *window) for current in ramp_currents]
    core_reference = measure.window_mean(ramp_time, ramp_core, *window)

    plot = read_raw(folder / f"{name}.raw")
    time = np.real(plot.scale)
    currents = _currents(plot)
    core = np.real(plot[CORE])
    if ramp_note:
        seconds = core_seconds = time[-1] - measure.RAMP_START
        notes = [ramp_note]
    else:
        seconds, notes = measure.restart_time(time, currents, reference)
        core_seconds, core_notes = measure.restart_time(time, [core], [core_reference])
        notes += [note.replace("output 1", "the core") for note in core_notes]
    finals = np.array([measure.window_mean(time, current, *measure.final_window(time)) for current in currents])
    figures = {"startup_us": max(seconds, core_seconds) * 1e6, "core_startup_us": core_seconds * 1e6,
               "iout_min_ua": finals.min() * 1e6,
               "offset_pct": np.max(np.abs(finals / np.array(reference) - 1)) * 100}

    failures = []
    if peak and ramp_note:
        notes.append("no peak ratio, for want of an operating point to take it over")
    elif peak:
        try:
            ratio = measure.peak_over_reference(time, currents, reference)
            figures["peak_ratio"] = ratio.value
            notes.append(f"peak ratio on output {ratio.output}")
        except NoFigure as error:
            failures.append(f"peak_ratio: {error}")
    return figures, failures, "; ".join(notes)


def drift(folder):
    plot = read_raw(folder / "drift.raw")
    worst = measure.drift_ppm(plot.scale, _currents(plot))
    coldest = measure.TEMP_RANGE[0]
    match = measure.operating_match(_first_point(plot.scale, _currents(plot), coldest, "C"),
                                    _settled(folder / "drift_settle.raw"), f"{coldest:g} C")
    return {"drift_ppm": worst.value}, [], f"worst output {worst.output}; {_agreement(match)}"


def line(folder):
    plot = read_raw(folder / "line.raw")
    worst = measure.line_pct_per_v(plot.scale, _currents(plot))
    lowest = measure.SUPPLY_RANGE[0]
    match = measure.operating_match(_first_point(plot.scale, _currents(plot), lowest, "V"),
                                    _settled(folder / "line_settle.raw"), f"a {lowest:g} V supply")
    return {"line_pct_per_v": worst.value}, [], f"worst output {worst.output}; {_agreement(match)}"


def compliance(folder):
    """Each sweep's three unswept sinks are judged against the settled transient at every point.

    The swept sink moves by up to a tenth of a percent over the wide range, so it is left out.
    """
    plots = [read_raw(folder / f"compliance{number}.raw") for number in range(1, 5)]
    sweeps = [(plot.scale, plot["isink"]) for plot in plots]
    worst = measure.deviation_pct(sweeps)
    wide = measure.deviation_pct(sweeps, measure.SINK_RANGE_WIDE)

    settled = _settled(folder / "compliance_settle.raw")
    matches = []
    for number, plot in enumerate(plots, start=1):
        others = [other for other in range(1, 5) if other != number]
        where = [f"sink {number} swept to {value:.3g} V" for value in np.real(plot.scale)]
        matches.append(measure.operating_match(np.real(_currents(plot)), settled, where, others))
    return ({"deviation_pct": worst.value, "deviation_wide_pct": wide.value}, [],
            f"worst sink {worst.output}, {wide.output} over the wide range; "
            f"{_agreement(max(matches, key=lambda match: match.value))}")


def psrr(folder):
    plot = _ac(folder / "psrr.raw")
    dc = _operating_point(folder / "psrr_op.raw")
    worst = measure.psrr_db(plot.scale, _currents(plot), dc)
    least = measure.psrr_min_db(plot.scale, _currents(plot), dc)
    match = measure.operating_match(dc, _settled(folder / "psrr_settle.raw"), "the operating point")
    return ({"psrr_100k_db": worst.value, "psrr_min_db": least.value}, [],
            f"worst output {worst.output} at 100 kHz, {least.output} at {least.frequency / 1e6:.4g} MHz over the band; "
            f"{_agreement(match)}")


def step(folder):
    plot = read_raw(folder / "step.raw")
    worst = measure.step_pct(np.real(plot.scale), _currents(plot), plot["vsupply"])
    return {"step_pct": worst.value}, [], f"worst output {worst.output} after the {worst.edge} edge"


def dip(folder):
    plot = read_raw(folder / "dip.raw")
    time = np.real(plot.scale)
    currents = _currents(plot)
    supply = np.real(plot["vsupply"])
    crossings = measure.dip_crossings(time, supply)
    highest, lowest = measure.dip_low_ratios(time, currents, supply)
    figures = {"low_peak_ratio": highest.value, "low_min_ratio": lowest.value,
               "low_us": (crossings.up - crossings.down) * 1e6}
    notes = [f"below {measure.DIP_HEADROOM:g} V from {crossings.down * 1e6:.4g} to {crossings.up * 1e6:.4g} us, "
             f"highest on output {highest.output}, lowest on output {lowest.output}"]

    failures = []
    try:
        ratio = measure.dip_peak_ratio(time, currents, supply)
        figures["peak_ratio"] = ratio.value
        notes.append(f"peak ratio on output {ratio.output}")
    except NoFigure as error:
        failures.append(f"peak_ratio: {error}")
    return figures, failures, ", ".join(notes)


def loop_bench(folder, node="pg"):
    dc = _operating_point(folder / "loop_op.raw")
    measure.check_operating(dc, "the loop operating point")
    voltage_run = _ac(folder / "loop_v.raw")
    current_run = _ac(folder / "loop_i.raw")
    frequency = np.real(voltage_run.scale)
    if voltage_run.points != current_run.points or not np.allclose(frequency, np.real(current_run.scale), rtol=1e-9):
        raise NoFigure("the two loop runs have different frequency grids")

    gain = loop.tian_loop_gain(voltage_run[f"v({node})"], voltage_run["i(vprobe)"],
                               current_run[f"v({node})"], current_run["i(vprobe)"])
    unity, margin, crossings = loop.unity_gain(frequency, gain)
    match = measure.operating_match(dc, _settled(folder / "loop_settle.raw"), "the loop operating point")
    note = f"{crossings} unity crossings, margin is the least; " if crossings > 1 else ""
    return {"phase_margin_deg": margin, "unity_mhz": unity / 1e6}, [], note + _agreement(match)


def curvstart(folder):
    """The correction's two starved states, each against the same circuit's ramp.

    The follower's output starts at vss (curvlow) and at vdd (curvhigh). The figures are the
    slower start's, the lower output and the larger offset of the two.
    """
    results = [(label, restart(folder, name)) for label, name in (("o2 at vss", "curvlow"), ("o2 at vdd", "curvhigh"))]
    figures = {"startup_us": max(result[0]["startup_us"] for _, result in results),
               "core_startup_us": max(result[0]["core_startup_us"] for _, result in results),
               "iout_min_ua": min(result[0]["iout_min_ua"] for _, result in results),
               "offset_pct": max(result[0]["offset_pct"] for _, result in results)}
    failures = [f"{label}: {failure}" for label, result in results for failure in result[1]]
    notes = [f"{label}: {result[2]}" for label, result in results if result[2]]
    return figures, failures, "; ".join(notes)


BENCHES = {"transient": transient, "drift": drift, "line": line, "compliance": compliance,
           "loop": loop_bench, "curv_loop": lambda folder: loop_bench(folder, "vrs"), "psrr": psrr, "step": step,
           "held": lambda folder: restart(folder, "held"),
           "deadzone": lambda folder: restart(folder, "deadzone", peak=True), "dip": dip,
           "curvstart": curvstart}


def main(arguments=None):
    """python3 -m vieref.post BENCH [FOLDER], with FOLDER defaulting to $SIGNOFF_DIR.

    Only `name = value` lines go to stdout. A figure that a guard withholds is left
    out, its reason goes to stderr, and the exit code is 1. The one exception is a start whose
    ramp did not start (restart): its failing start-up time is printed with exit code 0, and only
    its peak ratio is left out.
    """
    arguments = sys.argv[1:] if arguments is None else arguments
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m vieref.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    if len(arguments) == 2:
        folder = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{bench}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = BENCHES[bench](folder)
    except (RawError, NoFigure) as error:
        print(f"{bench}: no figure: {error}", file=sys.stderr)
        return 1
    figures, failures, note = result
    failures = list(failures)
    if note:
        print(f"{bench}: {note}", file=sys.stderr)

    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            failures.append(f"{name}: value is {value}")
    for failure in failures:
        print(f"{bench}: no figure: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
