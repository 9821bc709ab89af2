# Surrogate report

from pathlib import Path

from .ageing_report import SURROGATE, TITLE, AgeingReportError, surrogate_span
from .files import read_json


class SurrogateReportError(Exception):
    pass


def _read(path):
    return read_json(path, SurrogateReportError)


def fit_rows(fits, unseen):
    """Lines of the fit table: one row per arc and state with its unseen worst."""
    worst = {}
    for comparison in unseen["comparisons"]:
        key = (comparison["arc"], comparison["state"])
        if key not in worst or comparison["error"] - comparison["bound"] > worst[key]["error"] - worst[key]["bound"]:
            worst[key] = comparison
    lines = ["| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | "
             "stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for fit in fits:
        key = (fit["arc"], fit["state"])
        if key not in worst:
            raise SurrogateReportError(f"the unseen check holds no point of {fit['arc']} {fit['state']}")
        found = worst[key]
        kept = f"{fit['cell']} {fit['arc']}" not in unseen["left_out"]
        target = "its move" if fit["base"] is None else f"its difference from {fit['base']['state']}"
        lines.append(f"| {fit['arc']} | {fit['state']} | {target} | {len(fit['kept'])} | {len(fit['samples'])} | "
                     f"{fit['edge_limited']} | {fit['runs']} | {fit['loo_worst_ps']:.2f} | {fit['bound_ps'] / 3:.2f} | "
                     f"{found['error'] * 1e3:.2f} | {found['bound'] * 1e3:.2f} | {'yes' if kept else 'no'} |")
    return lines


def direct_rows(comparisons):
    """Lines of the comparison with directly measured libraries: the largest difference of each arc
    at each condition. comparisons maps each condition to its saved comparison."""
    lines = ["| condition | arc | largest difference (ps) | at (ns) | bound there (ps) | passes |", "|---|---|---|---|---|---|"]
    for condition, saved in comparisons.items():
        largest = {}
        for difference in saved["differences"]:
            if difference["arc"] not in largest or difference["error"] > largest[difference["arc"]]["error"]:
                largest[difference["arc"]] = difference
        if not largest:
            raise SurrogateReportError(f"the comparison at {condition} holds no difference")
        for arc, difference in sorted(largest.items()):
            passes = all(other["error"] <= other["bound"] for other in saved["differences"] if other["arc"] == arc)
            lines.append(f"| {condition} | {arc} | {difference['error'] * 1e3:.2f} | "
                         f"{'/'.join(f'{slew:g}' for slew in difference['point'])} | {difference['bound'] * 1e3:.2f} | "
                         f"{'yes' if passes else 'no'} |")
    return lines


def cost(fits, unseen, fresh_rows, direct_rows_by_condition, cell, conditions):
    """Runs of the surrogate of one cell, its fresh characterisation and a direct characterisation
    of every condition, the last from the mean of the conditions measured directly."""
    surrogate = sum(fit["runs"] for fit in fits) + unseen["runs"]
    fresh = sum(row["runs"] for row in fresh_rows if row["cell"] == cell)
    if not direct_rows_by_condition:
        raise SurrogateReportError("no directly measured condition to count against")
    direct = [sum(row["runs"] for row in rows if row["cell"] == cell) for rows in direct_rows_by_condition.values()]
    return surrogate, fresh, sum(direct) / len(direct) * conditions


def write(path, run, config, cell, fits, unseen, comparisons, series, fresh_rows, direct_results, conditions):
    """The Surrogate section of the ageing report at path, from the saved fits, unseen check,
    comparisons, series check and results. direct_results maps each directly measured condition to
    its results."""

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

    surrogate, fresh, direct = cost(fits, unseen, fresh_rows, {name: data["points"] for name, data in
                                                                  direct_results.items()}, cell, len(conditions))
    runs = sorted({fit["run"] for fit in fits})
    lines = [SURROGATE, "",
             f"This section was written by `yagelib report surrogate` from run {run} with `{config}`. The fits of "
             f"{cell} come from {'run' if len(runs) == 1 else 'runs'} {', '.join(runs)} and the unseen check from run "
             f"{unseen['run']}.", "",
             "### Fits and unseen points", "",
             "Each arc and state is fitted to the move from its fresh grid value, sampled in the pin probabilities "
             "and K, and checked at 16 points that no fit saw, each run shifted and unshifted. A later state with "
             "the first state's slew axes is fitted to the difference between its move and the first state's "
             "predicted move. An arc that misses in any state is kept out of every library.", ""]
    lines += fit_rows(fits, unseen)
    lines += ["", "### Against the directly measured libraries", "",
              "Each surrogate library is compared with the directly measured library of the same condition at every "
              "grid point that both hold. Conditions that have no directly measured library are not compared: "
              f"{', '.join(name for name in conditions if name not in comparisons) or 'none'}.", ""]
    lines += direct_rows(comparisons)
    if series is not None:
        lines += ["", "### Along the reset_idle series", "",
                  f"`yagelib check sta` read the libraries of {', '.join(series['series'])} on the reset-heavy design. "
                  "Each written worst value at the design's slews is held to direct runs at every condition within "
                  "half the smallest step that the direct values take along the series.", "",
                  "| check | half the smallest step (ps) | largest difference (ps) |", "|---|---|---|"]
        lines += [f"| {entry['check']} | {entry['tolerance'] * 1e3:.2f} | {entry['largest'] * 1e3:.2f} |"
                  for entry in series["series_point"]]
        lines += [""] + [f"- {problem}" for problem in series["series_point_problems"]]
        lines += ["", "| pin | check | " + " | ".join(series["series"]) + " | direction | passes |",
                  "|---|---|" + "---|" * len(series["series"]) + "---|---|"]
        for check in series["checks"]:
            slacks = " | ".join("-" if value is None else f"{value * 1e3:.1f}" for value in check["slacks"])
            lines.append(f"| {check['instance']}/{check['pin']} | {check['kind']} | {slacks} | {check['direction']} | "
                         f"{'no' if check['problems'] else 'yes'} |")
    lines += ["", "### Cost", "",
              f"The surrogate of {cell} took {surrogate} runs (screening, fits and unseen points), against {fresh} for "
              f"its fresh characterisation, {surrogate / fresh:.2f} times as many. A direct characterisation of all "
              f"{len(conditions)} conditions would take about {direct:.0f} runs, counted from the mean of "
              f"{', '.join(direct_results)} (runs {', '.join(sorted({data['run'] for data in direct_results.values()}))}).",
              ""]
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
