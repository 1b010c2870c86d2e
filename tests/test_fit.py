import numpy as np
import pytest

from vieref.fit import (ZERO_CELSIUS, FitError, PnpFit, Quadratic, fit_pnp, fit_quadratic, fit_resistor,
                        worst_disagreement)

CELSIUS = np.arange(-40.0, 126.0, 5.0)
KNOWN_PNP = PnpFit(is0=7.1e-18, xti=5.0, eg=1.125, ideality=1.01, residual_v=0.0)
CURRENTS = (1.5e-6, 4e-6)


def vbe_table(fit, currents=CURRENTS, celsius=CELSIUS):
    return np.array([fit.vbe(current, celsius + ZERO_CELSIUS) for current in currents])


# PNP

def test_pnp_fit_recovers_known_device():
    fit = fit_pnp(CELSIUS, CURRENTS, vbe_table(KNOWN_PNP))
    assert fit.is0 == pytest.approx(KNOWN_PNP.is0, rel=1e-3)
    assert fit.xti == pytest.approx(KNOWN_PNP.xti, abs=1e-3)
    assert fit.eg == pytest.approx(KNOWN_PNP.eg, abs=1e-4)
    assert fit.ideality == pytest.approx(KNOWN_PNP.ideality, abs=1e-5)
    assert fit.residual_v < 1e-6


def test_pnp_fit_tells_two_devices_apart():
    double = KNOWN_PNP._replace(is0=2 * KNOWN_PNP.is0)
    assert fit_pnp(CELSIUS, CURRENTS, vbe_table(double)).is0 == pytest.approx(2 * KNOWN_PNP.is0, rel=1e-3)
    lower_gap = KNOWN_PNP._replace(eg=1.0, xti=3.0)
    fit = fit_pnp(CELSIUS, CURRENTS, vbe_table(lower_gap))
    assert fit.eg == pytest.approx(1.0, abs=1e-4)
    assert fit.xti == pytest.approx(3.0, abs=1e-3)


def test_pnp_fit_slope_has_sign_of_a_diode():
    table = vbe_table(KNOWN_PNP)
    assert np.all(np.diff(table, axis=1) < 0)  # VBE falls with temperature
    fit = fit_pnp(CELSIUS, CURRENTS, table)
    kelvin = CELSIUS + ZERO_CELSIUS
    np.testing.assert_allclose(fit.vbe(2.6e-6, kelvin), KNOWN_PNP.vbe(2.6e-6, kelvin), atol=1e-6)


def test_pnp_fit_in_either_temperature_order():
    forward = fit_pnp(CELSIUS, CURRENTS, vbe_table(KNOWN_PNP))
    backward = fit_pnp(CELSIUS[::-1], CURRENTS, vbe_table(KNOWN_PNP)[:, ::-1])
    assert backward.is0 == pytest.approx(forward.is0, rel=1e-6)
    assert backward.eg == pytest.approx(forward.eg, abs=1e-7)


def test_scaled_pnp_is_units_in_parallel():
    kelvin = 300.15
    eight = KNOWN_PNP.scaled(8)
    assert KNOWN_PNP.vbe(1e-6, kelvin) - eight.vbe(1e-6, kelvin) == pytest.approx(
        KNOWN_PNP.ideality * 0.025865 * np.log(8), rel=1e-3)


@pytest.mark.parametrize("currents, table", [
    ((1.5e-6,), vbe_table(KNOWN_PNP, (1.5e-6,))),
    ((1.5e-6, 1.5e-6), vbe_table(KNOWN_PNP, (1.5e-6, 1.5e-6))),
    (CURRENTS, vbe_table(KNOWN_PNP)[:, :-1]),
    (CURRENTS, vbe_table(KNOWN_PNP) * 0 + np.nan),
    (CURRENTS, vbe_table(KNOWN_PNP) - 0.7),
])
def test_pnp_fit_rejects_bad_data(currents, table):
    with pytest.raises(FitError):
        fit_pnp(CELSIUS, currents, table)


