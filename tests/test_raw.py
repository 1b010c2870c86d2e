import numpy as np
import pytest

from helpers import figures, run_ngspice, run_post, write_raw
from vieref.raw import RawError, read_raw


def divider(frequency=0.0, supply=1.0):
    impedance = 1 / (1 / 1e3 + 1 / 1e6 + 2j * np.pi * frequency * 1e-9)
    return supply * impedance / (1e3 + impedance)


# FILES MADE BY NGSPICE

@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_formats")
    run_ngspice("raw_formats.sp", folder)
    return folder


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_dc_sweep_from_ngspice(ngspice_files, form):
    plot = read_raw(ngspice_files / f"dc_{form}.raw")
    supply = np.linspace(1.98, 1.62, 10)
    assert plot.scale_name == "v(v-sweep)"
    assert not plot.is_complex
    np.testing.assert_allclose(plot.scale, supply, rtol=1e-12)
    np.testing.assert_allclose(plot["v(out)"], divider(0, supply).real, rtol=1e-9)
    np.testing.assert_allclose(plot["isink"], divider(0, supply).real / 1e6, rtol=1e-6)
    np.testing.assert_array_equal(plot["ISINK"], plot["i(isink)"])


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_from_ngspice(ngspice_files, form):
    plot = read_raw(ngspice_files / f"ac_{form}.raw")
    frequency = np.real(plot.scale)
    assert plot.is_complex
    assert plot.points == 41
    np.testing.assert_allclose(frequency[[0, -1]], [1e3, 1e7], rtol=1e-12)
    np.testing.assert_allclose(plot["out"], divider(frequency), rtol=1e-9)


# FILES MADE HERE

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("complex_data", [False, True])
def test_round_trip(tmp_path, binary, complex_data):
    scale = np.array([1.0, 2.0, 5.0])
    values = np.array([1e-5, -2e-6, 3.25e-4]) * (1 + 0.5j if complex_data else 1)
    write_raw(tmp_path / "x.raw", [("frequency", scale), ("i(isink1)", values)], binary=binary)
    plot = read_raw(tmp_path / "x.raw")
    np.testing.assert_array_equal(np.real(plot.scale), scale)
    np.testing.assert_allclose(plot["isink1"], values, rtol=1e-15)
    assert plot.is_complex == complex_data


# BROKEN FILES

def good_binary(path):
    write_raw(path, [("time", np.linspace(0, 1, 5)), ("v(a)", np.arange(5.0))])
    return path.read_bytes()


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["empty", "text", "noise", "truncated", "header", "count", "two_plots"])
def test_garbled_binary(tmp_path, damage):
    path = tmp_path / "x.raw"
    data = good_binary(path)
    noise = np.random.default_rng(7).integers(0, 256, 400, dtype=np.uint8).tobytes()
    broken = {
        "empty": b"",
        "text": b"this is not a raw file\n",
        "noise": noise,
        "truncated": data[:-12],
        "header": data.replace(b"No. Points: 5", b"No. Points: five"),
        "count": data.replace(b"No. Variables: 2", b"No. Variables: 3"),
        "two_plots": data + data,
    }[damage]
    path.write_bytes(broken)
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("damage", ["truncated", "value", "numbering", "extra"])
def test_garbled_ascii(tmp_path, damage):
    path = tmp_path / "x.raw"
    write_raw(path, [("time", np.linspace(0, 1, 4)), ("v(a)", np.arange(4.0))], binary=False)
    text = path.read_text()
    lines = text.splitlines()
    broken = {
        "truncated": "\n".join(lines[:-3]),
        "value": text.replace("3.0000000000000000e+00", "3.0e+0x"),
        "numbering": text.replace(" 2\t", " 7\t"),
        "extra": text + "\t1.0\n",
    }[damage]
    path.write_text(broken)
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "x.raw", [("time", [0.0, 1.0]), ("i(isink1)", [1.0, 2.0])])
    with pytest.raises(RawError, match="no vector 'isink2'"):
        read_raw(tmp_path / "x.raw")["isink2"]


# THROUGH THE POST SCRIPT

@pytest.mark.parametrize("bench", ["transient", "drift", "line", "compliance", "loop", "psrr", "step", "held", "deadzone", "curvstart"])
def test_post_fails_without_raw(tmp_path, bench):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("bench", ["transient", "drift", "line", "compliance", "loop", "psrr", "step", "held", "deadzone", "curvstart"])
def test_post_fails_on_garbled_raw(tmp_path, bench):
    names = {"transient": ["transient"], "drift": ["drift", "drift_settle"], "line": ["line", "line_settle"],
             "compliance": [f"compliance{n}" for n in range(1, 5)] + ["compliance_settle"],
             "loop": ["loop_op", "loop_v", "loop_i", "loop_settle"], "psrr": ["psrr", "psrr_op", "psrr_settle"],
             "step": ["step"],
             "held": ["held", "ramp"], "deadzone": ["deadzone", "ramp"],
             "curvstart": ["curvlow", "curvhigh", "ramp"]}[bench]
    for name in names:
        data = good_binary(tmp_path / f"{name}.raw")
        (tmp_path / f"{name}.raw").write_bytes(data[:-20])
    result = run_post(bench, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_post_reads_signoff_dir(tmp_path):
    temperature = np.arange(-40.0, 126.0, 5.0)
    current = 10e-6 * (1 + 100e-6 * (temperature - 27))
    write_raw(tmp_path / "drift.raw", [("temp-sweep", temperature)] +
              [(f"i(isink{n})", current) for n in range(1, 5)], plotname="DC transfer characteristic")
    time = np.linspace(0, 80e-6, 81)
    write_raw(tmp_path / "drift_settle.raw", [("time", time)] +
              [(f"i(isink{n})", np.full(time.size, current[0])) for n in range(1, 5)])
    result = run_post("drift", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"drift_ppm": pytest.approx(100, rel=1e-6)}
