# Ageing report

import statistics
from pathlib import Path

# The bound that each step of the reset_idle series must pass in recovery
STEP_BOUND = 0.003

# headings that yagelib report surrogate looks for
TITLE = "# NBTI ageing at the typical corner"
SURROGATE = "## Surrogate"


class AgeingReportError(Exception):
    pass


def series_steps(values, series):
    """Recovery move (ns) from each condition of the series to the next, fresh first."""
    names = ["fresh"] + list(series)
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise AgeingReportError(f"no recovery at {', '.join(missing)}")
    return [(before, after, values[after] - values[before]) for before, after in zip(names, names[1:])]


def worst_tables(rows):
    """{(cell, arc): {point: worst value over the states}} of result rows; a point with a failed
    state holds None."""
    tables = {}
    for row in rows:
        table = tables.setdefault((row["cell"], row["arc"]), {})
        point = tuple(row["point"])
        value = row["value"]
        if value is None or table.get(point, 0.0) is None:
            table[point] = None
        elif point not in table or value > table[point]:
            table[point] = value
    return tables


def table_moves(fresh_rows, aged_rows):
    """{(cell, arc): (least, median, greatest move in ns, points compared, points failed)} of the
    worst-state tables of an aged condition against fresh, over every grid point of the cells that
    the aged results hold. The slews that an aged pulse table adds where its widths meet the ramp
    have no fresh value, so they are not compared."""
    aged = worst_tables(aged_rows)
    cells = {cell for cell, _ in aged}
    fresh = worst_tables([row for row in fresh_rows if row["cell"] in cells])
    if set(fresh) != set(aged):
        raise AgeingReportError(f"the aged results hold other arcs: {sorted(set(fresh) ^ set(aged))}")
    moves = {}
    for key, table in fresh.items():
        if not set(table) <= set(aged[key]):
            raise AgeingReportError(f"{' '.join(key)}: the aged table lacks points of the fresh one")
        differences = [aged[key][point] - value for point, value in table.items()
                       if value is not None and aged[key][point] is not None]
        failed = len(table) - len(differences)
        if not differences:
            raise AgeingReportError(f"{' '.join(key)}: no point was measured at both conditions")
        moves[key] = (min(differences), statistics.median(differences), max(differences), len(differences), failed)
    return moves


def _tables_section(tables, cells, source, signoff):
    """Lines on the whole tables of each directly characterised condition. tables maps each aged
    condition to (a label naming its run, its moves), and source names the configuration that
    built them and its fresh run."""
    lines = ["", "## Directly measured aged libraries", "",
             f"Each condition below was characterised by {source} at every grid point of every arc and state on its "
             "aged netlists, and written as its own Liberty file. The move of each arc's unconditional table, the worst "
             f"state at each point, is taken from fresh at every grid point, in ps. {signoff}".rstrip(), ""]
    for name, (run, moves) in tables.items():
        lines += [f"### {name} ({run})", "", "| cell | arc | least | median | greatest | points | failed |",
                  "|---|---|---|---|---|---|---|"]
        for (cell, arc), (least, median, greatest, count, failed) in sorted(moves.items()):
            if cell in cells:
                lines.append(f"| {cell} | {arc} | {least * 1e3:+.2f} | {median * 1e3:+.2f} | {greatest * 1e3:+.2f} | "
                             f"{count} | {failed} |")
        lines.append("")
    return lines


def meets_added(fresh_index, aged_index):
    """{(cell, arc): slews} that an aged condition's index holds beyond the fresh one."""
    added = {}
    for cell, arcs in aged_index.items():
        for arc, axes in arcs.items():
            fresh = [value for axis in fresh_index.get(cell, {}).get(arc, []) for value in axis]
            extra = [value for axis in axes for value in axis if not any(abs(value - other) < 1e-9 for other in fresh)]
            if extra:
                added[(cell, arc)] = extra
    return added


def _meets_section(meets):
    """Lines on the slews where an aged pulse table's widths meet the ramp off the fresh index."""
    lines = ["Each aged pulse table gains the slews where its own widths meet the ramp, found by bisection on the "
             "slew as the fresh index found its meets, because a shift moves them between fresh index values.", "",
             "| condition | cell | arc | slews added (ns) |", "|---|---|---|---|"]
    for name, added in meets.items():
        for (cell, arc), slews in sorted(added.items()):
            lines.append(f"| {name} | {cell} | {arc} | {', '.join(f'{slew:g}' for slew in slews)} |")
        if not added:
            lines.append(f"| {name} | none | | |")
    return lines + [""]


def _sta_section(sta):
    """Lines on OpenSTA's slacks along the series, from the saved yagelib check sta."""
    lines = ["## OpenSTA along the series", "",
             f"`yagelib check sta` read each library of {', '.join(sta['series'])} on the reset-heavy design, with "
             f"{sta['slew']:g} ns slews, a {sta['period']:g} ns clock and releases {sta['input_delay']:g} ns after the "
             "clock edge. Each slack is held to the one that the condition's direct values give by hand. Recovery and "
             "pulse-width slack must fall at every step; the direction of removal slack is reported. Slacks in ps:", "",
             "| pin | check | " + " | ".join(sta["series"]) + " | direction | passes |",
             "|---|---|" + "---|" * len(sta["series"]) + "---|---|"]
    for check in sta["checks"]:
        slacks = " | ".join("-" if value is None else f"{value * 1e3:.1f}" for value in check["slacks"])
        lines.append(f"| {check['instance']}/{check['pin']} | {check['kind']} | {slacks} | {check['direction']} | "
                     f"{'no: ' + '; '.join(check['problems']) if check['problems'] else 'yes'} |")
    return lines + ["", "Asynchronous pulse widths are not timed by OpenSTA, which checks pulse width on clock pins only."]


