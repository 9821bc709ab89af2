# Cell descriptions

import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources


class CellError(Exception):
    pass


@dataclass(frozen=True)
class AsyncPin:
    pin: str
    active: str
    forces: int

    @property
    def asserted(self):
        return 1 if self.active == "high" else 0


@dataclass(frozen=True)
class DataPath:
    """A pin that the reference edge loads from, and the side levels that select it."""

    pin: str
    when: str
    levels: dict


@dataclass(frozen=True)
class Cell:
    name: str
    storage: str
    ports: tuple
    inputs: tuple
    output: str
    loads: tuple
    functions: dict
    ff: dict
    clock: dict
    data: str
    side: dict
    asynchronous: tuple
    index: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    scan: dict = field(default_factory=dict)
    stored: str = ""

    @property
    def clock_pin(self):
        return self.clock["pin"]

    @property
    def is_latch(self):
        return self.storage == "latch"

    @property
    def opaque(self):
        """Level of a latch's enable once its closing edge has passed."""
        return 1 if self.clock["edge"] == "rising" else 0

    def paths(self):
        """Every data path that the reference edge can load from. A scan flop loads D with the scan
        enable low and the scan data with it high."""
        if not self.scan:
            return (DataPath(self.data, "", {}),)
        enable = self.scan["enable"]
        return (DataPath(self.data, f"!{enable}", {enable: 0}), DataPath(self.scan["data"], enable, {enable: 1}))


def load_cell(name):
    try:
        text = resources.files(__name__).joinpath(f"{name}.toml").read_text()
    except FileNotFoundError:
        raise CellError(f"no description for cell {name}") from None
    try:
        data = tomllib.loads(text)
        cell = Cell(
            name=data["name"],
            storage=data["storage"],
            ports=tuple(data["ports"]),
            inputs=tuple(data["inputs"]),
            output=data["output"],
            loads=tuple(data["loads"]),
            functions=dict(data["functions"]),
            ff=dict(data.get("ff", {})),
            clock=dict(data["clock"]),
            data=data["data"],
            side=dict(data.get("side", {})),
            asynchronous=tuple(AsyncPin(**entry) for entry in data.get("asynchronous", [])),
            index={arc: tuple(tuple(float(value) for value in axis) for axis in axes)
                   for arc, axes in data.get("index", {}).items()},
            latch=dict(data.get("latch", {})),
            scan=dict(data.get("scan", {})),
            stored=data["stored"],
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CellError(f"description of {name} is garbled: {error}") from None
    if cell.name != name:
        raise CellError(f"description {name}.toml names cell {cell.name}")
    if cell.storage not in ("ff", "latch"):
        raise CellError(f"{name}: storage {cell.storage} is neither ff nor latch")
    if (cell.storage == "ff") != bool(cell.ff) or (cell.storage == "latch") != bool(cell.latch):
        raise CellError(f"{name}: a {cell.storage} needs its own group and no other")
    if cell.clock.get("edge") not in ("rising", "falling") or (cell.storage == "ff" and cell.clock["edge"] != "rising"):
        raise CellError(f"{name}: clock edge {cell.clock.get('edge')} is not supported")
    if cell.scan and (set(cell.scan) != {"data", "enable"} or not {cell.scan["data"], cell.scan["enable"]} <= set(cell.inputs)):
        raise CellError(f"{name}: scan needs a data and an enable input")
    if not isinstance(cell.stored, str) or not re.fullmatch(r"!?[A-Za-z_]\w*", cell.stored):
        raise CellError(f"{name}: stored node {cell.stored!r} is not a net name")
    if not cell.asynchronous:
        raise CellError(f"{name}: no asynchronous pin")
    for asynchronous in cell.asynchronous:
        if asynchronous.pin not in cell.inputs or asynchronous.active not in ("low", "high") or asynchronous.forces not in (0, 1):
            raise CellError(f"{name}: asynchronous pin {asynchronous.pin} is garbled")
    return cell
