# Deck writer, log and cache tests

import json
import re
from pathlib import Path

import pytest

from yagelib import arcs, cells, kit, spice
from yagelib.characterise import Characteriser
from yagelib.spice import DeckError

CELL = "sg13g2_dfrbp_1"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhrq_1")
SLEWS = (0.0186, 2.5074)
# Three widenings of the (-1, 1) bracket double its width to 16 ns, so its far end lies 15 ns out.
REACHES = (1.0, 8.0, 15.0)

CLEAN = """Reset re-loads circuit * sg13g2_dfrbp_1 recovery and removal of reset_b against clk

Circuit: * sg13g2_dfrbp_1 recovery and removal of reset_b against clk

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
 Reference value :  1.58300e-09
No. of Data Rows : 1646"""


# check PWL times
@pytest.mark.parametrize("times", ["-1e-9 0 2e-9 1.2", "0 0 1e-9 0 1e-9 1.2", "0 0 2e-9 0 1e-9 1.2"],
                         ids=["negative", "equal", "decreasing"])
def test_bad_pwl_refused(times):
    with pytest.raises(DeckError, match="Vclock"):
        spice.check_pwl(f"Vclock clk 0 PWL({times})\n")


def test_increasing_pwl_accepted():
    spice.check_pwl("Vclock clk 0 PWL(0 0 1e-9 0 1.000001e-9 1.2 3e-9 1.2)\n")


# split and scan logs
def test_log_split_at_markers():
    log = f"Note: No compatibility mode selected!\n@@point 0\n{CLEAN}\n@@point 1\nError: no such vector q\n"

    parts = spice.split_log(log)

    assert sorted(parts) == [0, 1]
    assert parts[0] == CLEAN
    assert parts[1] == "Error: no such vector q"


@pytest.mark.parametrize("line", ["Error: no such vector q",
                                  "Warning : voltage source vd has non-increasing PWL time points."])
def test_failure_found(line):
    assert spice.point_failure(f"{CLEAN}\n{line}\n") == line


def test_clean_part_has_no_failure():
    assert spice.point_failure(CLEAN) is None


def test_trace_read(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" 0.00000000e+00  1.2e+00 \n 1.00000000e-12  1.1e+00 \n")

    times, values = spice.read_trace(path)

    assert times == pytest.approx([0.0, 0.001])
    assert values == pytest.approx([1.2, 1.1])


@pytest.mark.parametrize("text", ["0.0 1.2\n1e-12\n", "0.0 1.2\n1e-12 high\n", "2e-12 1.2\n1e-12 1.2\n", ""],
                         ids=["short_line", "word", "backwards", "empty"])
def test_garbled_trace_is_none(tmp_path, text):
    path = tmp_path / "point0.txt"
    path.write_text(text)

    assert spice.read_trace(path) is None


def test_missing_trace_is_none(tmp_path):
    assert spice.read_trace(tmp_path / "point9.txt") is None


# keep results in the cache
def test_cache_round_trip(tmp_path):
    cache = spice.Cache(tmp_path)
    entry = {"start": 0, "crossings": [[4.2, 1]], "end": 1}

    cache.put("ab" * 32, entry)

    assert cache.get("ab" * 32) == entry
    assert cache.get("cd" * 32) is None


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"key": "other", "summary": {}}),
    json.dumps({"key": "ab" * 32}),
    "[]",
], ids=["garbled", "wrong_key", "no_summary", "list"])
def test_cache_drops_bad_entry(tmp_path, text):
    cache = spice.Cache(tmp_path)
    cache.put("ab" * 32, {"start": 0, "crossings": [], "end": 0})
    path = tmp_path / "ab" / f"{'ab' * 32}.json"
    path.write_text(text)

    assert cache.get("ab" * 32) is None
    assert not path.exists()


# render stimulus at the extreme slews
@pytest.fixture(scope="module")
def characteriser():
    pdk = kit.find_kit("ihp-sg13g2")
    header = kit.read_header(pdk.liberty(kit.CORNERS["tt"]))
    return Characteriser(pdk, kit.CORNERS["tt"], header, runner=object(), cache=object(),
                         netlists={name: Path(f"{name}.sp") for name in CELLS}, log=lambda text: None)


def arc_states():
    return [(cells.load_cell(name), arc, state) for name in CELLS
            for arc in arcs.cell_arcs(cells.load_cell(name)) for state in arc.states]


