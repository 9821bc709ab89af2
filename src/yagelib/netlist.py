# Cell netlists from the kit

import re
from pathlib import Path

from .kit import KitError


def subcircuit(kit, cell):
    """The cell's .subckt block, exactly as the kit ships it."""
    try:
        text = kit.spice.read_text()
    except OSError as error:
        raise KitError(f"cannot read {kit.spice}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"cell {cell} not found in {kit.spice}")
    block = match.group(0)
    return block if block.endswith("\n") else block + "\n"


def subcircuit_ports(text):
    first = text.splitlines()[0].split()
    return first[2:]


def write_fresh(kit, cell, corner, build):
    folder = Path(build) / "netlists" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(subcircuit(kit, cell))
    return path
