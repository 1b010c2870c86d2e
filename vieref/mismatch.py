import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import document, mc
from .mc import SampleError
from .sweep import SweepError, netlist_line

CONFIG = "signoff/vieref.toml"
DOCUMENT = "doc/mismatch.md"
CORNER = "ss_cold"
TEMPERATURES = (-40.0, 125.0)
SUPPLY = 1.62
JOBS = 3
MINUTES = 120

SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_temp_(?P<temp>[-+0-9.eE]+)_vdd_(?P<vdd>[-+0-9.eE]+)_sample_(?P<seed>\d+)")
STARTUP_LINE = re.compile(r"^\s*startup_us\s*=(.*)$", re.MULTILINE)


def command(seed, out, jobs=JOBS):
    temperatures = ",".join(f"{temp:g}" for temp in TEMPERATURES)
    return ["signoff", "sim", CONFIG, "transient", "--corner", CORNER, "--at", f"temp={temperatures}",
            "--at", f"vdd={SUPPLY:g}", "--samples", str(mc.SAMPLES), "--seed", str(seed), "-j", str(jobs),
            "--out", str(out)]


# SAMPLES

def read_startup(log):
    """The start-up time of one sample. The transient post withholds it when the run did not settle."""
    text = Path(log).read_text(errors="replace")
    found = STARTUP_LINE.findall(text)
    if not found:
        raise SampleError(f"{log}: no startup_us line, so the sample's post failed")
    try:
        value = float(found[-1].strip())
    except ValueError:
        raise SampleError(f"{log}: startup_us = {found[-1].strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise SampleError(f"{log}: startup_us = {found[-1].strip()}")
    return value


def collect(folder):
    """{temperature: [(seed, [four output currents in uA]), ...]} with every sample of every temperature.

    Fails on a sample that is missing, failed or unreadable, and on one at an unexpected place.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder}: no such folder")
    samples = {temp: [] for temp in TEMPERATURES}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(entry.name)
        if not match:
            continue
        try:
            temp, vdd = float(match["temp"]), float(match["vdd"])
        except ValueError:
            raise SampleError(f"{entry}: cannot read the place of the sample") from None
        if match["corner"] != CORNER or abs(vdd - SUPPLY) > 1e-6 or temp not in samples:
            raise SampleError(f"{entry}: a sample at an unexpected place")
        log = entry / "post.log"
        currents = mc.read_sample(log)
        read_startup(log)
        samples[temp].append((int(match["seed"]), currents))

    for temp, found in samples.items():
        if len(found) != mc.SAMPLES:
            raise SampleError(f"{folder}: {len(found)} samples at {temp:g} C, expected {mc.SAMPLES}")
        seeds = [seed for seed, _ in found]
        if len(set(seeds)) != len(seeds):
            raise SampleError(f"{folder}: a seed is used twice at {temp:g} C")
        found.sort()
    return samples


def deviations(currents):
    """Each sample's largest |I / mean - 1|, in percent, against the mean of all its outputs and samples."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.size == 0 or not np.all(np.isfinite(currents)):
        raise ValueError("expected a finite (samples, outputs) array")
    mean = currents.mean()
    if mean <= 0:
        raise ValueError(f"mean current {mean:g} is not positive")
    return np.abs(currents / mean - 1).max(axis=1) * 100


def worst_sample(seeds, currents):
    """(seed, deviation in percent) of the sample furthest from the mean. Ties go to the first."""
    spread = deviations(currents)
    index = int(np.argmax(spread))
    return seeds[index], float(spread[index])


# DOCUMENT

def summary(samples):
    """One line for each temperature: (temp, samples, mean, inside, worst seed, worst deviation, met)."""
    lines = []
    for temp, found in samples.items():
        seeds = [seed for seed, _ in found]
        currents = np.array([values for _, values in found])
        inside = mc.count_inside(currents)
        seed, spread = worst_sample(seeds, currents)
        lines.append((temp, len(found), float(currents.mean()), inside, seed, spread, inside >= mc.REQUIRED_INSIDE))
    return lines


def sample_table(found):
    seeds = [seed for seed, _ in found]
    currents = np.array([values for _, values in found])
    spread = deviations(currents)
    rows = []
    for seed, values, worst in zip(seeds, currents, spread):
        inside = "yes" if worst <= mc.TOLERANCE * 100 else "**no**"
        rows.append([str(seed), *(f"{value:.4f}" for value in values), f"{worst:.2f}", inside])
    return document.table(["Seed", "iout1 (uA)", "iout2 (uA)", "iout3 (uA)", "iout4 (uA)", "Worst deviation (%)",
                           "Inside"], rows)


def render(samples, run, seed, netlists):
    lines = summary(samples)
    seeds = sorted(number for found in samples.values() for number, _ in found)
    parts = [
        "# Mismatch count at the slow corner",
        "",
        "Generated by `make mc` (vieref/mismatch.py) from one `signoff sim` run. Do not edit by hand.",
        "",
        f"Run: {run.text()}. signoff reported: \"{netlists}\".",
        "",
        f"The specification wants at least {mc.REQUIRED_INSIDE} of {mc.SAMPLES} mismatch samples to keep all four "
        f"outputs within +/-{mc.TOLERANCE:.0%} of that corner's sample mean, at ss, {SUPPLY:g} V, -40 C and 125 C. "
        "signoff holds each output's sigma over mean and cannot count samples, so this count stands in for the rest "
        "of the row. The mean is taken over all four outputs of all samples at one temperature, and a sample is "
        "inside when its worst output is.",
        "",
        document.table(["Temperature (C)", "Samples", "Mean (uA)", "Inside", "Required", "Worst sample",
                        "Status"],
                       [[f"{temp:g}", str(count), f"{mean:.4f}", str(inside), str(mc.REQUIRED_INSIDE),
                         f"seed {worst}, {spread:.2f}%", "met" if met else "**missed**"]
                        for temp, count, mean, inside, worst, spread, met in lines]),
        "",
        f"The transient bench ran at {CORNER} (ss, res and cap high) with the temperature set to each value. "
        f"`--seed {seed}` drew the ngspice seeds {seeds[0]} to {seeds[-1]}. `signoff run` draws seeds 1 to "
        f"{mc.SAMPLES} (`--seed 0`), so a run with another seed is a draw of its own, not the one that CI's sigma "
        "rows judge. Every sample also had to settle and give its start-up time, or the run would have failed.",
        "",
    ]
    for temp, found in samples.items():
        parts += [f"## Samples at {temp:g} C", "", sample_table(found), ""]
    return "\n".join(parts), all(met for *_, met in lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieref.mismatch")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    options = parser.parse_args(arguments)

    if shutil.which("signoff") is None:
        print("mc: signoff is not on PATH, so nothing was run", file=sys.stderr)
        return 2
    try:
        head, clean = document.commit()
    except document.DocumentError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 2
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    started, clock = document.now(), time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command(options.seed, out, options.jobs), stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            print(f"mc: signoff sim ran past {MINUTES} min; see {log}", file=sys.stderr)
            return 1
    if done.returncode not in (0, 1):
        print(f"mc: signoff sim exited {done.returncode}; see {log}", file=sys.stderr)
        return 1

    try:
        netlists = netlist_line(log.read_text())
        samples = collect(out / "spec" / "transient")
        run = document.Run(f"make mc SEED={options.seed}", head, clean, started, time.monotonic() - clock,
                           options.jobs)
        text, met = render(samples, run, options.seed, netlists)
    except (SampleError, SweepError, ValueError) as error:
        print(f"mc: {error}; no count is written (see {log})", file=sys.stderr)
        return 1

    Path(options.document).write_text(text)
    for temp, count, mean, inside, worst, spread, ok in summary(samples):
        print(f"mc: {temp:g} C: {inside} of {count} inside +/-{mc.TOLERANCE:.0%}, mean {mean:.4g} uA"
              + ("" if ok else f", fewer than {mc.REQUIRED_INSIDE}"))
    print(f"mc: written to {options.document}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
