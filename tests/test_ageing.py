# NBTI shift, ageing conditions and aged netlists

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yagelib import ageing, cells, netlist, stress
from yagelib.ageing import AgeingError

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parents[1] / "config" / "ageing.toml"
PINS = 'D = 0.5, CLK = 0.5, RESET_B = 0.999, SCD = 0.5, SCE = 0.001, SET_B = 0.999, GATE = 0.5, GATE_N = 0.5'


# the shift
def test_shift_by_hand():
    # 60 mV * (0.5 * 10 / 10)^(1/4) = 60 * 0.840896 = 50.454 mV
    assert ageing.shift_mv(60, 0.5, 10) == pytest.approx(50.4538, abs=1e-4)
    assert ageing.shift_mv(60, 1.0, 10) == pytest.approx(60.0)
    assert ageing.shift_mv(60, 0.0, 10) == 0.0


@pytest.mark.parametrize("probability", [-0.001, 1.001])
def test_shift_refuses_a_probability_outside_one(probability):
    with pytest.raises(AgeingError, match="outside 0 to 1"):
        ageing.shift_mv(60, probability, 10)


# the conditions
def write(tmp_path, body):
    path = tmp_path / "ageing.toml"
    path.write_text(body)
    return path


def test_configured_conditions_read():
    conditions = ageing.read_conditions(CONFIG)
    print(sorted(conditions))
    assert sorted(conditions) == ["clock_parked_high", "clock_parked_low", "reset_idle_100mv", "reset_idle_36mv",
                                  "reset_idle_69mv"]
    assert conditions["reset_idle_100mv"].probabilities["RESET_B"] == 0.999
    series, reason = ageing.read_series(CONFIG, conditions)
    assert series == ["reset_idle_36mv", "reset_idle_69mv", "reset_idle_100mv"]
    assert "2.62" in reason


def test_series_naming_an_unknown_condition_fails(tmp_path):
    path = write(tmp_path, f"[conditions.x]\nprobabilities = {{ {PINS} }}\na_mv = 30\nyears = 10\n"
                           '[series]\nconditions = ["x", "y"]\nreason = "made up"\n')
    with pytest.raises(AgeingError, match="unknown conditions y"):
        ageing.read_series(path, ageing.read_conditions(path))


@pytest.mark.parametrize("body, message", [
    (f"[conditions.x]\nprobabilities = {{ {PINS.replace('D = 0.5', 'D = 1.2')} }}\na_mv = 30\nyears = 10\n", "outside 0 to 1"),
    (f"[conditions.x]\nprobabilities = {{ {PINS} }}\nyears = 10\n", "has no a_mv"),
    (f"[conditions.x]\nprobabilities = {{ {PINS}, EN = 0.5 }}\na_mv = 30\nyears = 10\n", "unknown pin EN"),
    (f"[conditions.x]\nprobabilities = {{ {PINS.replace(', GATE_N = 0.5', '')} }}\na_mv = 30\nyears = 10\n", "no probability for GATE_N"),
    (f"[conditions.x]\nprobabilities = {{ {PINS} }}\na_mv = 100.01\nyears = 10\n", "past the 100 mV domain"),
    (f"[conditions.x]\nprobabilities = {{ {PINS} }}\na_mv = 90\nyears = 20\n", "past the 100 mV domain"),
    ("[conditions.x\n", "garbled"),
], ids=["probability", "missing_field", "unknown_pin", "missing_pin", "just_past_domain", "years_past_domain", "garbled"])
def test_bad_condition_fails_with_one_message(tmp_path, body, message):
    with pytest.raises(AgeingError, match=message):
        ageing.read_conditions(write(tmp_path, body))


def test_shift_at_the_domain_is_accepted(tmp_path):
    path = write(tmp_path, f"[conditions.x]\nprobabilities = {{ {PINS} }}\na_mv = 100\nyears = 10\n")
    assert ageing.read_conditions(path)["x"].a_mv == 100


