# Configurations of a build and the ageing conditions that they name

import pytest

from yagelib.cli import ConfigError, load_config
from yagelib.surrogate_flow import FlowError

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


# fixed list of fits
def selection(config, arc=None, state=None):
    from yagelib.cells import load_cell
    from yagelib.surrogate_flow import Selection, selected_arcs

    chosen = selected_arcs(load_cell("sg13g2_dfrbp_1"), Selection(arc=arc, state=state), config)
    return [(arc.name, state.name) for arc, states in chosen for state in states]


def test_listed_fits_select_only_their_states():
    print("selecting the listed first states of recovery and removal")
    config = {"fits": [["removal", "d1_clocked"], ["recovery", "d1_clocked"]]}
    assert selection(config) == [("recovery", "d1_clocked"), ("removal", "d1_clocked")]
    assert len(selection({})) == 10


def test_named_state_overrides_the_list():
    print("naming a state that the list lacks")
    assert selection({"fits": [["recovery", "d1_clocked"]]}, "clock_low", "capture1") == [("clock_low", "capture1")]


@pytest.mark.parametrize("fits, message", [
    ([], "at least one"),
    ("recovery", "at least one"),
    ([["recovery"]], "not an \\[arc, state\\] pair"),
    ([["recovery", "d1_clocked", "x"]], "not an \\[arc, state\\] pair"),
    ([["recovery", "d0_clocked"]], "no arc recovery with a state d0_clocked"),
    ([["recovery", "d1_clocked"], ["setup", "d1_clocked"]], "no arc setup"),
])
def test_garbled_list_of_fits_fails(fits, message):
    print(f"selecting from the list {fits!r}")
    with pytest.raises(FlowError, match=message):
        selection({"fits": fits})
