import numpy as np
import pytest
from scipy.optimize import brentq

from helpers import figures, run_ngspice, run_post, write_raw
from vieref.loop import tian_loop_gain, unity_gain
from vieref.measure import NoFigure
from vieref.raw import read_raw

# element values of tests/cases/loop_two_stage.cir
GM1, R1, C1, CC, GM2, RO, CO, RL, CL = 20e-6, 5e6, 50e-15, 2e-12, 100e-6, 200e3, 0.5e-12, 100e3, 2e-12


def two_port(frequency, cf=0.0, gr=0.0):
    """Admittances y11, y12, y21, y22 that the loop circuit shows to pgo (a) and pg (b).

    Nodal equations of a, b and the inner node x, with x eliminated.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zero = np.zeros_like(s)
    matrix = np.array([
        [1 / RO + s * (CO + CC), zero, GM2 - s * CC],
        [gr + zero, 1 / RL + s * (CL + cf), -s * cf],
        [-s * CC, -s * cf - GM1, 1 / R1 + s * (C1 + CC + cf)],
    ])
    outer, coupling, back, inner = matrix[:2, :2], matrix[:2, 2], matrix[2, :2], matrix[2, 2]
    y = outer - coupling[:, None] * back[None, :] / inner
    return y[0, 0], y[0, 1], y[1, 0], y[1, 1]


def unilateral_gain(frequency):
    """Return ratio y12 / (y11 + y22) of the loop without reverse transmission, written out."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    inner = 1 / R1 + s * (C1 + CC)
    y11 = 1 / RO + s * (CO + CC) + (GM2 - s * CC) * s * CC / inner
    y12 = (GM2 - s * CC) * GM1 / inner
    y22 = 1 / RL + s * CL
    return y12 / (y11 + y22)


def exact_unity(gain):
    """Unity-gain frequency and phase margin of an analytic loop gain, by root finding."""
    crossing = brentq(lambda log_f: np.log(abs(gain(np.exp(log_f)))), np.log(1e3), np.log(1e9), xtol=1e-12)
    frequency = np.exp(crossing)
    grid = np.logspace(0, np.log10(frequency), 20001)
    phase = np.degrees(np.unwrap(np.angle(gain(grid))))
    return frequency, 180 + phase[-1]


def runs(folder, node="pg"):
    voltage_run = read_raw(folder / "loop_v.raw")
    current_run = read_raw(folder / "loop_i.raw")
    return (np.real(voltage_run.scale), voltage_run[f"v({node})"], voltage_run["i(vprobe)"],
            current_run[f"v({node})"], current_run["i(vprobe)"])


# FORMULA ON A GENERAL TWO-PORT

def probe_runs(y):
    """Solve the probe network of the docstring directly: unknowns va, vb and the probe current."""
    (y11, y12), (y21, y22) = y
    results = []
    for source_volts, source_amps in ((1, 0), (0, 1)):
        # rows: KCL at a, KCL at b, probe voltage; i(vprobe) flows from a into b
        matrix = np.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
        va, vb, current = np.linalg.solve(matrix, [0, source_amps, source_volts])
        results += [vb, current]
    return results


@pytest.mark.parametrize("seed", range(5))
def test_formula_on_random_two_port(seed):
    generator = np.random.default_rng(seed)
    y = generator.normal(size=(2, 2)) + 1j * generator.normal(size=(2, 2))
    gain = tian_loop_gain(*probe_runs(y))
    assert gain == pytest.approx((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]), rel=1e-12)

    # turned round: a and b swap roles, and so do the two transfer admittances
    turned = y[::-1, ::-1]
    assert tian_loop_gain(*probe_runs(turned)) == pytest.approx(gain, rel=1e-12)


def test_formula_is_return_ratio_when_unilateral():
    y = np.array([[2e-5 + 1e-6j, 3e-3], [0, 1e-5 + 4e-6j]])
    assert tian_loop_gain(*probe_runs(y)) == pytest.approx(y[0, 1] / (y[0, 0] + y[1, 1]), rel=1e-12)


# KNOWN LOOPS IN NGSPICE

