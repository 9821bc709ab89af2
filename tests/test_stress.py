# Stress probabilities and PMOS groups

import pytest

from yagelib import cells, netlist, stress
from yagelib.stress import StressError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
VDD = 1.2


# hand check on a netlist of our own
def pair_cell():
    """A description of the inverter pair and transmission gate, which stores nothing."""
    return cells.Cell(name="stress_pair", storage="none", ports=("A", "EN", "ENB", "Z", "VDD", "VSS"),
                      inputs=("A", "EN", "ENB"), output="Z", loads=("Z",), functions={}, ff={}, clock={"pin": None},
                      data="A", side={}, asynchronous=())


@pytest.fixture(scope="module")
def pair(kit, corner, work_folder):
    cell = pair_cell()
    folder = work_folder("stress_pair")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stress_pair.sp"
    path.write_text((CASES / "stress_pair.sp").read_text())
    states = stress.static_states(cell)
    voltages = stress.run_states(kit, folder / "runs", cell, path, corner.section, 25, VDD, states)
    devices = stress.pmos_devices(path.read_text())
    patterns = {device.name: tuple(stress.stressed(device, state, VDD) for state in voltages) for device in devices}
    return cell, states, stress.group_devices(devices, patterns)


def test_hand_patterns_of_the_pair(pair):
    cell, states, groups = pair

    # Read off the netlist: XP1 (gate A) is stressed while A is low, XP2 (gate Y = !A) while A is
    # high, and XP3 (gate ENB, between Z and W = A) while ENB is low and A high.
    expected = {"XP1": lambda levels: levels["A"] == 0, "XP2": lambda levels: levels["A"] == 1,
                "XP3": lambda levels: levels["ENB"] == 0 and levels["A"] == 1}
    by_device = {device: group for group in groups for device in group.devices}
    for name, rule in expected.items():
        pattern = [rule(dict(state.levels)) for state in states]
        print(f"{name} in group {by_device[name].name}: stressed in {sum(pattern)} of {len(states)} states")
        assert list(by_device[name].pattern) == pattern
    assert sorted(group.name for group in groups) == ["a", "enb", "y"]


@pytest.mark.parametrize("a, enb", [(0.9, 0.2), (0.2, 0.9)])
def test_hand_probabilities_of_the_pair(pair, a, enb):
    cell, states, groups = pair
    probabilities = {"A": a, "EN": 0.3, "ENB": enb}

    weights = [stress.state_probability(cell, state, probabilities) for state in states]

    # beta = 1 - P(A), P(A), and P(A) (1 - P(ENB)) for the three devices
    found = {group.devices[0]: stress.stress_probability(group, weights) for group in groups}
    print(f"P(A)={a}, P(ENB)={enb}: {found}")
    assert sum(weights) == pytest.approx(1.0)
    assert found == pytest.approx({"XP1": 1 - a, "XP2": a, "XP3": a * (1 - enb)}, abs=1e-12)


# the flop
def test_flop_groups_are_unique_and_cover_every_pmos(kit, corner, work_folder):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    path = netlist.write_fresh(kit, cell.name, corner, work_folder("stress_flop"))

    states, groups = stress.analyse(kit, work_folder("stress_flop") / "runs", cell, path, corner.section, 25, VDD)

    names = [group.name for group in groups]
    devices = sorted(device for group in groups for device in group.devices)
    print(f"{len(devices)} PMOS in {len(groups)} groups: {', '.join(names)}")
    assert len(set(names)) == len(names)
    assert devices == sorted(device.name for device in stress.pmos_devices(path.read_text()))
    assert len(devices) == 17
    assert len(groups) == 12


def test_flop_state_probabilities_sum_to_one():
    cell = cells.load_cell("sg13g2_sdfbbp_1")
    probabilities = {"D": 0.5, "CLK": 0.5, "RESET_B": 0.999, "SCD": 0.3, "SCE": 0.01, "SET_B": 0.99}

    total = sum(stress.state_probability(cell, state, probabilities) for state in stress.static_states(cell))

    assert total == pytest.approx(1.0)


def test_reset_forces_the_stored_bit():
    cell = cells.load_cell("sg13g2_dfrbp_1")

    states = stress.static_states(cell)

    asserted = [state for state in states if dict(state.levels)["RESET_B"] == 0]
    assert asserted and all(state.bit == 0 for state in asserted)
    released = [state for state in states if dict(state.levels)["RESET_B"] == 1]
    assert sorted({state.bit for state in released}) == [0, 1]


def test_next_state_probability_of_the_scan_mux():
    # (D & !SCE) | (SCD & SCE) = 0.8 * 0.9 + 0.3 * 0.1
    value = stress.expression_probability("(D&!SCE)|(SCD&SCE)", {"D": 0.8, "SCE": 0.1, "SCD": 0.3})
    assert value == pytest.approx(0.75)


@pytest.mark.parametrize("probabilities", [{"D": 0.5, "CLK": 0.5}, {"D": 0.5, "RESET_B": 0.9}])
def test_missing_probability_fails(probabilities):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    with pytest.raises(StressError, match="no probability"):
        stress.state_probability(cell, stress.static_states(cell)[0], probabilities)


