# Stress groups and aged netlist of sg13g2_dfrbp_1 against the netlist read by hand

import re
import shutil
from pathlib import Path

import pytest

from yagelib import ageing, cells, netlist
from yagelib.ageing import AgeingError
from yagelib.stress import StressError

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"

# Static states as (CLK, D, RESET_B, Q). An asserted RESET_B forces Q low, so 12 states remain.
STATES = ["CLK=0 D=0 RESET_B=0 Q=0", "CLK=0 D=0 RESET_B=1 Q=0", "CLK=0 D=0 RESET_B=1 Q=1",
          "CLK=0 D=1 RESET_B=0 Q=0", "CLK=0 D=1 RESET_B=1 Q=0", "CLK=0 D=1 RESET_B=1 Q=1",
          "CLK=1 D=0 RESET_B=0 Q=0", "CLK=1 D=0 RESET_B=1 Q=0", "CLK=1 D=0 RESET_B=1 Q=1",
          "CLK=1 D=1 RESET_B=0 Q=0", "CLK=1 D=1 RESET_B=1 Q=0", "CLK=1 D=1 RESET_B=1 Q=1"]
CLK_LOW = {(0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (0, 1, 0, 0), (0, 1, 1, 0), (0, 1, 1, 1)}
CLK_HIGH = {(1, 0, 0, 0), (1, 0, 1, 0), (1, 0, 1, 1), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1)}
D_LOW = {(0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (1, 0, 0, 0), (1, 0, 1, 0), (1, 0, 1, 1)}
RESET_LOW = {(0, 0, 0, 0), (0, 1, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0)}
BIT_LOW = {(0, 0, 0, 0), (0, 0, 1, 0), (0, 1, 0, 0), (0, 1, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 0, 0), (1, 1, 1, 0)}
BIT_HIGH = {(0, 0, 1, 1), (0, 1, 1, 1), (1, 0, 1, 1), (1, 1, 1, 1)}
NET6_LOW = {(0, 1, 1, 0), (0, 1, 1, 1), (1, 0, 1, 1), (1, 1, 1, 1)}
NET6_HIGH = {(0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (0, 1, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 0, 0), (1, 1, 1, 0)}

# Read off the subcircuit. clkneg = !CLK and clkpos = CLK, Db = NAND(D, RESET_B), the master node
# net6 follows Db while CLK is low and holds !Q while CLK is high, net4 = !net6, the slave node net5
# is Q, net2 = NAND(net5, RESET_B) and net1 = !net5 drives Q.
HAND = {
    "XP2": ("gate on CLK, so stressed while CLK is low", CLK_LOW),
    "XP3": ("gate on clkneg, which is !CLK, so stressed while CLK is high", CLK_HIGH),
    "XP1": ("gate on D, so stressed while D is low", D_LOW),
    "XP0": ("gate on RESET_B, so stressed while RESET_B is low", RESET_LOW),
    "XP7": ("gate on RESET_B, so stressed while RESET_B is low", RESET_LOW),
    "XP13": ("gate on RESET_B, so stressed while RESET_B is low", RESET_LOW),
    "XP12": ("gate on net5, which is Q, so stressed while the bit is low", BIT_LOW),
    "XP14": ("gate on net5, which is Q, so stressed while the bit is low", BIT_LOW),
    "XP15": ("gate on net5, which is Q, so stressed while the bit is low", BIT_LOW),
    "XP16": ("gate on net1, which is !Q, so stressed only while the bit is high", BIT_HIGH),
    "XP10": ("gate on net2, which is low only while the bit is high", BIT_HIGH),
    "XP8": ("gate on net6, low while CLK is low with D and RESET_B high, and while CLK is high with the bit high",
            NET6_LOW),
    "XP5": ("gate on net4, which is !net6, so stressed wherever net6 is high", NET6_HIGH),
    "XP4": ("gate on clkpos, on while CLK is low, and its ends at Db are high unless D and RESET_B are both high",
            {(0, 0, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1), (0, 1, 0, 0)}),
    "XP6": ("gate on clkneg, on while CLK is high, and its end at net6 is high unless the bit is high",
            {(1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 0, 0), (1, 1, 1, 0)}),
    "XP9": ("gate on clkneg, on while CLK is high, and its ends at net4 and net5 are high only with the bit high",
            {(1, 0, 1, 1), (1, 1, 1, 1)}),
    "XP11": ("gate on clkpos, on while CLK is low, and its ends at net5 and net3 are high only with the bit high",
             {(0, 0, 1, 1), (0, 1, 1, 1)}),
}

# Condition hand of the case file: P(CLK) 0.3, P(D) 0.6, P(RESET_B) 0.9, A 50 mV, 5 years. A state
# with RESET_B high weighs P(CLK level) P(D level) 0.9 and then 0.6 for a stored 1 or 0.4 for a stored
# 0, as the bit was D at the last edge. A state with RESET_B low weighs P(CLK level) P(D level) 0.1.
# The shift is A (beta t / 10 years)^(1/4), equation 10 of the reference survey.
HAND_SHIFTS = {
    # bit high, 0.7*0.4*0.9*0.6 + 0.7*0.6*0.9*0.6 + 0.3*0.4*0.9*0.6 + 0.3*0.6*0.9*0.6
    # = 0.1512 + 0.2268 + 0.0648 + 0.0972 = 0.54, and 50 * (0.54 * 5 / 10)^(1/4) = 50 * 0.720843
    "XP16": ("net1", 36.0422),
    "XP10": ("net2", 36.0422),
    # CLK low, 0.7*0.4*0.1 + 0.7*0.4*0.9*0.4 + 0.7*0.4*0.9*0.6 + 0.7*0.6*0.1 + 0.7*0.6*0.9*0.4
    # + 0.7*0.6*0.9*0.6 = 0.028 + 0.1008 + 0.1512 + 0.042 + 0.1512 + 0.2268 = 0.7,
    # and 50 * (0.7 * 5 / 10)^(1/4) = 50 * 0.769161
    "XP2": ("CLK", 38.4580),
    # RESET_B low, 0.7*0.4*0.1 + 0.7*0.6*0.1 + 0.3*0.4*0.1 + 0.3*0.6*0.1 = 0.028 + 0.042 + 0.012 + 0.018
    # = 0.1, and 50 * (0.1 * 5 / 10)^(1/4) = 50 * 0.472871
    "XP0": ("RESET_B", 23.6435),
    "XP7": ("RESET_B", 23.6435),
    "XP13": ("RESET_B", 23.6435),
    # CLK high with the bit high, 0.3*0.4*0.9*0.6 + 0.3*0.6*0.9*0.6 = 0.0648 + 0.0972 = 0.162,
    # and 50 * (0.162 * 5 / 10)^(1/4) = 50 * 0.533484
    "XP9": ("clkneg", 26.6742),
}


def levels(label):
    """(CLK, D, RESET_B, Q) of a state label."""
    return tuple(int(part.split("=")[1]) for part in label.split())


@pytest.fixture(scope="module")
def aged(kit, corner, header, work_folder):
    """The flop aged at the hand condition by the same call as the age command, and the error that
    stopped it, if any. Each test raises that error itself so that it counts as a failure."""
    build = work_folder("stress_hand")
    shutil.rmtree(build, ignore_errors=True)
    cell = cells.load_cell(CELL)
    fresh = netlist.write_fresh(kit, CELL, corner, build)
    conditions = ageing.read_conditions(CASES / "ageing_hand.toml")
    try:
        netlists, data = ageing.aged_netlists(kit, corner, header, [cell], conditions, build, {CELL: fresh})
    except (StressError, AgeingError) as error:
        return build, None, None, error
    return build, netlists, data, None


def outcome(aged):
    build, netlists, data, error = aged
    if error is not None:
        raise error
    return netlists, data


# the stress deck
def test_stress_deck_runs_at_the_kit_supply_and_temperature(aged, header):
    build = aged[0]
    lines = (build / "stress" / "runs" / CELL / "stress.sp").read_text().splitlines()

    # the kit header gives 1.2 V and 25 C at the typical corner
    print(f"kit header {header.voltage:g} V, {header.temperature:g} C")
    assert (header.voltage, header.temperature) == (1.2, 25.0)
    print("deck: " + ", ".join(line for line in lines if line.startswith((".temp", "Vsupply"))))
    assert ".temp 25" in lines
    assert "Vsupply vdd 0 1.2" in lines

    # every input level of every state is a rail of 1.2 V
    values = set()
    for line in lines:
        match = re.match(r"alter @v\w+\[pwl\] = \[ (.*) \]$", line)
        if match:
            values.update(float(value) for value in match.group(1).split()[1::2])
    print(f"input levels {sorted(values)}")
    assert values == {0.0, 1.2}

    outcome(aged)


# the groups
def test_stress_states_and_groups_match_the_netlist(aged):
    _, data = outcome(aged)
    flop = data[CELL]

    print(f"{len(flop['states'])} states")
    assert flop["states"] == STATES

    by_device = {device: group for group in flop["groups"] for device in group["devices"]}
    assert sorted(by_device) == sorted(HAND)
    for device, (reason, expected) in HAND.items():
        found = {levels(label) for label in by_device[device]["stressed_in"]}
        print(f"{device} in group {by_device[device]['name']}: {reason}, stressed in {len(found)} states")
        assert found == expected, f"{device}: {reason}"

    # devices with the same hand pattern share a group, and no others
    expected_groups = {}
    for device, (_, states) in HAND.items():
        expected_groups.setdefault(frozenset(states), set()).add(device)
    found_groups = [set(group["devices"]) for group in flop["groups"]]
    print(f"{len(found_groups)} groups, {len(expected_groups)} by hand")
    assert sorted(map(sorted, found_groups)) == sorted(map(sorted, expected_groups.values()))
    assert len(found_groups) == 12


# the aged netlist
def test_aged_sources_match_equation_10_by_hand(aged):
    netlists, _ = outcome(aged)
    text = Path(netlists["hand"][CELL]).read_text()
    sources = {device: (node, net, float(value) * 1e3)
               for device, node, net, value in re.findall(r"^Vage_(\S+) (\S+) (\S+) DC (\S+)$", text, re.M)}

    # every PMOS is stressed in some state of the condition, so every PMOS has a source
    print(f"{len(sources)} sources")
    assert len(sources) == 17

    for device, (gate, shift) in HAND_SHIFTS.items():
        node, net, found = sources[device]
        print(f"Vage_{device} on {net}: {found:.4f} mV, {shift:.4f} mV by hand")
        assert (node, net) == (f"aged_{device}", gate)
        assert found == pytest.approx(shift, abs=1e-3)
