# NBTI shift and aged netlists

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .stress import pmos_devices

REFERENCE_YEARS = 10.0
DOMAIN_MV = 100.0
EXPONENT = 0.25
PINS = ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "GATE", "GATE_N")


class AgeingError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    probabilities: dict
    a_mv: float
    years: float


def shift_mv(a_mv, probability, years, reference_years=REFERENCE_YEARS):
    """Threshold shift of a group with stress probability beta after t years,
    dVth = A (beta t / t_ref)^(1/4), as equation 10 of the reference survey gives it."""
    if not 0 <= probability <= 1:
        raise AgeingError(f"stress probability {probability} lies outside 0 to 1")
    if years < 0 or a_mv < 0:
        raise AgeingError("A and the years must not be negative")
    return a_mv * (probability * years / reference_years) ** EXPONENT


def read_conditions(path):
    """Ageing conditions of a configuration, each checked in full."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise AgeingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise AgeingError(f"{path} is garbled: {error}") from None
    unexpected = sorted(set(data) - {"conditions", "series"})
    if unexpected:
        raise AgeingError(f"{path} has unknown tables {', '.join(unexpected)}")
    entries = data.get("conditions")
    if not isinstance(entries, dict) or not entries:
        raise AgeingError(f"{path} lists no conditions")
    conditions = {}
    for name, entry in entries.items():
        missing = [key for key in ("probabilities", "a_mv", "years") if key not in entry]
        if missing:
            raise AgeingError(f"{path}: condition {name} has no {', '.join(missing)}")
        unknown = sorted(set(entry) - {"probabilities", "a_mv", "years"})
        if unknown:
            raise AgeingError(f"{path}: condition {name} has unknown fields {', '.join(unknown)}")
        probabilities = entry["probabilities"]
        if not isinstance(probabilities, dict):
            raise AgeingError(f"{path}: condition {name} has no table of probabilities")
        for pin, value in probabilities.items():
            if pin not in PINS:
                raise AgeingError(f"{path}: condition {name} names the unknown pin {pin}")
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 <= value <= 1:
                raise AgeingError(f"{path}: condition {name} gives {pin} the probability {value}, outside 0 to 1")
        absent = [pin for pin in PINS if pin not in probabilities]
        if absent:
            raise AgeingError(f"{path}: condition {name} has no probability for {', '.join(absent)}")
        for key in ("a_mv", "years"):
            value = entry[key]
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
                raise AgeingError(f"{path}: condition {name} has {key} {value!r}")
        if shift_mv(entry["a_mv"], 1.0, entry["years"]) > DOMAIN_MV:
            raise AgeingError(f"{path}: condition {name} can shift a group by "
                              f"{shift_mv(entry['a_mv'], 1.0, entry['years']):.1f} mV, past the {DOMAIN_MV:g} mV domain")
        conditions[name] = Condition(name, dict(probabilities), float(entry["a_mv"]), float(entry["years"]))
    return conditions


def aged_subcircuit(subckt, shifts_mv, keep_zero=False):
    """The subcircuit with the same name and ports, each shifted PMOS's gate moved to a node of its
    own behind a DC source of the shift, positive at the device. shifts_mv maps device names to mV.
    With keep_zero, a device of no shift gets its source too, so that a run can set it."""
    devices = {device.name: device for device in pmos_devices(subckt)}
    unknown = sorted(set(shifts_mv) - set(devices))
    if unknown:
        raise AgeingError(f"no PMOS named {', '.join(unknown)} in the subcircuit")
    lines = subckt.rstrip("\n").splitlines()
    body, sources = [], []
    for line in lines:
        fields = line.split()
        name = fields[0] if fields else ""
        if name in shifts_mv and (shifts_mv[name] != 0 or keep_zero):
            if shifts_mv[name] < 0 or shifts_mv[name] > DOMAIN_MV:
                raise AgeingError(f"{name}: shift {shifts_mv[name]} mV lies outside 0 to {DOMAIN_MV:g} mV")
            node = f"aged_{name}"
            fields[2] = node
            line = " ".join(fields)
            sources.append(f"Vage_{name} {node} {devices[name].gate} DC {shifts_mv[name] * 1e-3:.6e}")
        body.append(line)
    ends = next((index for index, line in enumerate(body) if re.match(r"^\.ends\b", line, re.I)), None)
    if ends is None:
        raise AgeingError("the subcircuit has no .ends")
    return "\n".join(body[:ends] + sources + body[ends:]) + "\n"


def write_aged(kit, cell_name, corner, build, fresh_path, shifts_mv, condition):
    """build/netlists/CONDITION/CELL.sp, the aged subcircuit of one condition."""
    folder = Path(build) / "netlists" / condition
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell_name}.sp"
    path.write_text(aged_subcircuit(Path(fresh_path).read_text(), shifts_mv))
    return path


def source_name(device):
    """The shift source of a device, as a run sets it inside the cell."""
    return f"vage_{device.lower()}"


def write_shiftable(kit, cell_name, corner, build, fresh_path, devices):
    """build/netlists/shiftable/CELL.sp, with a source of 0 V on the gate of every listed PMOS,
    which each run sets by alter."""
    folder = Path(build) / "netlists" / "shiftable"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell_name}.sp"
    path.write_text(aged_subcircuit(Path(fresh_path).read_text(), {device: 0.0 for device in devices}, keep_zero=True))
    return path


def group_shifts(cell, states, groups, condition):
    """Stress probability and shift (mV) of every group at one condition."""
    from .stress import state_probability, stress_probability

    weights = [state_probability(cell, state, condition.probabilities) for state in states]
    result = {}
    for group in groups:
        beta = stress_probability(group, weights)
        shift = shift_mv(condition.a_mv, beta, condition.years)
        if shift > DOMAIN_MV:
            raise AgeingError(f"{cell.name} {group.name}: {shift:.1f} mV at {condition.name} lies past the "
                              f"{DOMAIN_MV:g} mV domain")
        result[group.name] = (beta, shift)
    return result


def device_shifts(groups, shifts):
    """Shift (mV) of every device from the shifts of its group."""
    return {device: shifts[group.name][1] for group in groups for device in group.devices}


def read_series(path, conditions):
    """The conditions of the series that STA walks, in order, and the reason for its steps."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AgeingError(f"cannot read {path}: {error}") from None
    series = data.get("series")
    if not isinstance(series, dict) or not series.get("conditions") or not isinstance(series.get("reason"), str):
        raise AgeingError(f"{path} has no series with its conditions and reason")
    unknown = [name for name in series["conditions"] if name not in conditions]
    if unknown:
        raise AgeingError(f"{path}: the series names unknown conditions {', '.join(unknown)}")
    return list(series["conditions"]), series["reason"]


def aged_netlists(kit, corner, header, cells, conditions, build, fresh_netlists):
    """Stress groups of every cell and its aged netlist at every condition. Returns the netlists as
    {condition: {cell: path}} and each cell's saved stress data. conditions maps names to Condition."""
    from . import stress

    netlists = {name: {} for name in conditions}
    stress_data = {}
    for cell in cells:
        fresh = fresh_netlists[cell.name]
        states, groups = stress.analyse(kit, Path(build) / "stress" / "runs" / cell.name, cell, fresh, corner.section,
                                        header.temperature, header.voltage)
        shifts = {name: group_shifts(cell, states, groups, condition) for name, condition in conditions.items()}
        stress_data[cell.name] = stress.save(Path(build) / "stress" / f"{cell.name}.json", cell, states, groups, shifts)
        for name in conditions:
            netlists[name][cell.name] = write_aged(kit, cell.name, corner, build, fresh,
                                                   device_shifts(groups, shifts[name]), name)
    return netlists, stress_data