@pytest.mark.parametrize("text", ["", "time v(q)\n", "time v(q)\n0 1 2\n"], ids=["empty", "no_row", "short_row"])
def test_garbled_node_file_fails(tmp_path, text):
    path = tmp_path / "state0.txt"
    path.write_text(text)
    with pytest.raises(StressError):
        stress.read_last_row(path)


def test_gate_just_below_half_the_supply_is_stressed():
    device = stress.Device("XP", "d", "g", "s")
    assert stress.stressed(device, {"d": 0.0, "s": 1.2, "g": 0.599}, VDD)
    assert not stress.stressed(device, {"d": 0.0, "s": 1.2, "g": 0.601}, VDD)
    assert stress.stressed(device, {"d": 1.2, "s": 0.0, "g": 0.599}, VDD)


# the state each run claims
def flop_state(label):
    """The static state of sg13g2_dfrbp_1 with the given label."""
    cell = cells.load_cell("sg13g2_dfrbp_1")
    return cell, next(state for state in stress.static_states(cell) if state.label() == label)


FLOP_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")


@pytest.mark.parametrize("label, q, net5", [
    ("CLK=1 D=0 RESET_B=1 Q=1", 1.2, 1.2),
    ("CLK=1 D=0 RESET_B=1 Q=1", 1.081, 1.2),
    ("CLK=0 D=1 RESET_B=0 Q=0", 0.119, 0.0),
], ids=["high", "high_just_inside", "low_just_inside"])
def test_held_state_passes(label, q, net5):
    cell, state = flop_state(label)
    row = {"time": 3e-9, "q": q, "xdut.net5": net5}
    print(f"{label}: Q {q} V, net5 {net5} V")
    stress.check_held(cell, state, row, FLOP_PORTS, VDD)


@pytest.mark.parametrize("label, q, net5, net", [
    ("CLK=1 D=0 RESET_B=1 Q=1", 1.079, 1.2, "Q"),
    ("CLK=0 D=1 RESET_B=0 Q=0", 0.121, 0.0, "Q"),
    ("CLK=0 D=0 RESET_B=1 Q=1", 0.0, 0.0, "Q"),
    ("CLK=0 D=0 RESET_B=1 Q=1", 1.2, 0.0, "net5"),
], ids=["high_just_past", "low_just_past", "bit_lost", "stored_node_low"])
def test_state_that_did_not_hold_fails(label, q, net5, net):
    cell, state = flop_state(label)
    row = {"time": 3e-9, "q": q, "xdut.net5": net5}
    print(f"{label}: Q {q} V, net5 {net5} V, {net} must be named")
    with pytest.raises(StressError, match=f"{label} did not hold: {net} ends"):
        stress.check_held(cell, state, row, FLOP_PORTS, VDD)


@pytest.mark.parametrize("row, net", [({"time": 3e-9, "xdut.net5": 1.2}, "Q"), ({"time": 3e-9, "q": 1.2}, "net5")],
                         ids=["no_q", "no_stored_node"])
def test_missing_held_voltage_fails(row, net):
    cell, state = flop_state("CLK=1 D=1 RESET_B=1 Q=1")
    with pytest.raises(StressError, match=f"CLK=1 D=1 RESET_B=1 Q=1: no voltage for net {net}"):
        stress.check_held(cell, state, row, FLOP_PORTS, VDD)


@pytest.mark.parametrize("qint_b, holds", [(0.0, True), (1.2, False)])
def test_latch_stored_node_holds_the_complement(qint_b, holds):
    cell = cells.load_cell("sg13g2_dlhrq_1")
    state = next(state for state in stress.static_states(cell) if state.label() == "D=1 GATE=0 RESET_B=1 Q=1")
    row = {"time": 3e-9, "q": 1.2, "xdut.qint_b": qint_b}
    print(f"{cell.name} {state.label()}: qint_b {qint_b} V, {'holds' if holds else 'must fail'}")
    if holds:
        stress.check_held(cell, state, row, ("Q", "D", "GATE", "RESET_B", "VDD", "VSS"), VDD)
    else:
        with pytest.raises(StressError, match="did not hold: qint_b ends at 1.200 V"):
            stress.check_held(cell, state, row, ("Q", "D", "GATE", "RESET_B", "VDD", "VSS"), VDD)


def test_cell_without_a_stored_node_fails():
    cell, state = flop_state("CLK=1 D=1 RESET_B=1 Q=1")
    cell = cells.Cell(**{**cell.__dict__, "stored": ""})
    with pytest.raises(StressError, match="names no stored node"):
        stress.check_held(cell, state, {"time": 3e-9, "q": 1.2}, FLOP_PORTS, VDD)


@pytest.mark.parametrize("line, message", [("", "garbled: 'stored'"), ('stored = "net 5"\n', "is not a net name")],
                         ids=["missing", "garbled"])
def test_description_without_a_good_stored_node_fails(tmp_path, monkeypatch, line, message):
    text = (CASES.parents[1] / "src" / "yagelib" / "cells" / "sg13g2_dfrbp_1.toml").read_text()
    assert 'stored = "net5"\n' in text
    (tmp_path / "sg13g2_dfrbp_1.toml").write_text(text.replace('stored = "net5"\n', line))
    monkeypatch.setattr(cells.resources, "files", lambda package: tmp_path)
    with pytest.raises(cells.CellError, match=message):
        cells.load_cell("sg13g2_dfrbp_1")