@pytest.fixture(scope="module")
def unilateral(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_unilateral")
    run_ngspice("loop_unilateral.sp", folder)
    return folder


def test_unilateral_loop_gain_matches_analysis(unilateral):
    frequency, v1, i1, v2, i2 = runs(unilateral)
    gain = tian_loop_gain(v1, i1, v2, i2)
    np.testing.assert_allclose(gain, unilateral_gain(frequency), rtol=1e-6)

    expected_unity, expected_margin = exact_unity(unilateral_gain)
    unity, margin, crossings = unity_gain(frequency, gain)
    assert crossings == 1
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 1.3e6 < unity < 1.45e6 and 68 < margin < 71


def test_unilateral_loop_needs_both_runs(unilateral):
    # each single injection is far off here, because both sides of the break have finite impedance
    frequency, v1, i1, v2, i2 = runs(unilateral)
    voltage_only = -(v1 + 1) / v1
    current_only = -i2 / (i2 + 1)
    exact = unilateral_gain(frequency)
    at = np.argmin(abs(abs(exact) - 1))
    assert abs(voltage_only[at] / exact[at] - 1) > 0.1
    assert abs(current_only[at] / exact[at] - 1) > 0.1


def test_bilateral_loop_and_turned_probe(tmp_path):
    forward = tmp_path / "forward"
    turned = tmp_path / "turned"
    forward.mkdir()
    turned.mkdir()
    run_ngspice("loop_bilateral.sp", forward)
    run_ngspice("loop_reversed.sp", turned)

    frequency, *forward_runs = runs(forward)
    y11, y12, y21, y22 = two_port(frequency, cf=0.3e-12, gr=-20e-6)
    gain = tian_loop_gain(*forward_runs)
    np.testing.assert_allclose(gain, (y12 + y21) / (y11 + y22), rtol=1e-6)
    np.testing.assert_allclose(tian_loop_gain(*runs(turned, "pgo")[1:]), gain, rtol=1e-6)

    def analytic(f):
        y11, y12, y21, y22 = two_port(f, cf=0.3e-12, gr=-20e-6)
        return (y12 + y21) / (y11 + y22)

    expected_unity, expected_margin = exact_unity(analytic)
    unity, margin, _ = unity_gain(frequency, gain)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    # the reverse path costs about 9 degrees against the unilateral loop
    assert expected_margin < exact_unity(unilateral_gain)[1] - 5


def test_loop_post(unilateral):
    result = run_post("loop", unilateral)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected_unity, expected_margin = exact_unity(unilateral_gain)
    assert values["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.1)
    assert values["unity_mhz"] == pytest.approx(expected_unity / 1e6, rel=2e-3)


def test_loop_post_off_its_settled_state(unilateral, tmp_path):
    for name in ("loop_v.raw", "loop_i.raw", "loop_op.raw"):
        (tmp_path / name).write_bytes((unilateral / name).read_bytes())
    # the stand-ins carry 10, 11, 9 and 10.5 uA; the settled run reads 11.5 uA on output 4
    time = np.linspace(0, 80e-6, 81)
    write_raw(tmp_path / "loop_settle.raw", [("time", time)] +
              [(f"i(isink{number})", np.full(time.size, value)) for number, value in
               enumerate((10e-6, 11e-6, 9e-6, 11.5e-6), start=1)])
    result = run_post("loop", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sink 4 reads 10.5 uA at the loop operating point and 11.5 uA" in result.stderr


def test_loop_post_guard(unilateral, tmp_path):
    for name in ("loop_v.raw", "loop_i.raw"):
        (tmp_path / name).write_bytes((unilateral / name).read_bytes())
    write_raw(tmp_path / "loop_op.raw", [("v(vdd)", [1.8])] +
              [(f"i(isink{number})", [10e-6 if number != 3 else 25e-6]) for number in range(1, 5)],
              plotname="Operating Point")
    result = run_post("loop", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "output 3" in result.stderr


# UNITY CROSSING

FREQUENCY = np.logspace(0, 9, 901)


def test_single_pole_reads_ninety_degrees():
    gain = 1e3 / (1 + 1j * FREQUENCY / 1e3)
    unity, margin, crossings = unity_gain(FREQUENCY, gain)
    assert crossings == 1
    assert unity == pytest.approx(1e3 * np.sqrt(1e6 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1e6 - 1))), abs=0.01)


def test_two_poles_known_margin():
    # second pole at 1 MHz, just above the unity frequency of 0.79 MHz
    gain = 1e4 / ((1 + 1j * FREQUENCY / 100) * (1 + 1j * FREQUENCY / 1e6))
    unity, margin, _ = unity_gain(FREQUENCY, gain)
    exact = brentq(lambda f: abs(1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6))) - 1, 1e5, 1e7)
    assert unity == pytest.approx(exact, rel=1e-3)
    expected = 180 - np.degrees(np.arctan(exact / 100) + np.arctan(exact / 1e6))
    assert margin == pytest.approx(expected, abs=0.05)
    assert 50 < margin < 53


def test_several_crossings_take_last_and_least():
    # |T| dips below 1 near 1 kHz, rises again and falls for good near 1 MHz
    magnitude = np.interp(np.log10(FREQUENCY), [0, 2, 3, 4, 6, 9], np.log10([100, 3, 0.5, 20, 1, 1e-3]))
    phase = np.interp(np.log10(FREQUENCY), [0, 3, 6, 9], np.radians([0, -150, -120, -180]))
    gain = 10 ** magnitude * np.exp(1j * phase)
    unity, margin, crossings = unity_gain(FREQUENCY, gain)
    assert crossings == 3
    assert unity == pytest.approx(1e6, rel=2e-2)
    assert margin < 60


@pytest.mark.parametrize("case", ["never_below", "starts_below", "positive", "nan", "zero"])
def test_unity_gives_no_figure(case):
    gain = {
        "never_below": 1e6 / (1 + 1j * FREQUENCY / 1e6),
        "starts_below": 0.5 / (1 + 1j * FREQUENCY / 1e3),
        "positive": -1e3 / (1 + 1j * FREQUENCY / 1e3),
        "nan": np.where(FREQUENCY > 1e5, np.nan, 1e3 / (1 + 1j * FREQUENCY / 1e3)),
        "zero": np.where(FREQUENCY > 1e8, 0, 1e3 / (1 + 1j * FREQUENCY / 1e3)),
    }[case]
    with pytest.raises(NoFigure):
        unity_gain(FREQUENCY, gain)