def surrogate_span(lines):
    """(first, end) indices of the Surrogate section among the lines of a report, up to the next
    second-level heading or the end, or None where the report has none."""
    starts = [index for index, line in enumerate(lines) if line.rstrip("\n") == SURROGATE]
    if len(starts) > 1:
        raise AgeingReportError(f"the report holds {len(starts)} {SURROGATE} headings")
    if not starts:
        return None
    end = next((index for index in range(starts[0] + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    return starts[0], end


def kept_section(path):
    """The Surrogate section of the report at path, which a new report keeps, or "" where the report
    or its section is missing."""
    try:
        old = Path(path).read_text().splitlines(keepends=True)
    except FileNotFoundError:
        return ""
    except OSError as error:
        raise AgeingReportError(f"cannot read the earlier {path}: {error.strerror}") from None
    span = surrogate_span(old)
    return "".join(old[span[0]:span[1]]) if span else ""


def write(path, run, config, point, cells, conditions, stress_data, measured, series, reason="", tables=None,
          sta=None, source="", signoff="", meets=None):
    """reports/ageing_tt.md. stress_data maps cell to the saved stress file's content, measured maps
    (cell, arc, state, condition) to a value in ns or None. tables, where given, maps each directly
    characterised aged condition to (its run, its table_moves), sta holds the saved result of
    yagelib check sta, source names the configuration and fresh run of the tables, and signoff
    says what its sign-off found. meets maps each aged condition to its meets_added."""
    kept = kept_section(path)

    lines = [TITLE, "",
             f"This report was written by `yagelib age` from run {run} with the configuration `{config}` and the "
             "conditions of `config/ageing.toml`. Each condition's A, the shift of a device under continuous stress "
             "for 10 years, stands in for foundry reliability data. It is an assumption, not a measurement, and every "
             "shift below scales with it."
             + (" The Surrogate section at the end is kept unchanged from the earlier report, as `yagelib report "
                "surrogate` wrote it." if kept else ""), "",
             "Each group holds the PMOS devices that are stressed in exactly the same static states, a device being "
             "stressed where its gate sits more than half the supply below the higher of its source and drain. The "
             "shift of a group is A (beta t / 10 years)^(1/4), where beta is its stress probability.", "",
             f"The series that STA walks is fresh, then {', '.join(series)}. {reason}".rstrip()]
    names = list(conditions)
    for cell in cells:
        data = stress_data[cell]
        lines += ["", f"## {cell}", "",
                  f"{sum(len(group['devices']) for group in data['groups'])} PMOS in {len(data['groups'])} groups over "
                  f"{len(data['states'])} static states.", "",
                  "| group | devices | stressed in | " + " | ".join(f"beta {name}" for name in names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        for group in data["groups"]:
            lines.append(f"| {group['name']} | {' '.join(group['devices'])} | {len(group['stressed_in'])} states | "
                         + " | ".join(f"{group['probability'][name]:.4f}" for name in names) + " |")
        lines += ["", "| group | " + " | ".join(f"shift {name} (mV)" for name in names) + " |",
                  "|---|" + "---|" * len(names)]
        for group in data["groups"]:
            lines.append(f"| {group['name']} | " + " | ".join(f"{group['shift_mv'][name]:.1f}" for name in names) + " |")

        # constraints beside the fresh ones
        lines += ["", f"Constraints at {'/'.join(f'{slew:g}' for slew in point)} ns, measured directly on the aged "
                  "netlists, in ps, with the move from fresh in parentheses.", "",
                  "| arc | state | fresh | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
        keys = sorted({(arc, state) for (name, arc, state, _) in measured if name == cell})
        for arc, state in keys:
            fresh = measured.get((cell, arc, state, "fresh"))
            cells_text = []
            for name in names:
                value = measured.get((cell, arc, state, name))
                if value is None or fresh is None:
                    cells_text.append("failed")
                else:
                    cells_text.append(f"{value * 1e3:.2f} ({(value - fresh) * 1e3:+.2f})")
            lines.append(f"| {arc} | {state} | {'failed' if fresh is None else f'{fresh * 1e3:.2f}'} | "
                         + " | ".join(cells_text) + " |")

        # the series that STA walks
        recovery_arc, recovery_state = next(((arc, state) for arc, state in keys
                                             if arc == "recovery" or arc.endswith("_recovery")), (None, None))
        if recovery_arc is None:
            continue
        recovery = {name: measured.get((cell, recovery_arc, recovery_state, name)) for name in ["fresh"] + names}
        lines += ["", f"{recovery_arc} ({recovery_state}) along the series, against the {STEP_BOUND * 1e3:g} ps that "
                  "each step must pass on the cell that sets the series:", "", "| step | move (ps) | passes |",
                  "|---|---|---|"]
        try:
            steps = series_steps(recovery, series)
        except AgeingReportError as error:
            lines.append(f"| all | {error} | no |")
            continue
        for before, after, move in steps:
            lines.append(f"| {before} to {after} | {move * 1e3:+.2f} | {'yes' if move > STEP_BOUND else 'no'} |")
    if tables:
        lines += _tables_section(tables, cells, source, signoff)
    if meets:
        lines += _meets_section(meets)
    if sta:
        lines += _sta_section(sta)
    text = "\n".join(lines) + "\n"
    if kept:
        text += ("" if text.endswith("\n\n") else "\n") + kept
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
