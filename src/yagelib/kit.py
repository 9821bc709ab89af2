# Kit paths and Liberty header facts

import hashlib
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KNOWN_KITS = ("ihp-sg13g2",)
CELL_LIBRARY = "sg13g2_stdcell"
MODEL_LIBRARY = "cornerMOSlv.lib"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    liberty_stem: str
    voltage: float
    temperature: float

    @property
    def library_name(self):
        volts = f"{self.voltage:.2f}".replace(".", "p")
        return f"yagelib_{self.name}_{volts}V_{self.temperature:g}C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C", 1.2, 25.0),
}


@dataclass(frozen=True)
class Header:
    library: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: str
    process: float
    voltage: float
    temperature: float
    constraint_index: tuple = field(default=())

    @property
    def slew_fraction(self):
        """Share of the swing that a Liberty slew spans (0.6 for 20 to 80%)."""
        rise = (self.slew_upper_rise - self.slew_lower_rise) / 100.0
        fall = (self.slew_upper_fall - self.slew_lower_fall) / 100.0
        if abs(rise - fall) > 1e-9:
            raise KitError("rise and fall slew thresholds differ, which the decks do not support")
        return rise


def _unit_seconds(text):
    match = re.fullmatch(r"\s*1\s*(ns|ps|us)\s*", text)
    if not match:
        raise KitError(f"unsupported time unit {text!r}")
    return {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(1)]


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def base(self):
        return self.root / self.name

    @property
    def spiceinit(self):
        return self.base / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def models(self):
        return self.base / "libs.tech" / "ngspice" / "models"

    @property
    def model_library(self):
        return self.models / MODEL_LIBRARY

    @property
    def cells(self):
        return self.base / "libs.ref" / CELL_LIBRARY

    @property
    def spice(self):
        return self.cells / "spice" / f"{CELL_LIBRARY}.spice"

    @property
    def lef(self):
        return self.cells / "lef" / f"{CELL_LIBRARY}.lef"

    @property
    def verilog(self):
        return self.cells / "verilog" / f"{CELL_LIBRARY}.v"

    def liberty(self, corner):
        return self.cells / "lib" / f"{corner.liberty_stem}.lib"

    def environment(self):
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root)
        env["PDK"] = self.name
        return env

    def expanded_spiceinit(self):
        text = _read(self.spiceinit)
        return text.replace("$PDK_ROOT", str(self.root)).replace("$PDK", self.name)

    def osdi_files(self):
        names = re.findall(r"^\s*osdi\s+'?([^'\s]+)'?", self.expanded_spiceinit(), re.M)
        return [Path(name) for name in names]

    def source_folders(self):
        """Folders of the .spiceinit's sourcepath, in the order that ngspice searches them."""
        folders = []
        for listing in re.findall(r"^\s*setc?s?\s+sourcepath\s*=\s*\((.*?)\)", self.expanded_spiceinit(), re.M):
            folders += [Path(word) for word in listing.split() if word != "$sourcepath" and Path(word) not in folders]
        return folders

    def _resolve(self, name, including):
        """The file that ngspice loads for an include or library line of another file. ngspice 45
        looks in every sourcepath folder before the including file's own folder, so a file of the
        same name in the kit's top model folder wins over one beside the including file."""
        name = name.strip("'\"")
        if Path(name).is_absolute():
            return Path(name)
        for folder in self.source_folders():
            if (folder / name).is_file():
                return folder / name
        return Path(including).parent / name

    def model_files(self, section):
        """Model library and the files that its section includes, and those that they include or
        name in a library line."""
        text = _read(self.model_library)
        match = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"section {section} not found in {self.model_library}")
        files = [self.model_library]
        queue = [self._resolve(name, self.model_library) for name in _included(match.group(1))]
        while queue:
            path = queue.pop(0)
            if path in files:
                continue
            files.append(path)
            queue += [self._resolve(name, path) for name in _included(_read(path))]
        return files