# the aged netlist
def pmos_gates(text):
    """Gate net of every PMOS instance, read from the model name on each line."""
    gates = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and any(field == "sg13_lv_pmos" for field in fields):
            gates[fields[0]] = fields[2]
    return gates


def test_every_series_source_sits_on_a_stressed_pmos_gate(kit, corner, work_folder):
    cell = cells.load_cell("sg13g2_dfrbp_1")
    path = netlist.write_fresh(kit, cell.name, corner, work_folder("ageing"))
    fresh = path.read_text()
    states, groups = stress.analyse(kit, work_folder("ageing") / "stress", cell, path, corner.section, 25, 1.2)
    condition = ageing.read_conditions(CONFIG)["reset_idle_69mv"]
    weights = [stress.state_probability(cell, state, condition.probabilities) for state in states]
    shifts = {}
    for group in groups:
        value = ageing.shift_mv(condition.a_mv, stress.stress_probability(group, weights), condition.years)
        shifts.update({device: value for device in group.devices})
    stressed = {device for group in groups if any(group.pattern) for device in group.devices}

    aged = ageing.aged_subcircuit(fresh, shifts)

    # each source drives the gate of a PMOS of a stressed group, positive at the device
    gates = pmos_gates(aged)
    fresh_gates = pmos_gates(fresh)
    sources = re.findall(r"^Vage_(\S+) (\S+) (\S+) DC (\S+)$", aged, re.M)
    print(f"{len(sources)} series sources for {len(fresh_gates)} PMOS")
    assert sources
    for device, node, net, value in sources:
        assert device in fresh_gates and device in stressed, f"source on {device}"
        assert gates[device] == node and fresh_gates[device] == net
        assert float(value) == pytest.approx(shifts[device] * 1e-3)
    assert len(sources) == sum(1 for value in shifts.values() if value > 0)

    # no NMOS line changes, and the ports stay
    assert [line for line in aged.splitlines() if "nmos" in line] == [line for line in fresh.splitlines() if "nmos" in line]
    assert aged.splitlines()[0] == fresh.splitlines()[0]


def test_shift_past_the_domain_is_refused():
    with pytest.raises(AgeingError, match="outside 0 to 100"):
        ageing.aged_subcircuit((CASES / "one_pmos.sp").read_text(), {"XP2": 100.5})


def test_unknown_device_is_refused():
    with pytest.raises(AgeingError, match="no PMOS named XN1"):
        ageing.aged_subcircuit((CASES / "one_pmos.sp").read_text(), {"XN1": 10})


# second simulation of the shift
DECK = """* drain current of one PMOS
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
Vs s 0 1.2
Vd d 0 0
Vg g 0 {gate}
Xdevice d g s s one_pmos
.control
set num_threads=1
op
print i(vd)
.endc
.end
"""


