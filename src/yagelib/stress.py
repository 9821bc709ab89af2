# Stress probabilities of PMOS devices

import itertools
import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .netlist import subcircuit_ports

PMOS = re.compile(r"pmos", re.I)
LOAD_EDGE = 0.5
SETTLE_INPUTS = 1.0
SETTLE_CLOCK = 1.5
STOP = 3.0
RAMP = 0.03
# share of the supply that a held node may sit off its rail
HELD = 0.1


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class StaticState:
    """Input levels and the stored bit, or None for a cell that stores nothing."""

    levels: tuple
    bit: int | None

    def label(self):
        pins = " ".join(f"{pin}={level}" for pin, level in self.levels)
        return pins if self.bit is None else f"{pins} Q={self.bit}"


@dataclass
class Group:
    name: str
    devices: list
    gate: str
    pattern: tuple


def pmos_devices(subckt):
    """PMOS instances of a subcircuit as (name, drain, gate, source), nets as the subcircuit names them."""
    devices = []
    for line in subckt.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "XxMm":
            continue
        model = next((field for field in fields[1:] if "=" not in field and PMOS.search(field)), None)
        if model is None:
            continue
        if len(fields) < 6:
            raise StressError(f"device line too short: {line}")
        devices.append(Device(fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise StressError("no PMOS device in the subcircuit")
    return devices


def expression_probability(expression, probabilities):
    """Probability that a Liberty function of independent pins is true."""
    pins = sorted(set(re.findall(r"[A-Za-z_]\w*", expression)))
    missing = [pin for pin in pins if pin not in probabilities]
    if missing:
        raise StressError(f"no probability for {', '.join(missing)} in {expression}")
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        weight = 1.0
        for pin, level in values.items():
            weight *= probabilities[pin] if level else 1 - probabilities[pin]
        if eval(python, {"__builtins__": {}}, {pin: bool(level) for pin, level in values.items()}):
            total += weight
    return total


def _forced(cell, levels):
    """The level that the asserted asynchronous pins force, or None. SET_B wins on the one cell with
    both, as clear_preset_var1 says."""
    asserted = [pin for pin in cell.asynchronous if levels[pin.pin] == pin.asserted]
    if not asserted:
        return None
    if len(asserted) > 1:
        value = (cell.ff or cell.latch).get("clear_preset_var1", "L")
        return 1 if value == "H" else 0
    return asserted[0].forces


def _open(cell, levels):
    """Whether a latch's enable is at its open level."""
    return cell.is_latch and levels[cell.clock_pin] != cell.opaque


def static_states(cell):
    """Every static state of a cell's inputs and stored bit that a cell can hold."""
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        if cell.storage == "none":
            states.append(StaticState(tuple(sorted(levels.items())), None))
            continue
        forced = _forced(cell, levels)
        for bit in (0, 1):
            if forced is not None and bit != forced:
                continue
            if forced is None and _open(cell, levels) and bit != levels[cell.data]:
                continue
            states.append(StaticState(tuple(sorted(levels.items())), bit))
    return states


def state_probability(cell, state, probabilities):
    """Probability of a static state with independent inputs. The stored bit is high with the
    probability that the next-state function is high, unless a pin forces it."""
    levels = dict(state.levels)
    missing = sorted(set(cell.inputs) - set(probabilities))
    if missing:
        raise StressError(f"{cell.name}: no probability for {', '.join(missing)}")
    weight = 1.0
    for pin, level in levels.items():
        weight *= probabilities[pin] if level else 1 - probabilities[pin]
    if state.bit is None or _forced(cell, levels) is not None or _open(cell, levels):
        return weight
    function = cell.latch["data_in"] if cell.is_latch else cell.ff["next_state"]
    high = expression_probability(function, {pin: probabilities[pin] for pin in cell.inputs})
    return weight * (high if state.bit else 1 - high)


def _stimulus(cell, state, vdd):
    """PWL sources that load the stored bit and then settle at the state's levels (ns)."""
    levels = dict(state.levels)
    if state.bit is None:
        return {pin: [(0, level * vdd), (STOP, level * vdd)] for pin, level in levels.items()}
    clock = cell.clock_pin
    sources = {}

    # load the bit through the first data path, asynchronous pins released
    path = cell.paths()[0]
    start = {pin: 1 - next(entry.asserted for entry in cell.asynchronous if entry.pin == pin)
             for pin in (entry.pin for entry in cell.asynchronous)}
    start.update({pin: level for pin, level in path.levels.items()})
    for other in cell.paths():
        start[other.pin] = state.bit
    for pin in cell.inputs:
        if pin != clock:
            start.setdefault(pin, levels[pin])
    for pin in cell.inputs:
        if pin == clock:
            continue
        first, last = start[pin] * vdd, levels[pin] * vdd
        sources[pin] = [(0, first), (SETTLE_INPUTS, first), (SETTLE_INPUTS + RAMP, last)]

    # a flop captures on its rising edge and then holds, a latch opens and then closes
    if cell.is_latch:
        closed, opened = cell.opaque * vdd, (1 - cell.opaque) * vdd
        sources[clock] = [(0, opened), (LOAD_EDGE, opened), (LOAD_EDGE + RAMP, closed),
                          (SETTLE_CLOCK, closed), (SETTLE_CLOCK + RAMP, levels[clock] * vdd)]
    else:
        sources[clock] = [(0, 0.0), (LOAD_EDGE, 0.0), (LOAD_EDGE + RAMP, vdd),
                          (SETTLE_CLOCK, vdd), (SETTLE_CLOCK + RAMP, levels[clock] * vdd)]
    return sources


def _pwl(points):
    return "PWL(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def stress_deck(cell, netlist_name, section, temperature, vdd, states):
    """One batch deck that runs every state and writes every node voltage at its end."""
    ports = " ".join("0" if port == "VSS" else port.lower() for port in cell.ports)
    first = _stimulus(cell, states[0], vdd)
    lines = [f"* {cell.name} static states for stress", f".lib cornerMOSlv.lib {section}", f".include {netlist_name}",
             f".temp {temperature:g}", ".options reltol=1e-4 noinit", f"Vsupply vdd 0 {vdd:g}",
             f"Xdut {ports} {cell.name}"]
    lines += [f"Cload_{pin.lower()} {pin.lower()} 0 1f" for pin in cell.loads]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {_pwl(points)}" for pin, points in first.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        lines.append(f"echo @@state {index}")
        lines.append("destroy all")
        for pin, points in _stimulus(cell, state, vdd).items():
            values = " ".join(f"{time * 1e-9:.6e} {value:g}" for time, value in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        lines += [f"tran 10p {STOP}n", f"wrdata state{index}.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_last_row(path):
    """Vector names and their values at the last time point of a wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise StressError(f"{path} is missing") from None
    if len(lines) < 2:
        raise StressError(f"{path} holds no data")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values):
        raise StressError(f"{path}: {len(values)} values for {len(names)} names")
    try:
        row = {name.lower(): float(value) for name, value in zip(names, values)}
    except ValueError:
        raise StressError(f"{path}: a value does not parse") from None
    if abs(row["time"] - STOP * 1e-9) > 1e-12:
        raise StressError(f"{path} stops at {row['time']:.3e} s, not at {STOP} ns")
    return row


def net_voltage(row, net, ports):
    """Voltage of a subcircuit net: a port by its testbench name, an inner net under xdut."""
    if net.upper() == "VSS" or net == "0":
        return 0.0
    name = net.lower() if net in ports else f"xdut.{net.lower()}"
    if name not in row:
        raise StressError(f"no voltage for net {net} ({name})")
    return row[name]


def check_held(cell, state, row, ports, vdd):
    """Raise unless Q and the stored node end a state's run at its bit. A stored node written as
    !NET holds the complement of the bit."""
    if state.bit is None:
        return
    if not cell.stored:
        raise StressError(f"{cell.name}: the description names no stored node")
    stored = cell.stored.lstrip("!")
    stored_level = 1 - state.bit if cell.stored.startswith("!") else state.bit
    for net, level in ((cell.output, state.bit), (stored, stored_level)):
        try:
            voltage = net_voltage(row, net, ports)
        except StressError as error:
            raise StressError(f"{cell.name} state {state.label()}: {error}") from None
        if abs(voltage - level * vdd) > HELD * vdd:
            raise StressError(f"{cell.name} state {state.label()} did not hold: {net} ends at {voltage:.3f} V, "
                              f"not within {HELD * vdd:.3f} V of {level * vdd:g} V")


def stressed(device, voltages, vdd):
    """A PMOS is stressed when its gate sits more than half the supply below the higher of its
    source and drain."""
    return voltages[device.gate] < max(voltages[device.source], voltages[device.drain]) - vdd / 2


def run_states(kit, folder, cell, netlist_path, section, temperature, vdd, states):
    """Node voltages of every state, keyed by subcircuit net. A state whose bit did not hold
    at the end of its run fails."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / Path(netlist_path).name)
    (folder / "stress.sp").write_text(stress_deck(cell, Path(netlist_path).name, section, temperature, vdd, states))
    result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, env=kit.environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "stress.log").write_text(log)
    if result.returncode != 0 or re.search(r"error|warning|timestep too small", log, re.I):
        raise StressError(f"the stress runs of {cell.name} failed, see {folder / 'stress.log'}")
    subckt = Path(netlist_path).read_text()
    header = next((line for line in subckt.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        raise StressError(f"{netlist_path} holds no .subckt")
    ports = subcircuit_ports(header)
    nets = {net for device in pmos_devices(subckt) for net in (device.drain, device.gate, device.source)}
    voltages = []
    for index in range(len(states)):
        row = read_last_row(folder / f"state{index}.txt")
        check_held(cell, states[index], row, ports, vdd)
        voltages.append({net: net_voltage(row, net, ports) for net in nets})
    return voltages


def group_devices(devices, patterns):
    """Devices with the same stress pattern over every state form a group, named after its gate
    net, and after its first device as well where several groups share a gate net."""
    groups = {}
    for device in devices:
        groups.setdefault(patterns[device.name], []).append(device)
    result = []
    for pattern, members in groups.items():
        gates = sorted({device.gate for device in members})
        result.append(Group("", [device.name for device in members], gates[0], pattern))
    for group in result:
        sharing = [other for other in result if other.gate == group.gate]
        name = group.gate.lower()
        if len(sharing) > 1 and group is not sharing[0]:
            name = f"{name}_{group.devices[0]}"
        group.name = name
    names = [group.name for group in result]
    if len(set(names)) != len(names):
        raise StressError(f"group names repeat: {names}")
    return result


def stress_probability(group, weights):
    """Sum of the probabilities of the states in which the group is stressed."""
    if len(weights) != len(group.pattern):
        raise StressError(f"{len(weights)} state probabilities for a pattern of {len(group.pattern)} states")
    return sum(weight for weight, hit in zip(weights, group.pattern) if hit)


def analyse(kit, folder, cell, netlist_path, section, temperature, vdd):
    """The PMOS groups of a cell with their stress pattern over its static states."""
    states = static_states(cell)
    voltages = run_states(kit, folder, cell, netlist_path, section, temperature, vdd, states)
    devices = pmos_devices(Path(netlist_path).read_text())
    patterns = {device.name: tuple(stressed(device, state, vdd) for state in voltages) for device in devices}
    return states, group_devices(devices, patterns)


def save(path, cell, states, groups, shifts):
    """build/stress/CELL.json: every group with its devices, the states that stress it, and its
    stress probability and shift at every condition, given as {condition: {group: (beta, mV)}}."""
    data = {"cell": cell.name, "states": [state.label() for state in states], "groups": []}
    for group in groups:
        data["groups"].append({
            "name": group.name, "gate": group.gate, "devices": group.devices,
            "stressed_in": [state.label() for state, hit in zip(states, group.pattern) if hit],
            "probability": {condition: values[group.name][0] for condition, values in shifts.items()},
            "shift_mv": {condition: values[group.name][1] for condition, values in shifts.items()},
        })
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1))
    return data
