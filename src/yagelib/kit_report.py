# Comparison with the kit

import csv
import math
import statistics
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .cells import CellError, load_cell
from .kit import CORNERS
from .report import (
    ReportError,
    match_signoff,
    _load_json,
    histogram,
    relative_error,
)

# Arc classes in the order of the report, with their titles
CLASSES = {
    "recovery": "recovery",
    "removal": "removal",
    "clock_pulse": "clock or enable pulse",
    "asynchronous_pulse": "asynchronous pulse",
}
TIMING_TYPES = {
    "recovery_rising": "recovery",
    "recovery_falling": "recovery",
    "removal_rising": "removal",
    "removal_falling": "removal",
}
PULSE = "min_pulse_width"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Histogram bins of the relative error (%). Every row above the last edge is counted in one more bar,
# because an entry near zero in the kit's table can give an error of thousands of percent.
ERROR_BINS = tuple(2.5 * step for step in range(1, 21))
FIGURE_INCHES = (6, 3.5)
FIGURE_DPI = 80


def arc_pins(arc):
    """Related and constrained pin of an arc that signoff names RELATED-PIN or RELATED-PIN@WHEN."""
    pins = arc.split("@", 1)[0].split("-")
    if len(pins) != 2 or not all(pins):
        raise ValueError(f"arc {arc} is not named RELATED-PIN")
    return pins[0], pins[1]


def read_comparison(path):
    """Rows of signoff's comparison with the kit, each with its pin and relative error."""
    rows = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
                raise ReportError(f"comparison {path} lacks the columns {', '.join(COLUMNS)}")
            for row in reader:
                where = f"comparison {path}, line {reader.line_num}"
                try:
                    if None in row or None in row.values():
                        raise ValueError("the row has too many or too few fields")
                    own, kit = float(row["own_ps"]), float(row["kit_ps"])
                    if not (math.isfinite(own) and math.isfinite(kit)):
                        raise ValueError("a value is not finite")
                    index = tuple(int(position) for position in row["index"].split())
                    if not index:
                        raise ValueError("the index is empty")
                    related, pin = arc_pins(row["arc"])
                    # Take the pulse's pin before the dash, and hold the other side to it, so that a pulse
                    # with a related pin of its own is never classed by the wrong pin.
                    if row["timing_type"] == PULSE and related != pin:
                        raise ValueError(f"pulse arc {row['arc']} names two pins")
                    if row["timing_type"] not in TIMING_TYPES and row["timing_type"] != PULSE:
                        raise ValueError(f"timing type {row['timing_type']} is of no arc class")
                except ValueError as problem:
                    raise ReportError(f"{where} is garbled: {problem}") from None
                try:
                    percent = relative_error(own, kit)
                except ReportError as zero:
                    raise ReportError(f"{where}: {zero}") from None
                rows.append({"cell": row["cell"], "arc": row["arc"], "timing_type": row["timing_type"],
                             "table": row["table"], "index": index, "pin": related, "own": own, "kit": kit,
                             "error": percent})
    except OSError:
        raise ReportError(f"comparison {path} is missing") from None
    if not rows:
        raise ReportError(f"comparison {path} holds no row")
    return rows


def clock_pins(names):
    """Clock or enable pin of each cell, from its description."""
    pins = {}
    for name in sorted(names):
        try:
            pins[name] = load_cell(name).clock_pin
        except CellError as error:
            raise ReportError(f"cannot class the arcs of {name}: {error}") from None
    return pins


def pulse_class(pin, clock_pin):
    return "clock_pulse" if pin == clock_pin else "asynchronous_pulse"


def row_class(row, pins):
    if row["timing_type"] == PULSE:
        return pulse_class(row["pin"], pins[row["cell"]])
    return TIMING_TYPES[row["timing_type"]]


def item_class(name, corner, pins):
    """Class of an item of signoff's arcs check, named CELL/CORNER/KIND/ARC/EDGE."""
    parts = name.split("/")
    if len(parts) != 5 or parts[2] not in ("recovery", "removal", "pulse"):
        raise ReportError(f"signoff arcs item {name} is of no arc class")
    cell, item_corner, kind, arc, _ = parts
    if cell not in pins:
        raise ReportError(f"signoff arcs item {name} is of a cell that the run does not hold")
    if item_corner != corner:
        raise ReportError(f"signoff arcs item {name} is not of the corner {corner}")
    if kind != "pulse":
        return kind
    try:
        related, pin = arc_pins(arc)
    except ValueError as error:
        raise ReportError(f"signoff arcs item {name} is of no arc class: {error}") from None
    if related != pin:
        raise ReportError(f"signoff arcs item {name} is a pulse that names two pins")
    return pulse_class(related, pins[cell])


def summarise(rows):
    """Median and worst error of one class's rows. The first of equal worst rows is taken."""
    errors = [row["error"] for row in rows]
    distances = [abs(row["own"] - row["kit"]) for row in rows]
    worst = max(range(len(rows)), key=errors.__getitem__)
    return {"rows": len(rows), "median_percent": statistics.median(errors), "worst_percent": errors[worst],
            "worst_row": rows[worst], "median_ps": statistics.median(distances), "worst_ps": max(distances),
            "counts": histogram(errors, ERROR_BINS)}