def drain_current(kit, folder, netlist_text, gate):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "one_pmos.sp").write_text(netlist_text)
    (folder / "bias.sp").write_text(DECK.format(netlist="one_pmos.sp", gate=f"{gate:.6f}"))
    result = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, env=kit.environment(), capture_output=True, text=True)
    match = re.search(r"i\(vd\)\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    return float(match.group(1))


def test_aged_current_equals_a_raised_gate(kit, work_folder):
    shift = 50.0
    gate = 0.4
    fresh_text = (CASES / "one_pmos.sp").read_text()
    aged_text = ageing.aged_subcircuit(fresh_text, {"XP2": shift})

    fresh = drain_current(kit, work_folder("shift") / "fresh", fresh_text, gate)
    raised = drain_current(kit, work_folder("shift") / "raised", fresh_text, gate + shift * 1e-3)
    aged = drain_current(kit, work_folder("shift") / "aged", aged_text, gate)

    print(f"drain current fresh {fresh:.6e} A, gate raised by {shift:g} mV {raised:.6e} A, aged {aged:.6e} A")
    assert aged == pytest.approx(raised, rel=1e-3)
    assert abs(aged) < abs(fresh)


# the report of the series
from yagelib import ageing_report  # noqa: E402


def made_up_report(tmp_path, moves):
    """A report of one cell whose recovery moves by the given ns at each step of the series."""
    series = ["reset_idle_36mv", "reset_idle_69mv", "reset_idle_100mv"]
    conditions = {name: None for name in series}
    value = 0.130
    measured = {("c", "recovery", "d1_clocked", "fresh"): value}
    for name, move in zip(series, moves):
        value += move
        measured[("c", "recovery", "d1_clocked", name)] = value
    data = {"c": {"states": ["s"], "groups": [{"name": "clk", "devices": ["XP2"], "stressed_in": ["s"],
                                                "probability": {name: 0.5 for name in series},
                                                "shift_mv": {name: 25.0 for name in series}}]}}
    path = tmp_path / "ageing.md"
    return ageing_report.write(path, "nocommit-00000000", "config/ci.toml", (0.0186, 0.0186), ["c"], conditions,
                               data, measured, series)


@pytest.mark.parametrize("moves, verdicts", [
    ((0.003001, 0.0031, 0.0035), ["yes", "yes", "yes"]),
    ((0.0035, 0.002999, 0.0031), ["yes", "no", "yes"]),
], ids=["just_past", "just_inside"])
def test_series_steps_are_judged_against_three_ps(tmp_path, moves, verdicts):
    text = made_up_report(tmp_path, moves)

    rows = [line for line in text.splitlines() if " to reset_idle" in line]
    print("\n".join(rows))
    assert [row.split("|")[3].strip() for row in rows] == verdicts


def test_series_with_a_missing_value_fails():
    with pytest.raises(ageing_report.AgeingReportError, match="reset_idle_69mv"):
        ageing_report.series_steps({"fresh": 0.1, "reset_idle_36mv": 0.103, "reset_idle_69mv": None},
                                   ["reset_idle_36mv", "reset_idle_69mv"])


# whole aged tables against fresh
def table_rows(values):
    """Rows of one arc from {(state, point): value}."""
    return [{"cell": "c", "arc": "recovery", "state": state, "point": list(point), "value": value}
            for (state, point), value in values.items()]


@pytest.mark.parametrize("order", [0, 1])
def test_table_moves_take_the_worst_state_at_each_point(order):
    fresh = {("a", (1,)): 0.100, ("b", (1,)): 0.104, ("a", (2,)): 0.200, ("b", (2,)): 0.195}
    aged = {("a", (1,)): 0.107, ("b", (1,)): 0.106, ("a", (2,)): 0.203, ("b", (2,)): 0.199}
    fresh_rows, aged_rows = table_rows(fresh), table_rows(aged)
    if order:
        fresh_rows.reverse()
        aged_rows.reverse()
    least, median, greatest, count, failed = ageing_report.table_moves(fresh_rows, aged_rows)[("c", "recovery")]

    # worst fresh 0.104 and 0.200, worst aged 0.107 and 0.203
    assert (least, greatest, count, failed) == (pytest.approx(0.003), pytest.approx(0.003), 2, 0)
    assert median == pytest.approx(0.003)


def test_table_moves_count_a_failed_point():
    fresh = {("a", (1,)): 0.100, ("a", (2,)): 0.200, ("a", (3,)): 0.300}
    aged = {("a", (1,)): 0.101, ("a", (2,)): None, ("a", (3,)): 0.305}
    least, median, greatest, count, failed = ageing_report.table_moves(table_rows(fresh), table_rows(aged))[("c", "recovery")]
    assert (count, failed) == (2, 1)
    assert (least, greatest) == (pytest.approx(0.001), pytest.approx(0.005))


@pytest.mark.parametrize("aged", [{("a", (1,)): 0.1}, {("a", (1,)): None, ("a", (2,)): None}])
def test_table_moves_refuse_other_points_or_nothing_measured(aged):
    fresh = {("a", (1,)): 0.100, ("a", (2,)): 0.200}
    with pytest.raises(ageing_report.AgeingReportError):
        ageing_report.table_moves(table_rows(fresh), table_rows(aged))


def test_table_moves_read_only_the_cells_of_the_aged_results():
    fresh = table_rows({("a", (1,)): 0.100}) + [{"cell": "other", "arc": "recovery", "state": "a", "point": [1],
                                                  "value": 0.2}]
    moves = ageing_report.table_moves(fresh, table_rows({("a", (1,)): 0.102}))
    assert list(moves) == [("c", "recovery")]

    # an aged cell that the fresh results lack fails
    with pytest.raises(ageing_report.AgeingReportError, match="other arcs"):
        ageing_report.table_moves(fresh[1:], table_rows({("a", (1,)): 0.102}))


# the sign-off that the report names
@pytest.mark.parametrize("case", ["matching", "changed", "missing"])
def test_aged_signoff_named_only_on_its_own_libraries(tmp_path, monkeypatch, case):
    import hashlib
    import json

    from yagelib import cli
    from yagelib.kit import CORNERS

    monkeypatch.setattr(cli, "BUILD", tmp_path)
    corner = CORNERS["tt"]
    config = {"conditions": ["fresh", "reset_idle_36mv"]}
    inputs = {}
    for condition in config["conditions"]:
        library = cli.library_path(corner, condition)
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"library ({condition}) {{ }}\n")
        inputs[library.as_posix()] = hashlib.sha256(library.read_bytes()).hexdigest()
    if case == "changed":
        cli.library_path(corner, "reset_idle_36mv").write_text("library (other) { }\n")
    if case != "missing":
        folder = tmp_path / "signoff" / "yagelib-aged"
        folder.mkdir(parents=True)
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": inputs}))
    sentence = cli.aged_signoff(corner, config, "config/aged.toml")
    print(sentence)
    assert ("gave the verdict PASS" in sentence) == (case == "matching")