def find_kit(name="ihp-sg13g2", root=None):
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}: yagelib supports {', '.join(KNOWN_KITS)}")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Kit(Path(root), name)
    for path in (kit.spiceinit, kit.model_library, kit.spice, kit.lef):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
    return kit


def _included(text):
    """File names of the include lines and of the library lines that name a file and a section."""
    names = re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I)
    return names + re.findall(r"^\s*\.lib\s+(\S+)\s+\S+\s*$", text, re.M | re.I)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _number(group, key):
    try:
        return float(group[key])
    except (KeyError, TypeError, ValueError):
        raise KitError(f"header attribute {key} missing or not a number") from None


def _text(group, key):
    value = group.get(key) if hasattr(group, "get") else None
    if value is None:
        raise KitError(f"header attribute {key} missing")
    return str(value).strip('"')


def read_header(path):
    """Header attributes of a kit Liberty file, read without its cells."""
    text = _read(path)
    cell = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[: cell.start()] + "}\n" if cell else text
    try:
        library = parse_liberty(header)
    except Exception as error:
        raise KitError(f"garbled Liberty header in {path}: {str(error).splitlines()[0]}") from None
    if library.group_name != "library" or not library.args:
        raise KitError(f"{path} holds no library group")

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path} must hold exactly one operating_conditions group")
    condition = conditions[0]

    index = ()
    for template in library.get_groups("lu_table_template"):
        if template.args == ["CONSTRAINT_4x4"] or str(template.args[0]).strip('"') == "CONSTRAINT_4x4":
            values = str(template["index_1"]).strip('[]"\'')
            index = tuple(float(value) for value in values.split(","))
    if not index:
        raise KitError(f"{path} has no CONSTRAINT_4x4 template")

    # Slews and constraints are handled in ns throughout, as the kit's files give them
    time_unit = _text(library, "time_unit")
    if _unit_seconds(time_unit) != 1e-9:
        raise KitError(f"{path} has time unit {time_unit}, and yagelib works in 1ns")

    load = library["capacitive_load_unit"]
    try:
        load_unit = (float(load[0]), str(load[1]))
    except (TypeError, IndexError, ValueError):
        raise KitError("header attribute capacitive_load_unit garbled") from None

    return Header(
        library=str(library.args[0]).strip('"'),
        input_threshold_rise=_number(library, "input_threshold_pct_rise"),
        input_threshold_fall=_number(library, "input_threshold_pct_fall"),
        output_threshold_rise=_number(library, "output_threshold_pct_rise"),
        output_threshold_fall=_number(library, "output_threshold_pct_fall"),
        slew_lower_rise=_number(library, "slew_lower_threshold_pct_rise"),
        slew_lower_fall=_number(library, "slew_lower_threshold_pct_fall"),
        slew_upper_rise=_number(library, "slew_upper_threshold_pct_rise"),
        slew_upper_fall=_number(library, "slew_upper_threshold_pct_fall"),
        time_unit=time_unit,
        capacitive_load_unit=load_unit,
        voltage_unit=_text(library, "voltage_unit"),
        current_unit=_text(library, "current_unit"),
        leakage_power_unit=_text(library, "leakage_power_unit"),
        pulling_resistance_unit=_text(library, "pulling_resistance_unit"),
        nom_process=_number(library, "nom_process"),
        nom_voltage=_number(library, "nom_voltage"),
        nom_temperature=_number(library, "nom_temperature"),
        operating_conditions=str(condition.args[0]).strip('"'),
        process=_number(condition, "process"),
        voltage=_number(condition, "voltage"),
        temperature=_number(condition, "temperature"),
        constraint_index=index,
    )


def cell_area(kit, cell):
    """Area in square microns from the SIZE line of the cell's LEF macro."""
    text = _read(kit.lef)
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} not found in {kit.lef}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {kit.lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise KitError("ngspice -v printed no version")
    return match.group(0)


def file_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(Path(path).name).encode())
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise KitError(f"cannot read {path}: {error.strerror}") from None
    return digest.hexdigest()