def arcs_items(signoff, signoff_report_path):
    try:
        items = signoff["checks"]["arcs"]["items"]
        return [(item["name"], item["status"]) for item in items]
    except (KeyError, TypeError):
        raise ReportError(f"signoff report {signoff_report_path} has no readable arcs check") from None


def plot_histogram(path, title, summary):
    # Attach an Agg canvas directly rather than through pyplot, so that no display backend is ever chosen.
    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    width = ERROR_BINS[1] - ERROR_BINS[0]

    # draw the bins, and the rows past the last edge apart from them
    lefts = [edge - width for edge in ERROR_BINS]
    axes.bar(lefts, summary["counts"][:-1], width=width, align="edge", color="tab:blue", edgecolor="white")
    beyond = ERROR_BINS[-1] + 2 * width
    axes.bar([beyond], summary["counts"][-1:], width=width, align="edge", color="tab:red", edgecolor="white")

    # label the axes
    ticks = [edge for edge in ERROR_BINS if edge % 10 == 0]
    axes.set_xticks([0, *ticks, beyond + width / 2], ["0", *(f"{tick:g}" for tick in ticks), f"> {ERROR_BINS[-1]:g}"])
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("relative error against the kit (%)")
    axes.set_ylabel("rows")
    axes.set_title(f"{title}: {summary['rows']} rows, median {summary['median_percent']:.2f}%", fontsize=10)
    figure.savefig(path, dpi=FIGURE_DPI)


def _cell_text(text):
    return str(text).replace("|", "\\|")


def write_kit_report(results_path, signoff_report_path, reference_path, folder=Path("reports")):
    """Write kit_CORNER.md and a histogram for each arc class into folder, and return the files written."""
    results = _load_json(results_path, "results")
    signoff = _load_json(signoff_report_path, "signoff report")
    rows = read_comparison(reference_path)

    # tie the sign-off to the run
    run, name, cells, _, _ = match_signoff(results, signoff, signoff_report_path)
    corner = CORNERS[results["corner"]].name
    items = arcs_items(signoff, signoff_report_path)
    if strangers := sorted({row["cell"] for row in rows} - cells):
        raise ReportError(f"comparison {reference_path} holds {', '.join(strangers)}, which run {run} does not hold")

    # class every row and item
    pins = clock_pins(cells)
    groups = {key: [] for key in CLASSES}
    for row in rows:
        groups[row_class(row, pins)].append(row)
    judged = {key: [0, 0] for key in CLASSES}
    for item, status in items:
        tally = judged[item_class(item, corner, pins)]
        tally[0] += 1
        tally[1] += status == "pass"
    summaries = {key: summarise(group) for key, group in groups.items() if group}

    # write the text
    folder = Path(folder)
    markdown = folder / f"kit_{corner}.md"
    images = {key: folder / f"kit_{corner}_{key}.png" for key in CLASSES}
    lines = [f"# Constraints against the kit at corner {corner}", "",
             f"This report was written by `yagelib report kit` from run {run} of `yagelib run` and from the "
             f"`signoff run` of `{name}` that judged it. The kit's timing tables are read only by signoff, and this "
             f"report reads the comparison that signoff writes from them (`{Path(reference_path).as_posix()}`).", "",
             "The relative error of a row is `|own - kit| / |kit|`, in percent of the kit's value. A minimum pulse width "
             "on the clock or enable pin of its cell is a clock or enable pulse, and one on any other pin is an "
             "asynchronous pulse. The last two columns count the items of signoff's `arcs` check in each class, "
             "which signoff simulates in ngspice.", "",
             "## Error by arc class", "",
             "| class | rows | median error (%) | worst error (%) | worst at | median error (ps) | worst error (ps) "
             "| signoff items | passed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for key, summary in summaries.items():
        worst = summary["worst_row"]
        place = f"{worst['cell']} {worst['arc']} {worst['table']} at index {' '.join(map(str, worst['index']))}"
        lines.append(f"| {CLASSES[key]} | {summary['rows']} | {summary['median_percent']:.2f} | "
                     f"{summary['worst_percent']:.2f} | {_cell_text(place)} | {summary['median_ps']:.2f} | "
                     f"{summary['worst_ps']:.2f} | {judged[key][0]} | {judged[key][1]} |")
    for key in (key for key in CLASSES if key not in summaries):
        count, passed = judged[key]
        if count:
            lines += ["", f"The comparison holds no {CLASSES[key]} arc, although signoff simulated {count} of them "
                          f"and {passed} passed."]
        else:
            lines += ["", f"The run holds no {CLASSES[key]} arc."]
    lines += ["", "## Histograms", "",
              f"Each histogram counts the rows of one class in bins of {ERROR_BINS[1] - ERROR_BINS[0]:g}% of relative "
              f"error. The red bar on the right holds every row above {ERROR_BINS[-1]:g}%.", ""]
    for key in summaries:
        lines += [f"![{CLASSES[key]}]({images[key].name})", ""]

    # write the files, and remove the histogram of a class that has lost its rows
    folder.mkdir(parents=True, exist_ok=True)
    written = [markdown]
    for key in CLASSES:
        if key in summaries:
            plot_histogram(images[key], CLASSES[key], summaries[key])
            written.append(images[key])
        else:
            images[key].unlink(missing_ok=True)
    markdown.write_text("\n".join(lines).rstrip("\n") + "\n")
    return written
