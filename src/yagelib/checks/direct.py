# Surrogate tables against directly measured ones

import json
from dataclasses import asdict
from pathlib import Path

from liberty.parser import parse_liberty

from ..refine import bound
from .grid import Comparison, worst_by_arc
from .written import WrittenError, read_tables


class DirectError(Exception):
    pass


def compare(surrogate, direct, kinds):
    """Differences of every table of the surrogate's library from the directly measured one, at
    every grid point that both hold. A pulse table of either may hold meets that the other lacks,
    which are not compared, while a two-axis table must lie on the same grid in both."""
    result = []
    for key, (_, values) in sorted(surrogate.items()):
        if key not in direct:
            raise DirectError(f"the directly measured library has no table of {' '.join(filter(None, key))}")
        measured = direct[key][1]
        if len(next(iter(values))) == 2 and set(values) != set(measured):
            raise DirectError(f"{' '.join(filter(None, key))}: the two tables lie on different grids")
        common = sorted(set(values) & set(measured))
        if not common:
            raise DirectError(f"{' '.join(filter(None, key))}: the two tables share no grid point")
        cell, arc, when = key
        for point in common:
            result.append(Comparison(cell, arc, when, point, values[point], measured[point],
                                     abs(values[point] - measured[point]), bound(kinds[arc], measured[point])))
    return result


def largest_by_arc(differences):
    """The largest difference of each arc, over its tables and points."""
    largest = {}
    for difference in differences:
        key = (difference.cell, difference.arc)
        if key not in largest or difference.error > largest[key].error:
            largest[key] = difference
    return largest


def held_cells(path):
    """Names of the cells that a Liberty file holds."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise DirectError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:
        raise DirectError(f"{path}: the Liberty file does not parse: {error}") from None
    return {str(group.args[0]).strip('"') for group in library.get_groups("cell")}


def check(surrogate_path, direct_path, cell_arcs, output):
    """Compare a surrogate library with a directly measured one, for every cell that the direct
    library holds. Returns the largest difference of each arc, the arcs that miss, each with the
    difference that passes its bound by most, and the cells that the direct library lacks."""
    held = held_cells(direct_path)
    absent = [cell.name for cell, _ in cell_arcs if cell.name not in held]
    cell_arcs = [(cell, arcs) for cell, arcs in cell_arcs if cell.name in held]
    if not cell_arcs:
        raise DirectError(f"{direct_path} holds none of the cells {', '.join(absent)}")
    tables = []
    for path in (surrogate_path, direct_path):
        try:
            tables.append(read_tables(Path(path).read_text(), cell_arcs))
        except OSError as error:
            raise DirectError(f"cannot read {path}: {error.strerror}") from None
        except WrittenError as error:
            raise DirectError(f"{path}: {error}") from None
    if not tables[0]:
        raise DirectError(f"{surrogate_path} holds no table to compare")
    kinds = {arc.name: arc.kind for _, arcs in cell_arcs for arc in arcs}
    differences = compare(tables[0], tables[1], kinds)
    misses = worst_by_arc(differences)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps({"surrogate": str(surrogate_path), "direct": str(direct_path),
                                        "not_compared": absent,
                                        "differences": [asdict(difference) for difference in differences]}, indent=1))
    return largest_by_arc(differences), misses, absent
