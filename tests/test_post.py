import shutil

import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches_known")
    run_ngspice("benches_known.sp", folder)
    return folder


@pytest.fixture
def copy(benches, tmp_path):
    for path in benches.glob("*.raw"):
        shutil.copy(path, tmp_path)
    return tmp_path


# KNOWN FIGURES FROM NGSPICE

@pytest.mark.parametrize("bench, expected", [
    ("drift", {"drift_ppm": 150}),
    ("line", {"line_pct_per_v": 0.8}),
    # sink 3 is the most curved: 0.5 V from its vertex at 1.4 V, 0.8 V at 1.7 V
    ("compliance", {"deviation_pct": 0.12 * 0.5 ** 2 * 100, "deviation_wide_pct": 0.12 * 0.8 ** 2 * 100}),
    # output 2 sees 1e-7 A/V of ripple plus 4e-8 A/V from its supply slope, at every frequency
    ("psrr", {"psrr_100k_db": -20 * np.log10(1.4e-7 / 10e-6), "psrr_min_db": -20 * np.log10(1.4e-7 / 10e-6)}),
])
def test_known_figure(benches, bench, expected):
    result = run_post(bench, benches)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {name: pytest.approx(value, rel=1e-5) for name, value in expected.items()}


# FAILURES

def test_compliance_sink_off_its_operating_point(copy):
    write_raw(copy / "compliance2.raw", [("v(v-sweep)", np.linspace(0.4, 1.4, 11)),
                                         ("i(isink)", np.full(11, 2e-6))], plotname="DC transfer characteristic")
    result = run_post("compliance", copy)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sink 2" in result.stderr


def test_compliance_sweep_short_of_the_wide_range(copy):
    write_raw(copy / "compliance3.raw", [("v(v-sweep)", np.linspace(0.4, 1.4, 11)),
                                         ("i(isink)", np.full(11, 10e-6))], plotname="DC transfer characteristic")
    result = run_post("compliance", copy)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "short of 0.4 to 1.7" in result.stderr


def test_compliance_missing_sweep(copy):
    (copy / "compliance4.raw").unlink()
    result = run_post("compliance", copy)
    assert result.returncode == 1
    assert result.stdout == ""


def test_drift_short_sweep(copy):
    temperature = np.arange(-40.0, 86.0, 5.0)
    write_raw(copy / "drift.raw", [("temp-sweep", temperature)] +
              [(f"i(isink{n})", np.full(temperature.size, 1e-5)) for n in range(1, 5)])
    result = run_post("drift", copy)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "short" in result.stderr


def test_psrr_needs_ac_plot(copy):
    shutil.copy(copy / "psrr_op.raw", copy / "psrr.raw")
    result = run_post("psrr", copy)
    assert result.returncode == 1
    assert "expected an AC analysis" in result.stderr


def test_psrr_needs_operating_point(copy):
    shutil.copy(copy / "line.raw", copy / "psrr_op.raw")
    result = run_post("psrr", copy)
    assert result.returncode == 1
    assert "expected one operating point" in result.stderr


def psrr_files(folder, ripple, frequency=np.logspace(3, 7, 41)):
    write_raw(folder / "psrr_op.raw", [("v(v-sweep)", [0.0])] +
              [(f"i(isink{number})", [10e-6]) for number in range(1, 5)], plotname="Operating Point")
    write_raw(folder / "psrr.raw", [("frequency", frequency.astype(complex))] +
              [(f"i(isink{number})", row) for number, row in enumerate(ripple, start=1)], plotname="AC Analysis")
    settle(folder / "psrr_settle.raw", np.full(4, 10e-6))


def settle(path, currents):
    time = np.linspace(0, 80e-6, 81)
    write_raw(path, [("time", time)] + [(f"i(isink{number})", np.full(time.size, current))
                                        for number, current in enumerate(currents, start=1)])


