import pytest

from helpers import CASES
from vieref import limits
from vieref.limits import ConfigError


@pytest.fixture(scope="module")
def config():
    return limits.load("known_sweeps.toml", root=CASES)


def point(config, name, vdd=None, temp=None):
    return config.corners[name].at(vdd=vdd, temp=temp)


# READING

def test_include_chain(config):
    assert list(config.corners) == ["tt", "ss_cold", "sf_cold", "ss_hot"]
    assert set(config.benches) == {"transient", "drift", "compliance", "ota_block"}
    assert [row.name for row in config.rows_of("transient.iout_min_ua")] == ["output_typical_min", "output_min"]
    assert config.row("ota_gain").minimum == 70
    assert config.row("ota_gain").at == (("vdd", (1.62, 1.98)),)
    assert config.row("compliance").at == (("vdd", (1.62, 1.62)),)


def test_sources(config):
    assert config.row("drift").from_specification
    assert not config.row("ota_gain").from_specification
    assert config.corners["sf_cold"].source.endswith("known_sweeps.toml")
    assert config.corners["ss_cold"].passives == "high"
    assert config.corners["sf_cold"].passives == "typical"


def test_limit_text(config):
    assert config.row("output_min").limit_text() == "at least 5 uA"
    assert config.row("compliance").limit_text() == "at most 1 %"
    assert config.row("unity_record").limit_text() == "no limit"


def test_missing_include(tmp_path):
    (tmp_path / "top.toml").write_text('include = "absent.limits.toml"\n')
    with pytest.raises(ConfigError, match="cannot read"):
        limits.load("top.toml", root=tmp_path)


@pytest.mark.parametrize("text", ['[[spec]]\nname = "x"\nfigure = "a.b"\nmin = "ten"\n',
                                  '[[corner]\nname = "tt"\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n',
                                  'corner = 3\n'],
                         ids=["word limit", "bad toml", "corner without temp", "corner not a table"])
def test_garbled_config(tmp_path, text):
    (tmp_path / "top.toml").write_text(text)
    with pytest.raises(ConfigError):
        limits.load("top.toml", root=tmp_path)


def test_corner_defined_twice_differently(tmp_path):
    (tmp_path / "a.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "top.toml").write_text('include = "a.limits.toml"\n[[corner]]\nname = "tt"\nprocess = "tt"\n'
                                       'vdd = 1.8\ntemp = 25\n')
    with pytest.raises(ConfigError, match="differs"):
        limits.load("top.toml", root=tmp_path)


# WHERE A ROW HOLDS

def test_every_corner_row_holds_anywhere(config):
    row = config.row("output_min")
    for name in config.corners:
        assert limits.applies(row, point(config, name, vdd=1.98, temp=125), config.corners)


def test_typical_row_holds_at_typical_only(config):
    row = config.row("output_typical_min")
    assert limits.applies(row, point(config, "tt"), config.corners)
    assert not limits.applies(row, point(config, "tt", vdd=1.62), config.corners)
    assert not limits.applies(row, point(config, "tt", temp=-40), config.corners)
    assert not limits.applies(row, point(config, "ss_cold", vdd=1.8, temp=27), config.corners)


def test_supply_span(config):
    drift, compliance = config.row("drift"), config.row("compliance")
    for vdd in (1.62, 1.8, 1.98):
        assert limits.applies(drift, point(config, "ss_cold", vdd=vdd), config.corners)
    assert limits.applies(compliance, point(config, "ss_cold", vdd=1.62), config.corners)
    assert not limits.applies(compliance, point(config, "ss_cold", vdd=1.98), config.corners)
    assert not limits.applies(drift, point(config, "ss_cold", vdd=2.2), config.corners)


def test_sample_and_record_rows_never_hold(config):
    assert not limits.applies(config.row("mismatch_iout1"), point(config, "ss_cold"), config.corners)
    assert not limits.applies(config.row("unity_record"), point(config, "tt"), config.corners)


def test_unknown_condition_fails(tmp_path):
    (tmp_path / "top.toml").write_text('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\nat = {cload = ["1p"]}\n')
    loaded = limits.load("top.toml", root=tmp_path)
    with pytest.raises(ConfigError, match="cload"):
        limits.applies(loaded.row("x"), limits.Corner("tt", "tt", 1.8, 27), loaded.corners)


def test_unknown_corner_fails(tmp_path):
    (tmp_path / "top.toml").write_text('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\ncorners = ["nokit_hot"]\n')
    loaded = limits.load("top.toml", root=tmp_path)
    with pytest.raises(ConfigError, match="nokit_hot"):
        limits.applies(loaded.row("x"), limits.Corner("tt", "tt", 1.8, 27), loaded.corners)


# JUDGING

@pytest.mark.parametrize("value, met", [(5.0, True), (4.99, False), (20.0, True), (float("nan"), False)])
def test_minimum_edge(config, value, met):
    assert config.row("output_min").met(value) is met


def test_judge_names_each_row(config):
    marks = limits.judge(9.0, config.rows_of("transient.iout_min_ua"), point(config, "tt"), config.corners)
    assert [(row.name, met) for row, met in marks] == [("output_typical_min", False), ("output_min", True)]
    marks = limits.judge(9.0, config.rows_of("transient.iout_min_ua"), point(config, "sf_cold"), config.corners)
    assert [(row.name, met) for row, met in marks] == [("output_min", True)]
