# Configurations of a build and the ageing conditions that they name

import pytest

from yagelib.cli import ConfigError, load_config

AGEING = "config/ageing.toml"


def write(tmp_path, conditions, ageing=AGEING):
    path = tmp_path / "build.toml"
    path.write_text(f'corner = "tt"\nconditions = {conditions}\ncells = ["sg13g2_dfrbp_1"]\nageing = "{ageing}"\n')
    return path


@pytest.mark.parametrize("conditions", ['["fresh"]', '["fresh", "reset_idle_36mv", "reset_idle_100mv"]'])
def test_fresh_and_known_conditions_load(tmp_path, conditions):
    config, digest = load_config(write(tmp_path, conditions))
    assert config["conditions"][0] == "fresh" and len(digest) == 8


@pytest.mark.parametrize("conditions, message", [
    ('["reset_idle_36mv"]', "must start with fresh"),
    ('["reset_idle_36mv", "fresh"]', "must start with fresh"),
    ('["fresh", "reset_idle_36mv", "reset_idle_36mv"]', "each condition once"),
    ('[]', "must start with fresh"),
    ('"fresh"', "must start with fresh"),
    ('["fresh", "reset_idle_36"]', "reset_idle_36 is not a condition"),
])
def test_wrong_conditions_fail(tmp_path, conditions, message):
    with pytest.raises(ConfigError, match=message):
        load_config(write(tmp_path, conditions))


def test_missing_ageing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        load_config(write(tmp_path, '["fresh", "reset_idle_36mv"]', ageing=tmp_path / "absent.toml"))


def test_garbled_ageing_file_fails(tmp_path):
    garbled = tmp_path / "ageing.toml"
    garbled.write_text("[conditions.x\n")
    with pytest.raises(ConfigError, match="garbled"):
        load_config(write(tmp_path, '["fresh", "x"]', ageing=garbled))


@pytest.mark.parametrize("name", ["config/ci.toml", "config/full.toml", "config/aged.toml"])
def test_committed_configurations_load(name):
    config, _ = load_config(name)
    assert config["conditions"][0] == "fresh"
