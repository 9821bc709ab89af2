# Characterisation report

import csv
import hashlib
import json
import math
import re
import statistics
from pathlib import Path

from .kit import CORNERS

PERCENT_BINS = (1, 2, 5, 10, 25)
PICOSECOND_BINS = (1, 3, 5, 10, 25)

# Sign-off of each configuration, by the name that signoff writes its report under
SIGNOFF_NAMES = {
    "config/ci.toml": "yagelib",
    "config/full.toml": "yagelib-full",
    "config/aged.toml": "yagelib-aged",
    "config/surrogate.toml": "yagelib-surrogate",
}


class ReportError(Exception):
    pass


def _load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise ReportError(f"{what} {path} is missing") from None
    except ValueError:
        raise ReportError(f"{what} {path} does not parse") from None


def _signoff_of(config):
    try:
        return SIGNOFF_NAMES[Path(config).as_posix()]
    except (KeyError, TypeError):
        raise ReportError(f"no sign-off configuration is known for {config}") from None


def signoff_name(results_path):
    """Name of the sign-off configuration that judges the run recorded in results_path."""
    results = _load_json(results_path, "results")
    try:
        return _signoff_of(results["config"])
    except (KeyError, TypeError):
        raise ReportError(f"results {results_path} name no configuration") from None


def library_path(results):
    """The Liberty file that these results were written to, named as signoff names its inputs."""
    try:
        corner = CORNERS[results["corner"]]
        return Path("build") / "lib" / f"{corner.library_name}_{results['condition']}.lib"
    except (KeyError, TypeError):
        raise ReportError("results name no known corner or condition") from None


def judged_cells(signoff):
    """Cells of signoff's liberty check, whose items are named CELL/CORNER/WHAT or CORNER/WHAT."""
    names = [item["name"].split("/") for item in signoff["checks"]["liberty"]["items"]]
    return {parts[0] for parts in names if len(parts) >= 3}


def read_libraries(signoff):
    """Liberty files among the inputs that signoff read, with the SHA-256 that it recorded."""
    return {Path(path): digest for path, digest in signoff["inputs"].items() if path.endswith(".lib")}


