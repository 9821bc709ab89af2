# Surrogate report

from pathlib import Path

from .ageing_report import SURROGATE, TITLE, AgeingReportError, surrogate_span
from .files import read_json

# rules of the series check as sta_series.json names them
RULES = {"half step": "half the smallest step", "bound": "gates' bound, direction not required"}


class SurrogateReportError(Exception):
    pass


def _read(path):
    return read_json(path, SurrogateReportError)


def fit_rows(fits, unseen):
    """Lines of the fit table of one cell: one row per arc and state with its unseen worst."""
    worst = {}
    for comparison in unseen["comparisons"]:
        key = (comparison["cell"], comparison["arc"], comparison["state"])
        if key not in worst or comparison["error"] - comparison["bound"] > worst[key]["error"] - worst[key]["bound"]:
            worst[key] = comparison
    lines = ["| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | "
             "stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for fit in fits:
        key = (fit["cell"], fit["arc"], fit["state"])
        if key not in worst:
            raise SurrogateReportError(f"the unseen check of {fit['cell']} holds no point of {fit['arc']} {fit['state']}")
        found = worst[key]
        kept = f"{fit['cell']} {fit['arc']}" not in unseen["left_out"]
        target = "its move" if fit["base"] is None else f"its difference from {fit['base']['state']}"
        lines.append(f"| {fit['arc']} | {fit['state']} | {target} | {len(fit['kept'])} | {len(fit['samples'])} | "
                     f"{fit['edge_limited']} | {fit['runs']} | {fit['loo_worst_ps']:.2f} | {fit['bound_ps'] / 3:.2f} | "
                     f"{found['error'] * 1e3:.2f} | {found['bound'] * 1e3:.2f} | {'yes' if kept else 'no'} |")
    return lines


def direct_rows(comparisons, cells=()):
    """Lines of the comparison with directly measured libraries: the largest difference of each cell
    and arc at each condition. comparisons maps each condition to its saved comparison, and cells
    gives the order of the rows."""
    order = {name: index for index, name in enumerate(cells)}
    lines = ["| condition | cell | arc | largest difference (ps) | at (ns) | bound there (ps) | passes |",
             "|---|---|---|---|---|---|---|"]
    for condition, saved in comparisons.items():
        largest = {}
        for difference in saved["differences"]:
            key = (difference["cell"], difference["arc"])
            if key not in largest or difference["error"] > largest[key]["error"]:
                largest[key] = difference
        if not largest:
            raise SurrogateReportError(f"the comparison at {condition} holds no difference")
        for key, difference in sorted(largest.items(), key=lambda item: (order.get(item[0][0], len(order)), item[0])):
            passes = all(other["error"] <= other["bound"] for other in saved["differences"]
                         if (other["cell"], other["arc"]) == key)
            lines.append(f"| {condition} | {key[0]} | {key[1]} | {difference['error'] * 1e3:.2f} | "
                         f"{'/'.join(f'{slew:g}' for slew in difference['point'])} | {difference['bound'] * 1e3:.2f} | "
                         f"{'yes' if passes else 'no'} |")
    return lines


def compared_cells(comparisons):
    return {difference["cell"] for saved in comparisons.values() for difference in saved["differences"]}


def series_rows(series):
    """Lines of the two tables of the series check: written values against direct runs, and the
    slacks along the series."""
    lines = ["| check | rule | allowed (ps) | largest difference (ps) | direct steps (ps) |", "|---|---|---|---|---|"]
    for entry in series["series_point"]:
        # Take half the step where the rule is missing, because files written before the bound rule
        # used it for every check.
        rule = entry.get("rule", "half step")
        if rule not in RULES:
            raise SurrogateReportError(f"the series check of {entry['check']} names an unknown rule {rule!r}")
        steps = entry.get("direct_steps")
        shown = "-" if steps is None else ", ".join(f"{step * 1e3:.2f}" for step in steps)
        lines.append(f"| {entry['check']} | {RULES[rule]} | {entry['tolerance'] * 1e3:.2f} | "
                     f"{entry['largest'] * 1e3:.2f} | {shown} |")
    if series["series_point_problems"]:
        lines += [""] + [f"- {problem}" for problem in series["series_point_problems"]]

    lines += ["", "| pin | check | " + " | ".join(series["series"]) + " | direction | passes |",
              "|---|---|" + "---|" * len(series["series"]) + "---|---|"]
    for check in series["checks"]:
        slacks = " | ".join("-" if value is None else f"{value * 1e3:.1f}" for value in check["slacks"])
        direction = check["direction"] + ("" if check.get("required", True) else ", not required")
        lines.append(f"| {check['instance']}/{check['pin']} | {check['kind']} | {slacks} | {direction} | "
                     f"{'no' if check['problems'] else 'yes'} |")
    return lines


def cost(fits, unseen, fresh_rows, direct_rows_by_condition, cell, conditions):
    """Runs of the surrogate of one cell, its fresh characterisation and a direct characterisation
    of every condition. The last is the mean of the directly measured conditions that hold rows of
    the cell, or None where none does."""
    surrogate = sum(fit["runs"] for fit in fits) + unseen["runs"]
    own = [row for row in fresh_rows if row["cell"] == cell]
    if not own:
        raise SurrogateReportError(f"the fresh results hold no row of {cell}")
    fresh = sum(row["runs"] for row in own)
    direct = [sum(row["runs"] for row in rows if row["cell"] == cell) for rows in direct_rows_by_condition.values()
              if any(row["cell"] == cell for row in rows)]
    return surrogate, fresh, sum(direct) / len(direct) * conditions if direct else None


def cost_rows(cells, fits, unseen, fresh_rows, direct_results, conditions):
    """Lines of the cost table, one row per cell in the order of cells. fits and unseen map each cell
    to its fits and unseen check, direct_results each directly measured condition to its results."""
    # refuse predictions, whose rows made no runs
    predicted = sorted(name for name, data in direct_results.items() if "surrogate" in data)
    if predicted:
        raise SurrogateReportError(f"the results of {', '.join(predicted)} were written by the surrogate, not "
                                   "measured directly, so they cannot count the runs of a direct characterisation")
    lines = ["| cell | surrogate runs | fresh runs | surrogate / fresh | direct, all conditions (runs) | counted from |",
             "|---|---|---|---|---|---|"]
    for cell in cells:
        surrogate, fresh, direct = cost(fits[cell], unseen[cell], fresh_rows,
                                        {name: data["points"] for name, data in direct_results.items()}, cell, conditions)
        ratio = f"{surrogate / fresh:.2f}" if fresh else "-"
        measured = [name for name, data in direct_results.items() if any(row["cell"] == cell for row in data["points"])]
        lines.append(f"| {cell} | {surrogate} | {fresh} | {ratio} | "
                     f"{'not measured' if direct is None else f'{direct:.0f}'} | {', '.join(measured) or '-'} |")
    return lines


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def write(path, run, config, cells, fits, unseen, comparisons, series, fresh_rows, direct_results, conditions):
    """The Surrogate section of the ageing report at path, from the saved fits, unseen checks,
    comparisons, series check and results. cells lists the cells of the configuration in order,
    fits and unseen map each to its fits and unseen check, and direct_results maps each directly
    measured condition to its results."""

    # read the ageing report that takes the section
    try:
        old = Path(path).read_text().splitlines(keepends=True)
    except OSError as error:
        raise SurrogateReportError(f"cannot read the ageing report {path} ({error.strerror}), which yagelib age "
                                   "writes") from None
    if not old or old[0].rstrip("\n") != TITLE:
        raise SurrogateReportError(f"{path} does not begin with the ageing report's title {TITLE!r}")
    try:
        span = surrogate_span(old)
    except AgeingReportError as error:
        raise SurrogateReportError(f"{path}: {error}") from None

    # opening and fits
    lines = [SURROGATE, "", f"This section was written by `yagelib report surrogate` from run {run} with `{config}`."]
    sources = {cell: (tuple(sorted({fit["run"] for fit in fits[cell]})), unseen[cell]["run"]) for cell in cells}
    if len(cells) > 1 and len(set(sources.values())) == 1:
        runs, checked = sources[cells[0]]
        lines[-1] += (f" The fits of {listing(cells)} come from {'run' if len(runs) == 1 else 'runs'} "
                      f"{', '.join(runs)} and their unseen checks from run {checked}.")
    else:
        for cell, (runs, checked) in sources.items():
            lines[-1] += (f" The fits of {cell} come from {'run' if len(runs) == 1 else 'runs'} {', '.join(runs)} "
                          f"and its unseen check from run {checked}.")
    lines += ["", "### Fits and unseen points", "",
              "Each arc and state is fitted to the move from its fresh grid value, sampled in the pin probabilities "
              "and K, and checked at 16 points that no fit saw, each run shifted and unshifted. A later state with "
              "the first state's slew axes is fitted to the difference between its move and the first state's "
              "predicted move. An arc that misses in any state is kept out of every library."]
    for cell in cells:
        lines += ["", f"#### {cell}", ""] + fit_rows(fits[cell], unseen[cell])

    # comparison with the directly measured libraries
    compared = compared_cells(comparisons)
    absent = [cell for cell in cells if cell not in compared]
    lines += ["", "### Against the directly measured libraries", "",
              "Each surrogate library is compared with the directly measured library of the same condition at every "
              "grid point that both hold. Conditions that have no directly measured library are not compared: "
              f"{', '.join(name for name in conditions if name not in comparisons) or 'none'}."]
    if absent:
        lines[-1] += (f" No directly measured library holds {listing(absent)}, so "
                      f"{'it is' if len(absent) == 1 else 'they are'} not compared.")
    lines += [""] + direct_rows(comparisons, cells)

    # series check
    if series is not None:
        lines += ["", "### Along the reset_idle series", "",
                  f"`yagelib check sta` read the libraries of {', '.join(series['series'])} on the reset-heavy design. "
                  "Each written worst value at the design's slews is held to direct runs at every condition. A cell "
                  "whose direct recovery moves by more than 3 ps at every step of the series is held within half the "
                  "smallest step that its direct values take, and its recovery and pulse slacks must fall along the "
                  "series. Every other cell is held within the gates' bound, which is 3 ps for recovery and removal "
                  "and the larger of 5% and 2 ps for a pulse. A fit held to 3 ps cannot show a smaller step, so the "
                  "direct steps of such a cell are listed and the direction of its slacks is not required. Where the "
                  "bound varies along the series, the smallest is given.", ""]
        lines += series_rows(series)

    # cost
    direct_runs = sorted({data["run"] for data in direct_results.values()})
    if direct_runs:
        estimate = (f"A direct characterisation of all {len(conditions)} conditions is estimated from the mean of the "
                    f"directly measured conditions that hold the cell ({'run' if len(direct_runs) == 1 else 'runs'} "
                    f"{', '.join(direct_runs)}).")
    else:
        estimate = "No directly measured results were read, so no direct characterisation is estimated."
    lines += ["", "### Cost", "",
              f"The surrogate runs of a cell count its screening, fits and unseen points. {estimate}", ""]
    lines += cost_rows(cells, fits, unseen, fresh_rows, direct_results, len(conditions))
    lines.append("")
    section = "\n".join(lines)

    # replace the old section, or append the new one after a blank line
    if span:
        after = "".join(old[span[1]:])
        text = "".join(old[:span[0]]) + section + ("\n" + after if after else "")
    else:
        text = "".join(old)
        if not text.endswith("\n"):
            text += "\n"
        if not text.endswith("\n\n"):
            text += "\n"
        text += section
    Path(path).write_text(text)
    return text