@pytest.mark.parametrize("reverse", [False, True])
def test_psrr_worst_over_the_band(tmp_path, reverse):
    # one output is worst at 100 kHz (1e-7, 40 dB), another at 3.16 MHz (1e-6, 20 dB)
    frequency = np.logspace(3, 7, 41)
    ripple = np.full((4, 41), 1e-8 + 0j)
    ripple[1, 20] = 1e-7
    ripple[3, 35] = -1e-6j
    if reverse:
        ripple = ripple[::-1]
    psrr_files(tmp_path, ripple)
    result = run_post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"psrr_100k_db": pytest.approx(40, rel=1e-9),
                                      "psrr_min_db": pytest.approx(20, rel=1e-9)}
    at_100k, over_band = (3, 1) if reverse else (2, 4)
    assert f"worst output {at_100k} at 100 kHz, {over_band} at 3.162 MHz" in result.stderr


def test_psrr_sweep_short_of_the_band(tmp_path):
    psrr_files(tmp_path, np.full((4, 31), 1e-8 + 0j), np.logspace(3, 6, 31))
    result = run_post("psrr", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "misses 1000 to 1e+07 Hz" in result.stderr


# OPERATING POINT AGAINST THE SETTLED TRANSIENT

@pytest.mark.parametrize("bench", ["drift", "line", "psrr"])
def test_bench_reports_its_agreement(benches, bench):
    result = run_post(bench, benches)
    assert result.returncode == 0, result.stderr
    assert "operating point within 0.0000% of the settled transient" in result.stderr


@pytest.mark.parametrize("bench, where", [("drift", "at -40 C"), ("line", "at a 1.62 V supply"),
                                          ("psrr", "at the operating point")])
def test_bench_off_its_settled_state(copy, bench, where):
    # the drift and line sinks are known at -40 C and 1.62 V; sink 3 is moved by 0.2% here
    known = {"drift": [1 + 40e-6 * -67, 1 - 150e-6 * -67, 1 + 100e-6 * -67, 1 + 70e-6 * -67],
             "line": [1 - 0.002 * 0.18, 1 - 0.004 * 0.18, 1 + 0.008 * 0.18, 1 - 0.001 * 0.18],
             "psrr": [1, 1, 1, 1]}[bench]
    currents = 10e-6 * np.array(known)
    currents[2] *= 1.002
    settle(copy / f"{bench}_settle.raw", currents)
    result = run_post(bench, copy)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"sink 3 reads" in result.stderr and where in result.stderr


@pytest.mark.parametrize("bench", ["drift", "line", "compliance", "psrr"])
def test_bench_without_settled_transient(copy, bench):
    (copy / f"{bench}_settle.raw").unlink()
    result = run_post(bench, copy)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{bench}_settle.raw" in result.stderr


def compliance_sweep(path, swept, other_currents, voltage=np.linspace(0.4, 1.7, 27)):
    """A flat sweep of sink swept at 10 uA, with the other sinks at other_currents (A each)."""
    columns = [("v(v-sweep)", voltage), ("i(isink)", np.full(voltage.size, 10e-6))]
    for number in range(1, 5):
        value = 10e-6 if number == swept else other_currents[number - 1]
        columns.append((f"i(isink{number})", np.full(voltage.size, value)))
    write_raw(path, columns, plotname="DC transfer characteristic")


@pytest.mark.parametrize("swept", [1, 4])
def test_compliance_judges_the_unswept_sinks(tmp_path, swept):
    settle(tmp_path / "compliance_settle.raw", np.full(4, 10e-6))
    for number in range(1, 5):
        compliance_sweep(tmp_path / f"compliance{number}.raw", number, np.full(4, 10e-6))

    # the swept sink itself may read anything at its own sweep's points
    compliance_sweep(tmp_path / f"compliance{swept}.raw", swept, np.full(4, 10e-6))
    assert run_post("compliance", tmp_path).returncode == 0

    # an unswept sink 2.7% low, as the false state at fs, 1.62 V, -40 C left them
    other = 2 if swept != 2 else 3
    currents = np.full(4, 10e-6)
    currents[other - 1] = 9.73e-6
    compliance_sweep(tmp_path / f"compliance{swept}.raw", swept, currents)
    result = run_post("compliance", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"sink {other} reads 9.73 uA at sink {swept} swept to 0.4 V and 10 uA" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["noise"], ["drift", "a", "b"]])
def test_usage(arguments, tmp_path):
    assert run_post(*arguments, signoff_dir=tmp_path).returncode == 2


def test_no_folder():
    result = run_post("drift")
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