def read_reference(path):
    """Rows of signoff's comparison with the kit: class, own and kit values in ps."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = []
            for row in reader:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                if not (math.isfinite(own) and math.isfinite(kit)):
                    raise ValueError
                rows.append({"cell": row["cell"], "class": f"{row['timing_type']} {row['table']}", "own": own, "kit": kit})
    except OSError:
        raise ReportError(f"comparison {path} is missing") from None
    except (KeyError, ValueError, TypeError):
        raise ReportError(f"comparison {path} has a garbled row") from None
    if not rows:
        raise ReportError(f"comparison {path} holds no row")
    return rows


def histogram(values, bins):
    """Counts of values at or below each bin edge and above the last one."""
    counts = [0] * (len(bins) + 1)
    for value in values:
        for index, edge in enumerate(bins):
            if value <= edge:
                counts[index] += 1
                break
        else:
            counts[-1] += 1
    return counts


def relative_error(own, kit):
    if kit == 0:
        raise ReportError("kit value of zero has no relative error")
    return 100.0 * abs(own - kit) / abs(kit)


def _histogram_table(groups, bins, unit, measure):
    heading = [f"<= {edge} {unit}" for edge in bins] + [f"> {bins[-1]} {unit}"]
    lines = ["| class | entries | median | " + " | ".join(heading) + " |",
             "|---|---|---|" + "---|" * len(heading)]
    for name, rows in sorted(groups.items()):
        values = [measure(row) for row in rows]
        counts = histogram(values, bins)
        lines.append(f"| {name} | {len(values)} | {statistics.median(values):.2f} {unit} | " + " | ".join(map(str, counts)) + " |")
    return lines


def _value_tables(points):
    lines = []
    by_arc = {}
    for row in points:
        two_axes = row["kind"] in ("recovery", "removal")
        by_arc.setdefault((row["cell"], row["arc"], row["state"] if two_axes else ""), []).append(row)
    for (cell, arc, state), rows in by_arc.items():
        lines += ["", f"### {cell} {arc} {state}".rstrip(), ""]
        if rows[0]["kind"] in ("recovery", "removal"):
            related = sorted({row["point"][1] for row in rows})
            constrained = sorted({row["point"][0] for row in rows})
            values = {tuple(row["point"]): row["value"] for row in rows}
            lines.append("| constrained \\ related (ns) | " + " | ".join(f"{slew:g}" for slew in related) + " |")
            lines.append("|---|" + "---|" * len(related))
            for slew in constrained:
                cells = [_ps(values.get((slew, other))) for other in related]
                lines.append(f"| {slew:g} | " + " | ".join(cells) + " |")
        else:
            slews = sorted({row["point"][0] for row in rows})
            states = sorted({row["state"] for row in rows})
            values = {(row["state"], row["point"][0]): row for row in rows}
            lines.append("| state \\ slew (ns) | " + " | ".join(f"{slew:g}" for slew in slews) + " |")
            lines.append("|---|" + "---|" * len(slews))
            for state in states:
                cells = []
                for slew in slews:
                    row = values.get((state, slew))
                    text = _ps(row["value"] if row else None)
                    cells.append(text + (" (edge)" if row and row["edge_limited"] else ""))
                lines.append(f"| {state} | " + " | ".join(cells) + " |")
    return lines


def _ps(value):
    return "failed" if value is None else f"{value * 1000:.1f}"


def read_report_tables(path):
    """Run and values (ps) of the tables of an earlier report, keyed by (cell, arc, state, point)."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ReportError(f"earlier report {path} is missing") from None
    run = re.search(r"from run (\S+) of `yagelib run`", text)
    if run is None:
        raise ReportError(f"earlier report {path} names no run")
    values = {}
    for block in text.split("\n### ")[1:]:
        # end the last table of a section at the next section, whose own tables are no value tables
        block = block.split("\n## ")[0]
        title, *lines = block.strip().splitlines()
        names = title.split()
        rows = [line for line in lines if line.startswith("| ")]
        if len(names) not in (2, 3) or len(rows) < 2:
            raise ReportError(f"earlier report {path}: table {title!r} is garbled")
        try:
            columns = [float(cell) for cell in rows[0].strip("| ").split("|")[1:]]
            for row in rows[1:]:
                if set(row) <= set("|- "):
                    continue
                cells = [cell.strip() for cell in row.strip("| ").split("|")]
                if len(cells) != len(columns) + 1:
                    raise ValueError
                for column, cell in zip(columns, cells[1:]):
                    if cell == "failed":
                        continue
                    value = float(cell.removesuffix(" (edge)"))
                    if len(names) == 3:
                        values[(names[0], names[1], names[2], (float(cells[0]), column))] = value
                    else:
                        values[(names[0], names[1], cells[0], (column,))] = value
        except ValueError:
            raise ReportError(f"earlier report {path}: table {title!r} has a garbled row") from None
    if not values:
        raise ReportError(f"earlier report {path} holds no table")
    return run.group(1), values


def _difference_table(points, earlier):
    """Largest difference per cell and arc from an earlier run, whose values are rounded to 0.1 ps."""
    run, values = earlier
    worst, shared = {}, {}
    for row in points:
        key = (row["cell"], row["arc"], row["state"], tuple(row["point"]))
        arc = (row["cell"], row["arc"])
        if key not in values:
            continue
        if row["value"] is None:
            raise ReportError(f"this run has no value for {' '.join(map(str, key))}, which run {run} measured")
        shared[arc] = shared.get(arc, 0) + 1
        difference = row["value"] * 1000 - values[key]
        if arc not in worst or abs(difference) > abs(worst[arc][0]):
            worst[arc] = (difference, row["state"], row["point"])
    # Cells that the earlier run never measured are named, but every arc of a cell that it did
    # measure must share a point with this run.
    earlier_cells = {key[0] for key in values}
    arcs = {(row["cell"], row["arc"]) for row in points if row["cell"] in earlier_cells}
    if not worst or set(worst) != arcs:
        missing = ", ".join(" ".join(arc) for arc in sorted(arcs - set(worst))) or "every arc"
        raise ReportError(f"run {run} shares no point with this run for {missing}")
    new_cells = sorted({row["cell"] for row in points} - earlier_cells)
    lines = ["", f"## Difference from run {run}", "",
             f"The values of run {run} are read from its report, where they are rounded to 0.1 ps, and compared "
             "at the points that both runs measured."
             + (f" Run {run} did not measure {', '.join(new_cells)}." if new_cells else ""), "",
             "| cell | arc | points compared | largest difference, this run minus the earlier (ps) | state | point (ns) |",
             "|---|---|---|---|---|---|"]
    for (cell, arc), (difference, state, point) in sorted(worst.items()):
        lines.append(f"| {cell} | {arc} | {shared[(cell, arc)]} | {difference:+.2f} | {state} | "
                     f"{'/'.join(f'{slew:g}' for slew in point)} |")
    return lines


