"""Model of the reference: the core's equation with every term taken from block benches.

    Iout_k(T) = A_k(T) (I(T) + I_curv(T) / A_0),   I = Iq1 + VBE1(Iq1) / R2a = Iq2 + vb / R2b,
    vb = VBE1(Iq1) + Vos = VBE2(Iq2) + Iq2 R1

which for Vos = 0 and R2a = R2b is I = VT ln(Is2 / Is1) / R1 + VBE1 / R2. The pnps come from a fit
of VBE(T) at two currents, the resistors from a fit of one unit, and the copy ratio A_k and the
OTA's offset Vos from a bench of the core, M3, the distribution and the OTA around an ideal servo.
I_curv is the correction's current into nb from its own bench around the same servo, and A_0 the
copy ratio at 27 C. Unit counts and device sizes are read from the netlist that signoff hands to
the bench.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import document, limits, measure
from .fit import (ZERO_CELSIUS, FitError, PnpFit, UnitResistor, fit_pnp, fit_resistor, thermal_voltage,
                  worst_disagreement)
from .raw import RawError, read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
CONFIG = "signoff/vieref.toml"
OUT = Path("build/model")

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# BLOCK BENCH SETTINGS
# Each must match its deck in benches/model/.
PNP_DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CURRENTS = (1.5e-6, 4e-6)  # A, emitter
PNP_ARRAY_UNITS = 8
RESISTOR_DEVICE = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_LENGTH = 27.4  # um
RESISTOR_WIDTH = 1.41  # um
OUTPUTS = 4

# MODEL SETTINGS
MISMATCH_TEMPS = (-40.0, 125.0)  # C, the specification's mismatch temperatures
YIELD_SAMPLES = 10000
YIELD_DRAW = 40
YIELD_NEEDED = 38
YIELD_TOLERANCE = 0.08
SEED = 1
NOISE_BAND = (10.0, 10e6)  # Hz
NOISE_SPOTS = (1e3, 1e5, 1e6)  # Hz


# ngspice reports a recovered gmin step as a warning, so only these end a bench.
FAILURE = (r"(?im)^.*(\berror\b|aborted|doanalyses|no such vector|not found|singular|source stepping failed"
           r"|iteration limit|timestep too small|no convergence|not available|zero length).*$")


class ModelError(Exception):
    """A bench failed, a figure is missing, or the design does not match the benches."""


# DESIGN

@dataclass
class Group:
    """Devices that act as one, each given as (w, l) in um."""
    sizes: list = field(default_factory=list)
    device: str = ""  # the kit's model, where the mismatch needs it

    @property
    def units(self):
        return len(self.sizes)

    @property
    def area(self):
        return sum(w * l for w, l in self.sizes)


@dataclass
class Design:
    q1_units: int
    q2_units: int
    r1_units: int
    r2a_units: int
    r2b_units: int
    m1: Group
    m2: Group
    m3: Group
    reference: Group
    sinks: list  # one Group an output
    pair_p: Group
    pair_n: Group
    fold: Group  # the folding sinks, both sides
    mirror: Group  # the PMOS mirror over the cascodes, both sides
    divisor_units: int  # the correction's resistor from vr
    curv: dict  # the correction's MOS groups by instance name

    def summary(self):
        return {"q1_units": self.q1_units, "q2_units": self.q2_units, "r1_units": self.r1_units,
                "r2a_units": self.r2a_units, "r2b_units": self.r2b_units, "m1_units": self.m1.units,
                "m2_units": self.m2.units, "m3_units": self.m3.units, "divisor_units": self.divisor_units}


@dataclass
class Instance:
    name: str
    nodes: list
    device: str
    parameters: dict


def read_subcircuits(path):
    """{name: (ports, [Instance])} of every .subckt in a netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            words = [word for word in fields[1:] if "=" not in word]
            parameters = {}
            for word in fields[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            if not words:
                raise ModelError(f"{path}: instance {fields[0]} has no nodes")
            cells[current][1].append(Instance(fields[0].lower(), [node.lower() for node in words[:-1]],
                                              words[-1].lower(), parameters))
    return cells


def _number(instance, key):
    try:
        return float(instance.parameters[key])
    except (KeyError, ValueError):
        raise ModelError(f"instance {instance.name} lacks a numeric {key}") from None


def _size(instance):
    return (_number(instance, "w"), _number(instance, "l"))


def _chain(resistors, start, ends):
    """Units in the series chain that leaves start and stops at one of ends, and the end it reached."""
    units, node, used = 0, start, set()
    while True:
        attached = [index for index, unit in enumerate(resistors)
                    if index not in used and node in unit.nodes[:2]]
        if node != start and node in ends:
            return units, node
        if len(attached) != 1 and node != start:
            raise ModelError(f"resistor chain from {start} branches or stops at {node}")
        if not attached:
            raise ModelError(f"no resistor leaves {start}")
        index = attached[0]
        used.add(index)
        first, second = resistors[index].nodes[:2]
        node = second if node == first else first
        units += 1


def _chains_from(resistors, start, ends):
    found = {}
    for index, unit in enumerate(resistors):
        if start in unit.nodes[:2]:
            others = [other for k, other in enumerate(resistors) if k != index]
            first, second = unit.nodes[:2]
            units, end = _chain(others, second if first == start else first, ends | {start})
            found[end] = units + 1
    return found


def read_core(instances):
    pnps = [item for item in instances if item.device.startswith("sky130_fd_pr__pnp")]
    resistors = [item for item in instances if item.device.startswith("sky130_fd_pr__res")
                 and item.nodes[0] != item.nodes[1]]
    pmos = [item for item in instances if item.device.startswith("sky130_fd_pr__pfet")]

    for item in pnps + resistors:
        expected = PNP_DEVICE if item in pnps else RESISTOR_DEVICE
        if item.device != expected.lower():
            raise ModelError(f"core device {item.name} is {item.device}; the model's bench uses {expected}")
    for item in resistors:
        if abs(_number(item, "l") - RESISTOR_LENGTH) > 1e-6:
            raise ModelError(f"resistor {item.name} is {_number(item, 'l')} um long; the bench's unit is "
                             f"{RESISTOR_LENGTH} um")

    emitters = {}
    for item in pnps:
        collector, base, emitter = item.nodes[:3]
        if collector == "vss" and base == "vss" and emitter != "vss":
            emitters[emitter] = emitters.get(emitter, 0) + 1
    if "va" not in emitters:
        raise ModelError("no pnp emitter on va")
    others = [net for net in emitters if net != "va"]
    if len(others) != 1:
        raise ModelError(f"expected one Q2 emitter net besides va, found {others}")
    q2_net = others[0]

    from_va = _chains_from(resistors, "va", {"vss"})
    from_vb = _chains_from(resistors, "vb", {"vss", q2_net})
    if set(from_va) != {"vss"} or set(from_vb) != {"vss", q2_net}:
        raise ModelError(f"resistor chains: from va to {sorted(from_va)}, from vb to {sorted(from_vb)}")

    m1, m2 = Group(), Group()
    for item in pmos:
        drain, gate, source = item.nodes[:3]
        if gate != "pg":
            continue
        for branch, group in (("va", m1), ("vb", m2)):
            if branch in (drain, source) and "vdd" in (drain, source):
                group.sizes.append(_size(item))
    if not m1.units or m1.units != m2.units:
        raise ModelError(f"M1 has {m1.units} units and M2 {m2.units}")

    return dict(q1_units=emitters["va"], q2_units=emitters[q2_net], r1_units=from_vb[q2_net],
                r2a_units=from_va["vss"], r2b_units=from_vb["vss"], m1=m1, m2=m2)


def read_distribution(instances, ports):
    pfets = [item for item in instances if item.device.startswith("sky130_fd_pr__pfet")]
    nfets = [item for item in instances if item.device.startswith("sky130_fd_pr__nfet")]
    gate_line = "nb"
    m3 = Group([_size(item) for item in pfets if item.nodes[1] == "pg" and item.nodes[0] == gate_line])

    cascode_of = {item.nodes[2]: item.nodes[0] for item in nfets if item.nodes[1] != gate_line}
    reference, sinks = Group(), {}
    for item in nfets:
        if item.nodes[1] != gate_line:
            continue
        top = cascode_of.get(item.nodes[0])
        if top == gate_line:
            reference.sizes.append(_size(item))
        elif top in ports and top.startswith("iout"):
            sinks.setdefault(top, Group()).sizes.append(_size(item))
    names = [f"iout{k}" for k in range(1, OUTPUTS + 1)]
    if not m3.units or not reference.units or sorted(sinks) != names:
        raise ModelError(f"distribution: M3 {m3.units} units, reference {reference.units}, sinks {sorted(sinks)}")
    return dict(m3=m3, reference=reference, sinks=[sinks[name] for name in names])


def read_ota(instances):
    """The folded-cascode first stage: the pair, the folding sinks and the PMOS mirror on top."""
    def pfets(test):
        return [item for item in instances if item.device.startswith("sky130_fd_pr__pfet") and test(item)]

    def nfets(test):
        return [item for item in instances if item.device.startswith("sky130_fd_pr__nfet") and test(item)]

    pair_p = pfets(lambda item: item.nodes[1] == "inp")
    pair_n = pfets(lambda item: item.nodes[1] == "inn")
    folds = {item.nodes[0] for item in pair_p + pair_n}
    fold = nfets(lambda item: item.nodes[0] in folds and item.nodes[2] == "vss")
    cascodes = nfets(lambda item: item.nodes[2] in {item.nodes[0] for item in pair_n})
    diode = {item.nodes[0] for item in cascodes}
    mirror = pfets(lambda item: item.nodes[1] in diode)
    if (not pair_p or len(pair_p) != len(pair_n) or len(folds) != 2 or len(diode) != 1
            or not fold or len(fold) % 2 or len(mirror) != 2):
        raise ModelError("OTA: cannot find its input pair, folding sinks and PMOS mirror")
    devices = {item.device.removeprefix("sky130_fd_pr__") for item in mirror}
    if len(devices) != 1:
        raise ModelError(f"OTA: the PMOS mirror mixes {', '.join(sorted(devices))}")
    group = lambda items: Group([_size(item) for item in items])
    return dict(pair_p=group(pair_p), pair_n=group(pair_n), fold=group(fold),
                mirror=Group([_size(item) for item in mirror], devices.pop()))


CURV_GROUPS = ("xmqa", "xmqb", "xmqc", "xmqd", "xmp", "xmpd", "xmps", "xmpv", "xms1", "xms2", "xmv1", "xmv2",
               "xmo1", "xmo2", "xma1", "xma2", "xml1", "xml2")


def read_curv(instances, ports):
    """The correction's divisor resistor and MOS groups, and a check that its output reaches nb.

    The cell is simulated from its schematic, so its groups are found by xschem's instance names.
    """
    if "nb" not in ports or not any("nb" in item.nodes[:1] for item in instances
                                    if item.device.startswith("sky130_fd_pr__pfet")):
        raise ModelError("correction: no PMOS drain on its nb port")
    resistors = [item for item in instances if item.device == RESISTOR_DEVICE.lower()
                 and item.nodes[0] != item.nodes[1]]
    for item in resistors:
        if abs(_number(item, "l") - RESISTOR_LENGTH) > 1e-6:
            raise ModelError(f"correction resistor {item.name} is {_number(item, 'l')} um long; the core's unit is "
                             f"{RESISTOR_LENGTH} um")
    chains = _chains_from(resistors, "vr", {"vss"})
    if set(chains) != {"vss"}:
        raise ModelError(f"correction: the divisor from vr ends at {sorted(chains)}")
    groups = {}
    for item in instances:
        if item.device.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
            group = groups.setdefault(item.name.split("[")[0], Group(device=item.device.removeprefix("sky130_fd_pr__")))
            group.sizes.append(_size(item))
    missing = [name for name in CURV_GROUPS if name not in groups]
    if missing:
        raise ModelError(f"correction: no {', '.join(missing)}")
    if groups["xmqa"].units == groups["xmqb"].units:
        raise ModelError("correction: the squarer's two diodes have the same unit count")
    return dict(divisor_units=chains["vss"], curv={name: groups[name] for name in CURV_GROUPS})


def read_design(netlist):
    cells = read_subcircuits(netlist)
    missing = [name for name in ("vieref_core", "vieref_dist", "vieref_ota", "vieref_curv") if name not in cells]
    if missing:
        raise ModelError(f"{netlist}: no subcircuit {', '.join(missing)}")
    return Design(**read_core(cells["vieref_core"][1]),
                  **read_distribution(cells["vieref_dist"][1], cells["vieref_dist"][0]),
                  **read_ota(cells["vieref_ota"][1]),
                  **read_curv(cells["vieref_curv"][1], cells["vieref_curv"][0]))


# BENCHES

@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path

    def simulate(self, name):
        """Run benches/model/NAME.sp against the run's header and cells, and return the log."""
        try:
            lines = (BENCHES / f"{name}.sp").read_text().splitlines()
        except OSError as error:
            raise ModelError(f"bench {name}: {error.strerror}") from None
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}", *lines[1:]]
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "\n".join([*SPICEINIT, f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        for stale in self.folder.glob(f"{name}*.raw"):
            stale.unlink()
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True,
                                    text=True)
        except OSError as error:
            raise ModelError(f"bench {name}: cannot start ngspice ({error.strerror})") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        problem = re.search(FAILURE, log)
        if result.returncode != 0 or problem:
            where = problem.group(0).strip() if problem else f"exit status {result.returncode}"
            raise ModelError(f"bench {name} failed: {where} (log {self.folder / (name + '.log')})")
        return log

    def raw(self, name):
        try:
            return read_raw(self.folder / name)
        except RawError as error:
            raise ModelError(str(error)) from None


def _vector(plot, name):
    try:
        values = np.real(np.asarray(plot[name], dtype=complex))
    except RawError as error:
        raise ModelError(str(error)) from None
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{plot.path}: {name} holds NaN or infinity")
    return values


def _sinks(plot):
    return np.array([_vector(plot, f"isink{k}") for k in range(1, OUTPUTS + 1)])


def operating_match(run, bench, dc, where):
    """The DC sinks of a bench against the settled transient at the end of the same deck."""
    plot = run.raw(f"{bench}_settle.raw")
    try:
        settled = measure.settled_state(_vector(plot, plot.scale_name), _sinks(plot))
        return measure.operating_match(dc, settled, where)
    except measure.NoFigure as error:
        raise ModelError(f"{bench} bench: {error}") from None


@dataclass
class Blocks:
    """Everything the equation takes from the block benches at one corner."""
    celsius: np.ndarray
    unit: PnpFit  # one unit
    array_unit: PnpFit  # one unit of the array, from the eight-unit fit
    resistor: UnitResistor
    ratio: np.ndarray  # outputs over branch current, one row an output
    offset: np.ndarray  # V, vb - va that the OTA needs for its output to sit at pg
    gmid: dict
    supply: np.ndarray
    supply_ratio: np.ndarray
    supply_offset: np.ndarray
    correction: np.ndarray  # A, I_curv into nb over temperature
    supply_correction: np.ndarray  # A, I_curv over the supply sweep

    @property
    def untrimmed_ratio(self):
        """A_0, the mean copy ratio of the outputs at 27 C."""
        return float(np.mean(self.ratio[:, int(np.argmin(np.abs(self.celsius - 27)))]))

    def parameters(self):
        values = {}
        for label, fit in (("unit_pnp", self.unit), ("array_pnp", self.array_unit)):
            values.update({f"{label}_is0_a": fit.is0, f"{label}_xti": fit.xti, f"{label}_eg_ev": fit.eg,
                           f"{label}_ideality": fit.ideality, f"{label}_residual_mv": fit.residual_v * 1e3})
        for label, part in (("body", self.resistor.body), ("heads", self.resistor.heads)):
            values.update({f"resistor_{label}_r0_ohm": part.r0, f"resistor_{label}_tc1": part.tc1,
                           f"resistor_{label}_tc2": part.tc2})
        nominal = int(np.argmin(np.abs(self.celsius - 27)))
        values["ratio_27c"] = float(np.mean(self.ratio[:, nominal]))
        values["offset_27c_uv"] = float(self.offset[nominal] * 1e6)
        values["correction_27c_ua"] = float(self.correction[nominal] * 1e6)
        return values


def run_blocks(run, simulate=True):
    """Fit the block benches of one run folder, running them first unless they already ran there."""
    if simulate:
        for name in ("pnp", "resistor", "bias", "curv"):
            run.simulate(name)
    pnp = run.raw("pnp.raw")
    celsius = _vector(pnp, pnp.scale_name)
    unit = fit_pnp(celsius, PNP_CURRENTS, [_vector(pnp, "v(eunitlo)"), _vector(pnp, "v(eunithi)")])
    array = fit_pnp(celsius, PNP_CURRENTS, [_vector(pnp, "v(earraylo)"), _vector(pnp, "v(earrayhi)")])

    resistor_plot = run.raw("resistor.raw")
    resistor = fit_resistor(_vector(resistor_plot, resistor_plot.scale_name), _vector(resistor_plot, "runit"),
                            _vector(resistor_plot, "rdouble"))

    temp_plot = run.raw("bias_temp.raw")
    supply_plot = run.raw("bias_supply.raw")
    branch = _vector(temp_plot, "ibranch")
    if not np.allclose(_vector(temp_plot, temp_plot.scale_name), celsius):
        raise ModelError("the bias bench swept other temperatures than the pnp bench")
    measure_point = f"the bias bench at {celsius[0]:g} to {celsius[-1]:g} C"
    try:
        measure.check_operating(np.mean(_sinks(temp_plot), axis=1), measure_point)
    except measure.NoFigure as error:
        raise ModelError(str(error)) from None
    gmid = {name: _vector(temp_plot, f"gmid_{name}") for name in ("m3", "ref", "sink")}
    gmid.update({f"gm_{name}": _vector(temp_plot, f"gm_{name}") for name in ("pair", "fold", "mirror")})
    curv_plot = run.raw("curv.raw")
    correction = read_correction(curv_plot, celsius, branch)
    gmid.update({f"curv_{name}": _vector(curv_plot, name) for name in CURV_VECTORS})
    correction_supply = read_correction(run.raw("curv_supply.raw"), _vector(supply_plot, supply_plot.scale_name),
                                        _vector(supply_plot, "ibranch"))
    return Blocks(celsius=celsius, unit=unit, array_unit=array.scaled(1 / PNP_ARRAY_UNITS), resistor=resistor,
                  ratio=_sinks(temp_plot) / branch, offset=_vector(temp_plot, "offset"), gmid=gmid,
                  supply=_vector(supply_plot, supply_plot.scale_name),
                  supply_ratio=_sinks(supply_plot) / _vector(supply_plot, "ibranch"),
                  supply_offset=_vector(supply_plot, "offset"), correction=correction,
                  supply_correction=correction_supply)


CURV_VECTORS = ("core_va", "subtract", "divisor", "square_n1", "square_n2", "gmid_drive", "gmid_subtract",
                "gmid_divisor", "gmid_mirror", "load_over_pair")


def read_correction(plot, sweep, branch):
    """I_curv from the correction's bench, on the same sweep as the bias bench.

    A current that is not positive, or not below the core's own branch current, is a false state
    of the squarer or its follower, not a correction.
    """
    if not np.allclose(_vector(plot, plot.scale_name), sweep):
        raise ModelError(f"{plot.path}: the correction bench swept other points than the bias bench")
    current = _vector(plot, "icurv")
    if np.any(current <= 0) or np.any(current >= branch):
        worst = current[np.argmax(np.abs(current / branch - 0.5))]
        raise ModelError(f"{plot.path}: the correction reads {worst * 1e6:.4g} uA, outside 0 to the core's branch current")
    return current


# EQUATION

def output_currents(ratio, branch, correction, untrimmed_ratio):
    """Iout_k = A_k (I + I_curv / A_0), one row an output, one column a point of the sweep."""
    return np.asarray(ratio) * (np.asarray(branch) + np.asarray(correction) / untrimmed_ratio)


def branch_current(celsius, q1, q2, r1, r2a, r2b, offset, skew=0.0, iterations=80):
    """M1's current, from va = VBE1(Iq1), I = Iq1 + va / R2a, vb = va + offset,
    Iq2 = I (1 + skew) - vb / R2b and vb = VBE2(Iq2) + Iq2 R1, solved by bisection on Iq1.

    q1 and q2 are whole devices (PnpFit). Arguments broadcast, so one call solves a temperature
    sweep or a set of mismatch samples. The search starts at a tenth of the PTAT current, above
    the low-current state that a negative offset creates.
    """
    kelvin = np.asarray(celsius, dtype=float) + ZERO_CELSIUS
    kelvin, r1, r2a, r2b, offset, skew, _, _ = np.broadcast_arrays(kelvin, r1, r2a, r2b, offset, skew,
                                                                   np.asarray(q1.is0), np.asarray(q2.is0))
    ptat = thermal_voltage(kelvin) * np.log(q2.saturation(kelvin) / q1.saturation(kelvin)) / r1
    if np.any(ptat <= 0):
        raise ModelError("Q2 does not out-size Q1, so the core has no PTAT term")

    def residual(log_q1):
        current_q1 = np.exp(log_q1)
        va = q1.vbe(current_q1, kelvin)
        vb = va + offset
        current_q2 = (current_q1 + va / r2a) * (1 + skew) - vb / r2b
        with np.errstate(invalid="ignore", divide="ignore"):
            vbe2 = np.where(current_q2 > 0, q2.vbe(np.maximum(current_q2, 1e-30), kelvin), -np.inf)
        return vbe2 + current_q2 * r1 - vb

    low, high = np.log(0.1 * ptat), np.log(10 * ptat)
    if np.any(residual(low) >= 0) or np.any(residual(high) <= 0):
        raise ModelError("the core equation has no single solution between 0.1 and 10 times its PTAT current")
    for _ in range(iterations):
        middle = (low + high) / 2
        below = residual(middle) < 0
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    current_q1 = np.exp((low + high) / 2)
    return current_q1 + q1.vbe(current_q1, kelvin) / r2a


def core_devices(blocks, design, celsius):
    resistance = blocks.resistor.value(celsius)
    return dict(q1=blocks.unit.scaled(design.q1_units), q2=blocks.array_unit.scaled(design.q2_units),
                r1=design.r1_units * resistance, r2a=design.r2a_units * resistance,
                r2b=design.r2b_units * resistance)


def predict_temperature(blocks, design):
    """Output currents over the bench's temperatures, one row an output."""
    branch = branch_current(blocks.celsius, offset=blocks.offset, **core_devices(blocks, design, blocks.celsius))
    return output_currents(blocks.ratio, branch, blocks.correction, blocks.untrimmed_ratio)


def predict_supply(blocks, design, celsius):
    """Output currents over the bench's supply sweep at one temperature."""
    devices = core_devices(blocks, design, celsius)
    branch = branch_current(np.full_like(blocks.supply, celsius), offset=blocks.supply_offset, **devices)
    return output_currents(blocks.supply_ratio, branch, blocks.supply_correction, blocks.untrimmed_ratio)


# MISMATCH

def _kit_files(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ModelError(f"{header}: cannot read ({error.strerror})") from None
    files = {}
    for match in re.finditer(r"(?im)^\.include\s+(\S+)", text):
        files[Path(match.group(1)).name] = Path(match.group(1))
    for name in ("models_global.spice", "models_bjt.spice"):
        if name not in files:
            raise ModelError(f"{header}: includes no {name}")
    return files


def _kit_parameter(text, name, source):
    match = re.search(rf"(?im)^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise ModelError(f"{source}: no {name}")
    return float(match.group(1))


@dataclass
class KitMismatch:
    """Pelgrom coefficients of the kit's mismatch models: sigma = coefficient / sqrt(area)."""
    vth: dict  # V um, by device
    resistor_body: float  # relative, um
    resistor_head: float  # relative, sqrt(um)
    pnp_is: float  # relative, one instance

    @classmethod
    def read(cls, header):
        files = _kit_files(header)
        try:
            global_text = files["models_global.spice"].read_text()
            bjt_text = files["models_bjt.spice"].read_text()
        except OSError as error:
            raise ModelError(f"kit model file: {error.strerror}") from None
        source = files["models_global.spice"]
        vth = {device: _kit_parameter(global_text, f"sw_mm_vth0_sky130_fd_pr__{device}", source)
               for device in ("pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")}
        subcircuit = re.search(rf"(?is)\.subckt\s+{PNP_DEVICE}\b(.*?)\.ends", bjt_text)
        factor = subcircuit and re.search(r"mm_is\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*(sw_mm_\w+)", subcircuit.group(1))
        if not factor:
            raise ModelError(f"{files['models_bjt.spice']}: no saturation-current mismatch for {PNP_DEVICE}")
        return cls(vth=vth,
                   resistor_body=_kit_parameter(global_text, "sw_mm_sky130_fd_pr__res_high_po", source),
                   resistor_head=_kit_parameter(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head", source),
                   pnp_is=float(factor.group(1)) * _kit_parameter(global_text, factor.group(2), source))

    def unit_resistor(self, head_share):
        # The kit's body is (w, l + 0.247 um) and its head (w + 0.1558 um) wide.
        body = self.resistor_body / np.sqrt(RESISTOR_WIDTH * (RESISTOR_LENGTH + 0.247))
        head = self.resistor_head / np.sqrt(RESISTOR_WIDTH + 0.1558)
        return float(np.hypot((1 - head_share) * body, head_share * head))


def _at(blocks, name, celsius):
    values = blocks.gmid[name] if name in blocks.gmid else getattr(blocks, name)
    return float(np.interp(celsius, blocks.celsius, values))


def mismatch_samples(blocks, design, kit, celsius, count, seed, only=None):
    """Output currents of count mismatch samples at one temperature, shape (count, outputs).

    only names one group of devices to vary alone (for the contributions), or None for all.
    """
    rng = np.random.default_rng(seed)
    head_share = float(blocks.resistor.heads.value(celsius) / blocks.resistor.value(celsius))
    resistor_unit = kit.unit_resistor(head_share)

    def draw(group, sigma):
        values = rng.standard_normal(count) * sigma
        return values if only in (None, group) else np.zeros(count)

    vth_lvt, vth_n = kit.vth["pfet_01v8_lvt"], kit.vth["nfet_01v8"]
    # Each folding sink and mirror device refers to the input through its gm over the pair side's.
    vth_mirror = kit.vth[design.mirror.device]
    pair_gm = _at(blocks, "gm_pair", celsius) * design.pair_p.units
    fold_ratio = _at(blocks, "gm_fold", celsius) * design.fold.units / 2 / pair_gm
    mirror_ratio = _at(blocks, "gm_mirror", celsius) / pair_gm
    offset = (draw("ota_offset", vth_lvt / np.sqrt(design.pair_p.area))
              - draw("ota_offset", vth_lvt / np.sqrt(design.pair_n.area))
              + fold_ratio * draw("ota_offset", vth_n / np.sqrt(design.fold.area / 2))
              - fold_ratio * draw("ota_offset", vth_n / np.sqrt(design.fold.area / 2))
              + mirror_ratio * draw("ota_offset", vth_mirror / np.sqrt(design.mirror.area / 2))
              - mirror_ratio * draw("ota_offset", vth_mirror / np.sqrt(design.mirror.area / 2)))
    gmid_p = _at(blocks, "m3", celsius)
    vth_m1 = draw("pmos_sources", vth_lvt / np.sqrt(design.m1.area))
    vth_m2 = draw("pmos_sources", vth_lvt / np.sqrt(design.m2.area))
    vth_m3 = draw("output_copy", vth_lvt / np.sqrt(design.m3.area))
    gmid_n = _at(blocks, "sink", celsius)
    vth_ref = draw("sinks", vth_n / np.sqrt(design.reference.area))
    vth_sinks = np.array([draw("sinks", vth_n / np.sqrt(sink.area)) for sink in design.sinks]).T

    devices = core_devices(blocks, design, celsius)
    r1 = devices["r1"] * (1 + draw("resistors", resistor_unit / np.sqrt(design.r1_units)))
    r2a = devices["r2a"] * (1 + draw("resistors", resistor_unit / np.sqrt(design.r2a_units)))
    r2b = devices["r2b"] * (1 + draw("resistors", resistor_unit / np.sqrt(design.r2b_units)))
    q1 = devices["q1"]._replace(is0=devices["q1"].is0 * (1 + draw("pnps", kit.pnp_is / np.sqrt(design.q1_units))))
    q2 = devices["q2"]._replace(is0=devices["q2"].is0 * (1 + draw("pnps", kit.pnp_is / np.sqrt(design.q2_units))))

    # A higher |Vth| in M2 than in M1 gives M2 less current at the shared gate.
    skew = gmid_p * (vth_m1 - vth_m2)
    nominal_offset = _at(blocks, "offset", celsius)
    branch = branch_current(np.full(count, celsius), q1, q2, r1, r2a, r2b, nominal_offset + offset, skew)
    ratio = np.array([np.interp(celsius, blocks.celsius, row) for row in blocks.ratio])
    copy = 1 + gmid_p * (vth_m1 - vth_m3)
    sinks = 1 + gmid_n * (vth_ref[:, None] - vth_sinks)
    # The correction joins in nb, after M3, so M3's copy error leaves it alone.
    spread = correction_spread(blocks, design, kit, celsius, draw, vth_m1, resistor_unit)
    core = branch * copy + _at(blocks, "correction", celsius) * (1 + spread) / blocks.untrimmed_ratio
    return core[:, None] * ratio[None, :] * sinks


def correction_spread(blocks, design, kit, celsius, draw, vth_m1, resistor_unit):
    """Relative error of I_curv in each sample, from the correction's own devices and M1's share.

    I_curv = (C D) / (A B) I_IN^2 / I_div with I_IN = I_MP - I_MS2, where MP copies M1 and MS2 takes
    a VBE/R current from the follower, as does the divisor I_div.
    """
    curv = design.curv

    def vth(name):
        group = curv[name]
        if group.device not in kit.vth:
            raise ModelError(f"correction: the kit's mismatch for {group.device} ({name}) is not read")
        return draw("correction", kit.vth[group.device] / np.sqrt(group.area))

    def value(name):
        return _at(blocks, f"curv_{name}", celsius)

    # In weak inversion the diodes A and B differ in VGS by n VT ln(A / B), which gives gm/Id.
    diode_a, diode_b = curv["xmqa"].units, curv["xmqb"].units
    with np.errstate(divide="ignore", invalid="ignore"):
        gmid_square = np.log(diode_a / diode_b) / (value("square_n2") - 2 * value("square_n1"))
    if not 0 < gmid_square < 1 / thermal_voltage(celsius + ZERO_CELSIUS):
        raise ModelError(f"correction bench: the squarer's diodes give a gm/Id of {gmid_square:.4g} /V at {celsius:g} C")
    square = gmid_square * (vth("xmqa") + vth("xmqb") - vth("xmqc") - vth("xmqd"))

    follower = vth("xma1") - vth("xma2") + value("load_over_pair") * (vth("xml1") - vth("xml2"))
    drive = (follower / value("core_va") - draw("correction", resistor_unit / np.sqrt(design.divisor_units))
             + value("gmid_drive") * vth("xmpd"))
    subtract = drive - value("gmid_drive") * vth("xmps") + value("gmid_subtract") * (vth("xms1") - vth("xms2"))
    divisor = drive - value("gmid_drive") * vth("xmpv") + value("gmid_divisor") * (vth("xmv1") - vth("xmv2"))

    # I_IN comes from the squarer's ideal relation, which reads about 5% below the simulated one. MP
    # runs at M1's current density, so it takes M1's gm/Id.
    ratio = curv["xmqc"].units * curv["xmqd"].units / (diode_a * diode_b)
    current_in = np.sqrt(_at(blocks, "correction", celsius) * value("divisor") / ratio)
    current_mp = current_in + value("subtract")
    stack = _at(blocks, "m3", celsius) * (vth_m1 - vth("xmp"))
    current = (current_mp * stack - value("subtract") * subtract) / current_in

    # Left out: the output limit's copies (MLO1, MLO2), which sit in the mirror's sources well short
    # of the limit, and the cascodes and vcn, whose offsets do not reach the currents.
    mirror = value("gmid_mirror") * (vth("xmo1") - vth("xmo2"))
    return 2 * current - divisor + square + mirror


CONTRIBUTIONS = ("ota_offset", "pmos_sources", "output_copy", "sinks", "resistors", "pnps", "correction")


def mismatch_report(blocks, design, kit, celsius):
    samples = mismatch_samples(blocks, design, kit, celsius, YIELD_SAMPLES, SEED)
    sigma = samples.std(axis=0, ddof=1) / samples.mean(axis=0) * 100
    contributions = {}
    for name in CONTRIBUTIONS:
        alone = mismatch_samples(blocks, design, kit, celsius, YIELD_SAMPLES, SEED, only=name)
        contributions[name] = float(np.max(alone.std(axis=0, ddof=1) / alone.mean(axis=0)) * 100)
    return samples, {"temp_c": celsius, "sigma_over_mean_pct": [float(value) for value in sigma],
                     "contributions_pct": contributions}


def yield_report(samples, celsius):
    """The specification's count on model samples: all four outputs inside +/-8% of the mean."""
    mean = samples.mean()
    inside = np.all(np.abs(samples / mean - 1) <= YIELD_TOLERANCE, axis=1)
    draws = len(samples) // YIELD_DRAW
    passing = 0
    for draw in range(draws):
        group = samples[draw * YIELD_DRAW:(draw + 1) * YIELD_DRAW]
        counted = np.all(np.abs(group / group.mean() - 1) <= YIELD_TOLERANCE, axis=1).sum()
        passing += int(counted >= YIELD_NEEDED)
    return {"temp_c": celsius, "samples": len(samples), "inside_fraction": float(inside.mean()),
            "worst_deviation_pct": float(np.max(np.abs(samples / mean - 1)) * 100),
            "draws_of_40": draws, "draws_passing": passing}


# NOISE

def noise_report(run):
    log = run.simulate("noise")
    match = operating_match(run, "noise", _sinks(run.raw("noise_op.raw"))[:, 0], "the noise bench's operating point")
    plot = run.raw("noise.raw")
    frequency = _vector(plot, plot.scale_name)
    density = np.abs(_vector(plot, "onoise_spectrum"))
    if np.any(density <= 0):
        raise ModelError("noise bench: output noise is zero at some frequency")
    total = re.search(r"(?im)^\s*onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not total:
        raise ModelError("noise bench: no onoise_total in its log")
    low, high = NOISE_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ModelError(f"noise bench covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")

    # Each device's share, integrated over the band. The poly resistors must be among them.
    devices = {name: float(value) for name, value in
               re.findall(r"(?m)^\s*onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*([-+0-9.eE]+)\s*$", log)}
    resistors = [float(value) for value in
                 re.findall(r"(?m)^\s*onoise_total_r\.xdut\.xcore\.\S+\.r(?:body|head)\s*=\s*([-+0-9.eE]+)", log)]
    if not devices or not resistors or not any(value > 0 for value in resistors):
        raise ModelError("noise bench: the core's poly resistors make no noise, or no device shares were printed")
    largest = sorted(devices.items(), key=lambda item: -item[1])[:3]
    spots = {f"{spot:g}": float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density))))
             for spot in NOISE_SPOTS}
    return {"estimate": True, "spot_a_per_rthz": spots, "rms_a": float(total.group(1)), "band_hz": list(NOISE_BAND),
            "operating_match_pct": match.value,
            "largest_rms_a": dict(largest), "core_resistors_rms_a": float(np.sqrt(np.sum(np.square(resistors))))}


# COMMAND BENCH

def _environment(*names):
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set: run the model through signoff")
        values[name] = value
    return values


def evaluate(run, corner):
    """Block benches, fits, the transistor I(T) and the comparison: the content of model.json."""
    design = read_design(run.netlist)
    blocks = run_blocks(run)
    predicted = predict_temperature(blocks, design)

    run.simulate("reference")
    reference_plot = run.raw("reference.raw")
    if not np.allclose(_vector(reference_plot, reference_plot.scale_name), blocks.celsius):
        raise ModelError("the reference bench swept other temperatures than the block benches")
    transistor = _sinks(reference_plot)
    coldest = int(np.argmin(blocks.celsius))
    match = operating_match(run, "reference", transistor[:, coldest], f"{blocks.celsius[coldest]:g} C")
    try:
        measure.check_operating(np.mean(transistor, axis=1), "the reference bench")
        worst = worst_disagreement(predicted, transistor)
        supply_currents = predict_supply(blocks, design, corner["temp"])
        line = measure.line_pct_per_v(blocks.supply, supply_currents)
        drift = measure.drift_ppm(blocks.celsius, predicted)
    except (measure.NoFigure, FitError) as error:
        raise ModelError(str(error)) from None

    return {**corner,
            "design": design.summary(),
            "temps_c": blocks.celsius.tolist(),
            "model_ua": (predicted.T * 1e6).tolist(),
            "transistor_ua": (transistor.T * 1e6).tolist(),
            "error_pct": worst.pct,
            "error_at": {"temp_c": float(blocks.celsius[worst.point]), "output": worst.output},
            "operating_match_pct": match.value,
            "drift_model_ppm": drift.value,
            "vdd_v": blocks.supply.tolist(),
            "line_model_ua": (supply_currents.T * 1e6).tolist(),
            "line_model_pct_per_v": line.value,
            "parameters": blocks.parameters()}


def bench():
    env = _environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                       "SIGNOFF_VDD", "SIGNOFF_TEMP")
    run = Run(Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
    corner = {"corner": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
              "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
    result = evaluate(run, corner)
    (run.folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")
    nominal = int(np.argmin(np.abs(np.asarray(result["temps_c"]) - 27)))
    print(f"error_pct = {result['error_pct']:.6g}")
    print(f"iout_27c_ua = {np.mean(result['model_ua'][nominal]):.6g}")
    print(f"drift_model_ppm = {result['drift_model_ppm']:.6g}")
    print(f"line_model_pct_per_v = {result['line_model_pct_per_v']:.6g}")


# REPORT

def resolve_corner(config, name):
    """A locked corner by its name, or by its process where only one corner has it."""
    if name in config.corners:
        return config.corners[name]
    matches = [corner for corner in config.corners.values() if corner.process == name]
    if len(matches) != 1:
        raise ModelError(f"corner {name!r}: choose one of {', '.join(config.corners)}")
    return matches[0]


def simulate_corner(corner, out):
    """Run the model bench through signoff at one corner, and return its run folder.

    signoff sim also judges every row of the bench at the corner it is given, so its exit status
    fails on model_output_typical away from tt. The run counts as done when the bench printed its
    figure and left model.json.
    """
    folder = out / corner.name / "sim"
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner.name, "--samples", "0", "--out", str(folder)]
    print("$ " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run signoff ({error.strerror})") from None
    output = result.stdout + result.stderr
    print(output, flush=True)
    run_folder = folder / "spec" / "model" / corner.name
    if f"model {corner.name}: error_pct=" not in output or not (run_folder / "model.json").is_file():
        raise ModelError(f"signoff sim of the model failed at {corner.name} (see {run_folder})")
    return run_folder


def report_text(report):
    model = report["model"]
    lines = [f"vieref model at {model['corner']} ({model['process']}, {model['vdd']:g} V, {model['temp']:g} C)",
             f"Run: {report['run']}", "",
             "Design read from the netlist: " + ", ".join(f"{key} {value}" for key, value in model["design"].items()),
             "", "Fitted parameters:"]
    lines += [f"  {key:28s} {value:.6g}" for key, value in model["parameters"].items()]
    lines += ["", " T (C) | model iout1..4 (uA)              | transistor iout1..4 (uA)"]
    for celsius, predicted, transistor in zip(model["temps_c"], model["model_ua"], model["transistor_ua"]):
        if celsius % 20 == 0 or celsius in (-40, 125, 27):
            lines.append(f"{celsius:6g} | " + " ".join(f"{value:7.4f}" for value in predicted)
                         + " | " + " ".join(f"{value:7.4f}" for value in transistor))
    lines += ["", f"Model against transistors: largest difference {model['error_pct']:.3f}% "
              f"at {model['error_at']['temp_c']:g} C on output {model['error_at']['output']}",
              f"Model drift: {model['drift_model_ppm']:.1f} ppm/C; model line sensitivity: "
              f"{model['line_model_pct_per_v']:.3f} %/V", ""]
    for entry in report["mismatch"]:
        lines.append(f"Model mismatch at {entry['temp_c']:g} C, sigma over mean of iout1..4: "
                     + ", ".join(f"{value:.2f}%" for value in entry["sigma_over_mean_pct"]))
        lines.append("  alone: " + ", ".join(f"{name} {value:.2f}%" for name, value in
                                             entry["contributions_pct"].items()))
    for entry in report["yield"]:
        lines.append(f"Model yield at {entry['temp_c']:g} C, computed on the model over {entry['samples']} samples: "
                     f"{entry['inside_fraction'] * 100:.2f}% keep all four outputs inside +/-8% of the mean; "
                     f"{entry['draws_passing']} of {entry['draws_of_40']} draws of 40 have 38 or more inside")
    noise = report["noise"]
    lines += ["", "Output current noise of sink 1, an estimate from .noise on the whole reference: "
              + ", ".join(f"{float(spot):g} Hz {value * 1e12:.3g} pA/rtHz" for spot, value in
                          noise["spot_a_per_rthz"].items())
              + f"; {noise['rms_a'] * 1e9:.3g} nA rms from {noise['band_hz'][0]:g} Hz to {noise['band_hz'][1]:g} Hz",
              "  largest shares: " + ", ".join(f"{name} {value * 1e9:.2f} nA" for name, value in
                                              noise["largest_rms_a"].items())
              + f"; the core's poly resistors {noise['core_resistors_rms_a'] * 1e9:.3f} nA"]
    return "\n".join(lines) + "\n"


def report(corner_name, out=OUT):
    started = document.now()
    head, clean = document.commit(ROOT)
    config = limits.load(CONFIG, ROOT)
    corner = resolve_corner(config, corner_name)
    run_folder = simulate_corner(corner, ROOT / out)
    run = Run(run_folder, run_folder / "header.spice", run_folder / "cells.spice")
    model = json.loads((run_folder / "model.json").read_text())
    design = read_design(run.netlist)
    # the model bench has just run the block benches in this folder
    blocks = run_blocks(run, simulate=False)
    kit = KitMismatch.read(run.header)

    mismatch, yields = [], []
    for celsius in MISMATCH_TEMPS:
        samples, entry = mismatch_report(blocks, design, kit, celsius)
        mismatch.append(entry)
        yields.append(yield_report(samples, celsius))
    state = "" if clean else " with uncommitted changes"
    result = {"corner": corner.name,
              "run": f"`python3 -m vieref.model --corner {corner_name}` on commit {head}{state}, started "
                     f"{started:%Y-%m-%d %H:%M} UTC, in {run_folder.relative_to(ROOT)}",
              "model": model, "mismatch": mismatch, "yield": yields, "noise": noise_report(run)}
    folder = ROOT / out / corner.name
    (folder / "report.json").write_text(json.dumps(result, indent=1) + "\n")
    text = report_text(result)
    (folder / "report.txt").write_text(text)
    print(text)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieref.model")
    parser.add_argument("--corner", help="locked corner, or a process with one corner (ss)")
    parser.add_argument("mode", nargs="?", choices=["bench"], help="run as signoff's command bench")
    options = parser.parse_args(arguments)
    try:
        if options.mode == "bench":
            bench()
        elif options.corner:
            report(options.corner)
        else:
            parser.error("give --corner, or bench under signoff")
    except (ModelError, FitError, limits.ConfigError, document.DocumentError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
