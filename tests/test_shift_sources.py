# Shift sources set by each run

import pytest

from yagelib import ageing, arcs, characterise, netlist, spice, stress
from yagelib.arcs import MeasurementError

POINT = (0.0186, 0.0186)

# Made-up shifts (mV), a different one on every PMOS of sg13g2_dfrbp_1, which move recovery by
# picoseconds
SHIFTS = {f"XP{number}": 100.0 - 3.0 * number for number in range(17)}


def recovery_task(cell, header, shifts=None):
    arc = next(arc for arc in arcs.cell_arcs(cell) if arc.name == "recovery")
    task = characterise.new_task(cell, arc, arc.states[0], POINT, header)
    task.shifts = dict(shifts or {})
    return task


@pytest.fixture(scope="module")
def netlists(kit, corner, cell, work_folder):
    fresh = netlist.write_fresh(kit, cell.name, corner, work_folder("shift_sources"))
    devices = [device.name for device in stress.pmos_devices(fresh.read_text())]
    static = work_folder("shift_sources") / "static" / f"{cell.name}.sp"
    static.parent.mkdir(parents=True, exist_ok=True)
    static.write_text(ageing.aged_subcircuit(fresh.read_text(), SHIFTS))
    shiftable = ageing.write_shiftable(kit, cell.name, corner, work_folder("shift_sources"), fresh, devices)
    return fresh, static, shiftable, devices


def test_shiftable_netlist_holds_a_source_on_every_pmos(netlists):
    fresh, _, shiftable, devices = netlists
    text = shiftable.read_text()
    for device in devices:
        assert f"Vage_{device} aged_{device} " in text and text.count(f"Vage_{device} ") == 1
    assert text.count(" DC 0.000000e+00") == len(devices)


def test_run_shifts_equal_a_static_aged_netlist(kit, corner, header, cell, netlists, cache, make_runner, work_folder):
    fresh, static, shiftable, devices = netlists

    # the static aged netlist and the fresh one, each on its own
    values = {}
    for name, path in (("fresh", fresh), ("static", static)):
        measurer = characterise.Characteriser(kit, corner, header, make_runner(f"shift_{name}"), cache,
                                              {cell.name: path}, log=print)
        task = recovery_task(cell, header)
        measurer.run([task])
        assert task.error is None, task.error
        values[name] = task.search.value

    # the shiftable netlist, shifted then unshifted in one session, so that a source left at its
    # last value would move the second point
    runner = spice.Runner(kit, work_folder("shift_one"), 1)
    measurer = characterise.Characteriser(kit, corner, header, runner, cache, {cell.name: shiftable}, log=print,
                                          shiftable={cell.name: devices})
    shifted, unshifted = recovery_task(cell, header, SHIFTS), recovery_task(cell, header)
    measurer.run([shifted, unshifted])
    runner.close()
    assert shifted.error is None and unshifted.error is None

    print(f"recovery fresh {values['fresh'] * 1e3:.2f} ps, static aged {values['static'] * 1e3:.2f} ps, "
          f"shifted by alter {shifted.search.value * 1e3:.2f} ps, unshifted {unshifted.search.value * 1e3:.2f} ps")
    assert shifted.search.value == pytest.approx(values["static"], abs=1e-4)
    assert unshifted.search.value == pytest.approx(values["fresh"], abs=1e-4)
    assert values["static"] - values["fresh"] > 0.002


def test_shifts_on_a_netlist_without_sources_fail(kit, corner, header, cell, netlists, cache, make_runner):
    fresh, _, _, _ = netlists
    measurer = characterise.Characteriser(kit, corner, header, make_runner("shift_none"), cache, {cell.name: fresh})
    with pytest.raises(MeasurementError, match="no shift sources"):
        measurer._shifts(recovery_task(cell, header, {"XP0": 10.0}))


@pytest.fixture(scope="module")
def shift_measurer(kit, corner, header, cell, netlists, cache, make_runner):
    _, _, shiftable, devices = netlists
    return characterise.Characteriser(kit, corner, header, make_runner("shift_plain"), cache, {cell.name: shiftable},
                                      shiftable={cell.name: devices})


def test_shift_of_an_unknown_device_fails(header, cell, shift_measurer):
    with pytest.raises(MeasurementError, match="no shift source on XN0"):
        shift_measurer._shifts(recovery_task(cell, header, {"XN0": 10.0}))


def test_every_source_is_set_by_every_run(header, cell, netlists, shift_measurer):
    devices = netlists[3]
    volts = shift_measurer._shifts(recovery_task(cell, header, {"XP0": 25.0}))
    assert set(volts) == {ageing.source_name(device) for device in devices}
    assert volts["vage_xp0"] == pytest.approx(0.025)
    assert sum(volts.values()) == pytest.approx(0.025)