def _index_table(results):
    """Each arc's index and what refining it left, where the results hold them."""
    index = results.get("index")
    if not index:
        return []
    refinement = results.get("refinement") or {}
    lines = ["", "## Slew index", "",
             "Every state of an arc shares its index. Slews are in ns." + (
                 " The residual is the largest midpoint error that an axis at its cap of 10 values left, "
                 "and the midpoint comparisons count each direct midpoint value that refinement held to interpolation, once for every pass that held it."
                 if refinement else " The index is the one committed in each cell's description."), "",
             "| cell | arc | constrained or pulse slew | related slew |" + (" midpoint comparisons | residual (ps) |" if refinement else ""),
             "|---|---|---|---|" + ("---|---|" if refinement else "")]
    for cell, arcs in sorted(index.items()):
        for arc, axes in arcs.items():
            related = ", ".join(f"{slew:g}" for slew in axes[1]) if len(axes) > 1 else ""
            line = f"| {cell} | {arc} | {', '.join(f'{slew:g}' for slew in axes[0])} | {related} |"
            if refinement:
                entry = refinement[cell][arc]
                if entry.get("kept"):
                    line += " kept from the description | none |"
                else:
                    line += f" {entry['checked']} | {entry['residual'] * 1e3:.2f} |"
            lines.append(line)
    return lines


def _grid_table(path, library, digest):
    """The grid check's comparisons, from its record of the library that the report covers."""
    record = _load_json(path, "grid check")
    try:
        rows = record["comparisons"]
        if Path(record["library"]) != library or record["library_sha256"] != digest:
            raise ReportError(f"grid check {path} read {record['library']} as it was before, "
                              f"not {library} as signed off")
        lines = ["", "## Between grid points", "",
                 f"`yagelib check grid` read {record['library']} at two points of every table, 37% into the first "
                 f"interval and 63% into the last interval of every axis, and ran every state there in {record['runs']} ngspice "
                 f"runs, with {record['cache_hits']} more answered from the cache. "
                 "The unconditional table is held to the worst state.", "",
                 "| cell | arc | group | point (ns) | table (ps) | direct (ps) | error (ps) | bound (ps) |",
                 "|---|---|---|---|---|---|---|---|"]
        for row in rows:
            point = "/".join(f"{slew:g}" for slew in row["point"])
            lines.append(f"| {row['cell']} | {row['arc']} | {row['when'] or 'unconditional'} | {point} | "
                         f"{row['table'] * 1e3:.2f} | {row['direct'] * 1e3:.2f} | {row['error'] * 1e3:.2f} | {row['bound'] * 1e3:.2f} |")
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"grid check {path} is garbled") from None
    return lines


def match_signoff(results, signoff, signoff_report_path):
    """Run, sign-off name, cells, library and its SHA-256, once the sign-off is shown to be of this
    run's library as it stands."""
    try:
        run = results["run"]
        config = results["config"]
        cells = {row["cell"] for row in results["points"]}
    except (KeyError, TypeError):
        raise ReportError("results lack their run, configuration or points") from None
    try:
        name = signoff["name"]
        judged = judged_cells(signoff)
        libraries = read_libraries(signoff)
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"signoff report {signoff_report_path} lacks its name, its liberty check or its inputs") from None
    expected = _signoff_of(config)
    if name != expected:
        raise ReportError(f"signoff report {signoff_report_path} is of {name}, but {config} is signed off by {expected}")
    if not judged:
        raise ReportError(f"signoff report {signoff_report_path} names no cell in its liberty check")
    if judged != cells:
        raise ReportError(f"signoff {name} judged {', '.join(sorted(judged))}, but run {run} holds {', '.join(sorted(cells))}")
    library = library_path(results)
    if set(libraries) != {library}:
        read = ", ".join(sorted(map(str, libraries))) or "no Liberty file"
        raise ReportError(f"signoff {name} read {read}, but run {run} was written to {library}")

    # refuse a library written again after the sign-off
    try:
        digest = hashlib.sha256(library.read_bytes()).hexdigest()
    except OSError:
        raise ReportError(f"{library} is missing") from None
    if digest != libraries[library]:
        raise ReportError(f"{library} has changed since signoff {name} read it")
    return run, name, cells, library, digest


