# Cell descriptions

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

    @property
    def clock_pin(self):
        return self.clock["pin"]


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
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CellError(f"description of {name} is garbled: {error}") from None
    if cell.name != name:
        raise CellError(f"description {name}.toml names cell {cell.name}")
    if cell.storage != "ff":
        raise CellError(f"{name}: storage {cell.storage} is not supported yet")
    if cell.clock.get("edge") != "rising":
        raise CellError(f"{name}: only rising-edge clocks are supported yet")
    return cell