def test_report_lists_aged_tables_and_the_sta_series(tmp_path):
    series = ["reset_idle_36mv"]
    data = {"c": {"states": ["s"], "groups": [{"name": "clk", "devices": ["XP2"], "stressed_in": ["s"],
                                                "probability": {"reset_idle_36mv": 0.5},
                                                "shift_mv": {"reset_idle_36mv": 25.0}}]}}
    measured = {("c", "recovery", "d1", "fresh"): 0.130, ("c", "recovery", "d1", "reset_idle_36mv"): 0.1335}
    tables = {"reset_idle_36mv": ("run r, 5 ngspice runs", {("c", "recovery"): (0.001, 0.002, 0.0031, 4, 1)})}
    sta = {"series": ["fresh", "reset_idle_36mv"], "slew": 0.0186, "period": 2.0, "input_delay": 0.5,
           "checks": [{"instance": "u_c", "pin": "RESET_B", "kind": "recovery", "slacks": [1.37, 1.3665],
                       "direction": "falls", "problems": []}]}
    text = ageing_report.write(tmp_path / "ageing.md", "nocommit-00000000", "config/full.toml", (0.0186, 0.0186),
                               ["c"], {"reset_idle_36mv": None}, data, measured, series, "", tables, sta,
                               "`config/aged.toml`", "The sign-off said PASS.")
    print(text)
    assert "| c | recovery | +1.00 | +2.00 | +3.10 | 4 | 1 |" in text
    assert "in ps. The sign-off said PASS." in text
    assert "| u_c/RESET_B | recovery | 1370.0 | 1366.5 | falls | yes |" in text


@pytest.mark.parametrize("case", ["same", "changed", "gone"])
def test_stale_libraries_found_by_digest(tmp_path, case):
    import hashlib

    from yagelib import cli

    library = tmp_path / "a.lib"
    library.write_text("library (a) { }\n")
    recorded = {library.as_posix(): hashlib.sha256(library.read_bytes()).hexdigest()}
    if case == "changed":
        library.write_text("library (b) { }\n")
    if case == "gone":
        library.unlink()
    assert cli.stale_libraries(recorded) == ([] if case == "same" else [library.as_posix()])