def write_report(results_path, signoff_report_path, reference_path, output, earlier=None, grid=None):
    results = _load_json(results_path, "results")
    signoff = _load_json(signoff_report_path, "signoff report")
    reference = read_reference(reference_path)
    try:
        points = results["points"]
        run = results["run"]
        config = results["config"]
        runs = int(results["runs"])
        seconds = float(results["run_seconds"])
        hits = int(results["cache_hits"])
        verdict = signoff["verdict"]
        figures = signoff["figures"]
    except (KeyError, TypeError, ValueError):
        raise ReportError("results or signoff report lacks a section") from None
    if "kit_median_error_tt_constraints_pct" not in figures:
        raise ReportError("signoff report has no kit median for constraints")

    # match the sign-off to the run
    run, name, cells, library, digest = match_signoff(results, signoff, signoff_report_path)

    bisected = [row["runs"] for row in points if row["value"] is not None and not row["edge_limited"]]
    edge = [row for row in points if row["edge_limited"]]
    failed = [row for row in points if row["value"] is None]
    groups = {}
    for row in reference:
        groups.setdefault(row["class"], []).append(row)

    lines = [f"# Fresh constraints at the typical corner", "",
             f"This report was written by `yagelib report` from run {run} of `yagelib run` with the "
             f"configuration `{config}`, and from the `signoff run` of `{name}` that followed it.", "",
             "## Runs", "",
             "| figure | value |", "|---|---|",
             f"| points | {len(points)} |",
             f"| points bisected | {len(bisected)} |",
             f"| points limited by their edges | {len(edge)} |",
             f"| points failed | {len(failed)} |",
             f"| ngspice runs | {runs} |",
             f"| runs answered from the cache | {hits} |",
             f"| runs per bisected point, mean | {statistics.mean(bisected):.1f} |" if bisected else "| runs per bisected point, mean | none |",
             f"| runs per bisected point, largest | {max(bisected)} |" if bisected else "| runs per bisected point, largest | none |",
             f"| seconds per run, batch wall time over runs | {seconds / runs:.2f} |" if runs else "| seconds per run | no run |",
             "", "## Sign-off", "",
             f"`signoff run` ended with the verdict {verdict}. Its median error of the constraints against the kit's "
             f"typical tables is {figures['kit_median_error_tt_constraints_pct']:.2f}% (the specification's bound is 25%).",
             "", "## Error against the kit by arc class", "",
             "The entries are the rows of signoff's comparison file, so every `when` group counts as well as the "
             "unconditional one. Relative error is taken against the kit's value.", ""]
    lines += _histogram_table(groups, PERCENT_BINS, "%", lambda row: relative_error(row["own"], row["kit"]))
    lines += [""]
    lines += _histogram_table(groups, PICOSECOND_BINS, "ps", lambda row: abs(row["own"] - row["kit"]))
    lines += _index_table(results)
    if grid is not None:
        lines += _grid_table(grid, library, digest)
    else:
        lines += ["", "## Between grid points", "",
                  "`yagelib check grid` has left no record, so this report holds no comparison between grid points."]
    lines += ["", "## Tables", "", "Values are in ps. A pulse marked (edge) passed with no flat top, so its width is its own ramp."]
    lines += _value_tables(points)
    if earlier is not None:
        lines += _difference_table(points, read_report_tables(earlier))
    if failed:
        lines += ["", "## Failed points", ""]
        lines += [f"- {row['cell']} {row['arc']} {row['state']} at {row['point']}: {row['error']}" for row in failed]
    text = "\n".join(lines) + "\n"
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text