def label(item):
    return getattr(item, "name", None)


def sweeps(arc, header, reach):
    """Points and swept values at the ends of the widest bracket."""
    if arc.kind in ("recovery", "removal"):
        points = [(constrained, related) for constrained in SLEWS for related in SLEWS]
        return [(point, x) for point in points for x in (-reach, 0.0, reach)]
    result = []
    for slew in SLEWS:
        width = arcs.ramp(slew, header.slew_fraction)
        result += [((slew,), width), ((slew,), width + 2 * reach)]
    return result


@pytest.mark.parametrize("reach", REACHES)
@pytest.mark.parametrize("cell, arc, state", arc_states(), ids=label)
def test_timeline_renders(characteriser, cell, arc, state, reach):
    header = characteriser.header
    deck = characteriser._deck(cell, arc, state)

    # render both ends of the sweep
    for point, x in sweeps(arc, header, reach):
        line = arcs.timeline(arc, state, cell, header, point, x, reach)
        text = deck.single(spice.Job(f"{arc.name} {state.name} {point} {x}", line.params, line.stop, spice.STEPS[arc.deck]))
        assert "{" not in text.split(".control")[0]


# set each point by alter
@pytest.mark.parametrize("cell, arc, state", arc_states(), ids=label)
def test_alters_match_the_single_deck(characteriser, cell, arc, state):
    header = characteriser.header
    deck = characteriser._deck(cell, arc, state)
    point, x = sweeps(arc, header, 1.0)[1]
    line = arcs.timeline(arc, state, cell, header, point, x, 1.0)
    job = spice.Job("alter", line.params, line.stop, spice.STEPS[arc.deck])

    # every source with a parameter gets the values that the single deck substitutes
    single = deck.single(job)
    alters = deck._alters(job)
    print("\n".join(alters))
    names = {match.lower() for match in re.findall(r"^(V\S+)\s+\S+\s+\S+\s+.*\{", deck.text, re.M)}
    assert {re.match(r"alter @(\S+)\[", command).group(1) for command in alters} == names
    for command in alters:
        name = re.match(r"alter @(\S+)\[(\w+)\]", command).group(1)
        source = next(text for text in single.splitlines() if text.lower().startswith(name + " "))
        numbers = [float(text) for text in re.findall(r"[-+]?\d+\.\d+e[-+]\d+|(?<![\w.])\d+(?![\w.])", source.split(None, 3)[3])]
        altered = [float(text) for text in re.findall(r"[-+]?\d+\.\d+e[-+]\d+", command)]
        if "[dc]" in command and not numbers:
            continue
        assert altered == pytest.approx(numbers, rel=1e-12, abs=1e-21), command


def test_alters_refuse_an_unset_parameter(characteriser):
    cell = cells.load_cell(CELL)
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.kind == "recovery")
    line = arcs.timeline(arc, arc.states[0], cell, characteriser.header, (0.0186, 0.0186), 0.1, 1.0)
    params = dict(line.params)
    del params["ra"]

    with pytest.raises(DeckError, match="parameter ra"):
        characteriser._deck(cell, arc, arc.states[0])._alters(spice.Job("short", params, line.stop, spice.STEPS[arc.deck]))


def test_alters_refuse_a_value_they_cannot_set():
    deck = spice.Deck.__new__(spice.Deck)
    deck.name = "odd"
    deck.text = "Vodd a 0 SIN(0 {vdd} 1e9)\n"

    with pytest.raises(DeckError, match="cannot be altered"):
        deck._alters(spice.Job("odd", {"vdd": 1.2}, 1.0, spice.STEPS["recovery_removal"]))


def test_batch_reparses_nothing(characteriser):
    cell = cells.load_cell(CELL)
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.kind == "recovery")
    jobs = []
    for x in (0.1, 0.2):
        line = arcs.timeline(arc, arc.states[0], cell, characteriser.header, (0.0186, 0.0186), x, 1.0)
        jobs.append(spice.Job(f"x={x}", line.params, line.stop, spice.STEPS[arc.deck]))

    text = characteriser._deck(cell, arc, arc.states[0]).batch(jobs)

    assert "reset" not in text.split()
    assert "alterparam" not in text
    assert text.count("destroy all") == 2
