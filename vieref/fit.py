from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
NOMINAL_CELSIUS = 27.0
NOMINAL_KELVIN = NOMINAL_CELSIUS + ZERO_CELSIUS
IDEALITY_RANGE = (0.9, 1.3)


class FitError(Exception):
    """The data cannot give a fit: missing, mismatched, non-finite or out of range."""


def thermal_voltage(kelvin):
    return BOLTZMANN * np.asarray(kelvin, dtype=float) / CHARGE


def _temperatures(celsius, points=4):
    celsius = np.asarray(celsius, dtype=float)
    if celsius.ndim != 1 or len(celsius) < points:
        raise FitError(f"need at least {points} temperatures, got {celsius.size}")
    if not np.all(np.isfinite(celsius)) or len(np.unique(celsius)) != len(celsius):
        raise FitError("temperatures must be finite and distinct")
    return celsius


def _matching(label, celsius, values):
    values = np.asarray(values, dtype=float)
    if values.shape != celsius.shape:
        raise FitError(f"{label}: {values.size} values for {celsius.size} temperatures")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{label}: values hold NaN or infinity")
    return values


# PNP

class PnpFit(NamedTuple):
    """Emitter current I = Is(T) exp(VBE / (n VT)), with
    Is(T) = is0 (T / T0)^xti exp(-eg q / k (1 / T - 1 / T0)) and T0 at 27 C."""
    is0: float  # A
    xti: float
    eg: float  # eV
    ideality: float
    residual_v: float  # largest |VBE error| over the fitted points

    def saturation(self, kelvin):
        kelvin = np.asarray(kelvin, dtype=float)
        return (self.is0 * (kelvin / NOMINAL_KELVIN) ** self.xti
                * np.exp(-self.eg * CHARGE / BOLTZMANN * (1 / kelvin - 1 / NOMINAL_KELVIN)))

    def vbe(self, current, kelvin):
        return self.ideality * thermal_voltage(kelvin) * np.log(current / self.saturation(kelvin))

    def scaled(self, units):
        """The same device as `units` units in parallel."""
        return self._replace(is0=self.is0 * units)


def _pnp_for_ideality(ideality, kelvin, currents, vbe):
    # ln I - VBE / (n VT) = ln is0 + xti ln(T / T0) - eg q / k (1 / T - 1 / T0), linear in the three
    vt = thermal_voltage(kelvin)
    target = np.log(currents) - vbe / (ideality * vt)
    basis = np.column_stack([np.ones_like(kelvin), np.log(kelvin / NOMINAL_KELVIN),
                             -CHARGE / BOLTZMANN * (1 / kelvin - 1 / NOMINAL_KELVIN)])
    (log_is0, xti, eg), *_ = np.linalg.lstsq(basis, target, rcond=None)
    fit = PnpFit(float(np.exp(log_is0)), float(xti), float(eg), float(ideality), 0.0)
    error = np.max(np.abs(fit.vbe(currents, kelvin) - vbe))
    return fit._replace(residual_v=float(error))


def fit_pnp(celsius, currents, vbe):
    """Fit is0, xti, eg and the ideality to VBE(T) taken at two or more emitter currents.

    vbe holds one row a current, one column a temperature.
    """
    celsius = _temperatures(celsius)
    currents = np.asarray(currents, dtype=float)
    vbe = np.atleast_2d(np.asarray(vbe, dtype=float))
    if currents.ndim != 1 or len(np.unique(currents)) < 2 or np.any(currents <= 0):
        raise FitError("need two or more distinct positive emitter currents")
    if vbe.shape != (len(currents), len(celsius)):
        raise FitError(f"VBE table is {vbe.shape}, expected {(len(currents), len(celsius))}")
    if not np.all(np.isfinite(vbe)) or np.any(vbe < 0.2) or np.any(vbe > 1.2):
        raise FitError("VBE outside 0.2 to 1.2 V: not a forward-biased pnp")

    kelvin = np.tile(celsius + ZERO_CELSIUS, len(currents))
    flat_currents = np.repeat(currents, len(celsius))
    flat_vbe = vbe.ravel()
    search = minimize_scalar(lambda n: _pnp_for_ideality(n, kelvin, flat_currents, flat_vbe).residual_v,
                             bounds=IDEALITY_RANGE, method="bounded", options={"xatol": 1e-7})
    fit = _pnp_for_ideality(search.x, kelvin, flat_currents, flat_vbe)
    if min(abs(fit.ideality - bound) for bound in IDEALITY_RANGE) < 1e-4:
        raise FitError(f"ideality {fit.ideality:.4f} at the edge of its range {IDEALITY_RANGE}")
    return fit


# RESISTOR

class Quadratic(NamedTuple):
    """R(T) = r0 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)."""
    r0: float  # ohm
    tc1: float  # 1/K
    tc2: float  # 1/K^2

    def value(self, celsius):
        delta = np.asarray(celsius, dtype=float) - NOMINAL_CELSIUS
        return self.r0 * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def fit_quadratic(celsius, ohms):
    celsius = _temperatures(celsius, points=3)
    ohms = _matching("resistance", celsius, ohms)
    if np.any(ohms <= 0):
        raise FitError("resistance must be positive")
    c2, c1, c0 = np.polyfit(celsius - NOMINAL_CELSIUS, ohms, 2)
    return Quadratic(float(c0), float(c1 / c0), float(c2 / c0))


class UnitResistor(NamedTuple):
    """One resistor unit: a body that scales with length, plus heads that do not."""
    body: Quadratic
    heads: Quadratic

    def value(self, celsius):
        return self.body.value(celsius) + self.heads.value(celsius)


def fit_resistor(celsius, unit_ohms, double_ohms):
    """Split a unit and a unit of twice its length into body and heads, and fit each."""
    celsius = _temperatures(celsius, points=3)
    unit_ohms = _matching("unit", celsius, unit_ohms)
    double_ohms = _matching("double unit", celsius, double_ohms)
    body = double_ohms - unit_ohms
    heads = unit_ohms - body
    if np.any(body <= 0) or np.any(heads <= 0):
        raise FitError("the double unit must exceed the unit by less than the unit itself")
    return UnitResistor(fit_quadratic(celsius, body), fit_quadratic(celsius, heads))


# AGREEMENT

class Disagreement(NamedTuple):
    pct: float  # largest |model / reference - 1|, in percent
    point: int  # index along the sweep
    output: int  # 1 to 4


def worst_disagreement(model, reference):
    """Largest |model / reference - 1| over every output (rows) and sweep point (columns)."""
    model = np.atleast_2d(np.asarray(model, dtype=float))
    reference = np.atleast_2d(np.asarray(reference, dtype=float))
    if model.shape != reference.shape or model.size == 0:
        raise FitError(f"model {model.shape} and reference {reference.shape} differ in shape")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))) or np.any(reference <= 0):
        raise FitError("currents must be finite, and the reference positive")
    error = np.abs(model / reference - 1)
    output, point = np.unravel_index(np.argmax(error), error.shape)
    return Disagreement(float(error[output, point] * 100), int(point), int(output) + 1)