# RESISTOR

def test_quadratic_recovers_known_coefficients():
    known = Quadratic(5000.0, 514e-6, 1.22e-6)
    fit = fit_quadratic(CELSIUS, known.value(CELSIUS))
    assert fit.r0 == pytest.approx(5000.0, rel=1e-9)
    assert fit.tc1 == pytest.approx(514e-6, rel=1e-6)
    assert fit.tc2 == pytest.approx(1.22e-6, rel=1e-6)


def test_quadratic_keeps_sign_of_coefficients():
    fit = fit_quadratic(CELSIUS, Quadratic(5000.0, -514e-6, -1.22e-6).value(CELSIUS))
    assert fit.tc1 == pytest.approx(-514e-6, rel=1e-6)
    assert fit.tc2 == pytest.approx(-1.22e-6, rel=1e-6)


def test_resistor_splits_body_and_heads():
    body = Quadratic(4975.0, 507e-6, 1.22e-6)
    heads = Quadratic(278.0, 0.0, 0.0)
    unit = body.value(CELSIUS) + heads.value(CELSIUS)
    double = 2 * body.value(CELSIUS) + heads.value(CELSIUS)
    fit = fit_resistor(CELSIUS, unit, double)
    assert fit.body.r0 == pytest.approx(4975.0, rel=1e-9)
    assert fit.body.tc1 == pytest.approx(507e-6, rel=1e-6)
    assert fit.heads.r0 == pytest.approx(278.0, rel=1e-9)
    assert fit.heads.tc1 == pytest.approx(0.0, abs=1e-12)
    np.testing.assert_allclose(fit.value(CELSIUS), unit, rtol=1e-12)


@pytest.mark.parametrize("unit, double", [
    (np.full(34, 5000.0), np.full(33, 10000.0)),
    (np.full(34, 5000.0), np.full(34, 4000.0)),
    (np.full(34, 5000.0), np.full(34, 11000.0)),
    (np.full(34, np.nan), np.full(34, 10000.0)),
])
def test_resistor_rejects_bad_data(unit, double):
    with pytest.raises(FitError):
        fit_resistor(CELSIUS, unit, double)


# AGREEMENT

def parabola(celsius, peak_celsius=60.0, depth=0.012):
    return 1 + depth * ((celsius - peak_celsius) / 100) ** 2


@pytest.mark.parametrize("descending", [False, True])
def test_worst_point_of_known_parabola(descending):
    celsius = CELSIUS[::-1] if descending else CELSIUS
    reference = np.tile(10e-6 * np.ones_like(celsius), (4, 1))
    model = reference * parabola(celsius)
    worst = worst_disagreement(model, reference)
    assert celsius[worst.point] == -40.0
    assert worst.pct == pytest.approx(1.2 * 1.0 ** 2, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_output_in_either_order(order):
    reference = np.full((4, len(CELSIUS)), 10e-6)
    scale = np.array([1.001, 0.99, 1.004, 1.0])[list(order)]
    worst = worst_disagreement(reference * scale[:, None], reference)
    assert worst.output == list(order).index(1) + 1
    assert worst.pct == pytest.approx(1.0, rel=1e-9)


def test_model_below_reference_counts_as_much_as_above():
    reference = np.full((1, 3), 10e-6)
    assert worst_disagreement(reference * 0.98, reference).pct == pytest.approx(2.0, rel=1e-9)
    assert worst_disagreement(reference * 1.02, reference).pct == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("model, reference", [
    (np.ones((4, 3)), np.ones((4, 2))),
    (np.ones((4, 3)), np.zeros((4, 3))),
    (np.full((4, 3), np.nan), np.ones((4, 3))),
    (np.ones((0, 3)), np.ones((0, 3))),
])
def test_worst_disagreement_rejects_bad_data(model, reference):
    with pytest.raises(FitError):
        worst_disagreement(model, reference)
