import pytest

from helpers import CASES
from vieref import limits
from vieref.limits import ConfigError


@pytest.fixture(scope="module")
def config():
    return limits.load("known_sweeps.toml", root=CASES)


# READING

def test_include_chain(config):
    assert list(config.corners) == ["tt", "ss_cold", "sf_cold", "ss_hot"]
    assert set(config.benches) == {"transient", "drift", "compliance", "ota_block"}
    assert [row.name for row in config.rows_of("transient.iout_min_ua")] == ["output_typical_min", "output_min"]
    assert config.row("output_typical_min").corners == ("tt",)
    assert config.row("mismatch_iout1").samples == 40
    assert config.row("drift_typical").stretch and config.row("drift_typical").bench == "drift"


def test_sources(config):
    assert config.row("drift").from_specification
    assert not config.row("ota_gain").from_specification
    assert config.corners["sf_cold"].source.endswith("known_sweeps.toml")
    assert config.corners["ss_cold"].passives == "high"
    assert config.corners["sf_cold"].passives == "typical"


def test_point_at_another_supply(config):
    corner = config.corners["ss_cold"].at(vdd=1.98, temp=125)
    assert (corner.name, corner.process, corner.res, corner.vdd, corner.temp) == ("ss_cold", "ss", "high", 1.98, 125)


def test_missing_include(tmp_path):
    (tmp_path / "top.toml").write_text('include = "absent.limits.toml"\n')
    with pytest.raises(ConfigError, match="cannot read"):
        limits.load("top.toml", root=tmp_path)


@pytest.mark.parametrize("text", ['[[spec]]\nname = "x"\nfigure = "a.b"\ncorners = "tt"\n',
                                  '[[corner]\nname = "tt"\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n',
                                  'corner = 3\n'],
                         ids=["corners not a list", "bad toml", "corner without temp", "corner not a table"])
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
