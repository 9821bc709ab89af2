# Peer report

from pathlib import Path

from .cells import CellError, load_cell
from .files import read_json
from .peer import PeerError, arc_kinds, compare, median_and_worst, read_tables, value_count, yagelib_costs


def _load_json(path, what):
    return read_json(path, PeerError, what)


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PeerError(f"cannot read the {what} {path}: {error.strerror}") from None


def kind_of_arc(cell):
    """The kind of arc of each of yagelib's arc names."""
    reset = cell.asynchronous[0].pin
    names = {"recovery": "recovery", "removal": "removal", "clock_high": "clock pulse width",
             "clock_low": "clock pulse width", f"{reset.lower()}_pulse": f"{reset} pulse width"}

    def kind(arc):
        if arc not in names:
            raise PeerError(f"{cell.name}: yagelib's arc {arc} is of no kind that the report counts")
        return names[arc]

    return kind


def _ps(value):
    return f"{value * 1000:.1f}"


def _errors(own, kit, kind, clock_slew=None):
    if kind.name not in own:
        return None
    if kind.name not in kit:
        return "the kit has none"
    median, worst = median_and_worst(compare(own[kind.name], kit[kind.name], kind.name, clock_slew))
    return f"{_ps(median)} / {_ps(worst)}"


def cell_rows(cell, kit_tables, yagelib_tables, charlib_tables, clock_slew):
    """One row a kind: whether each characteriser produced it and its errors against the kit."""
    rows = []
    constraints = ("setup", "hold")
    for kind in arc_kinds(cell):
        charlib = _errors(charlib_tables, kit_tables, kind, clock_slew if kind.name in constraints else None)
        yagelib = _errors(yagelib_tables, kit_tables, kind)
        rows.append((cell.name, kind.name,
                     f"yes, {value_count(charlib_tables[kind.name])} values" if charlib else "no",
                     f"yes, {value_count(yagelib_tables[kind.name])} values" if yagelib else "no",
                     charlib or "", yagelib or ""))
    return rows


def _last(attempts):
    if not attempts:
        raise PeerError("the record holds no CharLib run of a cell")
    return attempts[-1]


def gather(record):
    """Every table of the record's cells from CharLib, yagelib and the kit, and yagelib's runs."""
    results = _load_json(record["yagelib_results"], "yagelib results")
    yagelib_text = _read(record["yagelib_library"], "yagelib library")
    if f"run {results.get('run')}," not in yagelib_text:
        raise PeerError(f"the yagelib library {record['yagelib_library']} was not written by run {results.get('run')} "
                        f"of {record['yagelib_results']}")
    kit_text = _read(record["kit_liberty"], "kit Liberty")
    cells = {}
    for name, entry in record["cells"].items():
        try:
            cell = load_cell(name)
        except CellError as error:
            raise PeerError(str(error)) from None
        kinds = arc_kinds(cell)
        library = _last(entry["attempts"]).get("library")
        charlib = read_tables(_read(library, "CharLib Liberty"), name, kinds, library) if library else {}
        cells[name] = {
            "cell": cell,
            "kit": read_tables(kit_text, name, kinds, record["kit_liberty"]),
            "yagelib": read_tables(yagelib_text, name, kinds, record["yagelib_library"]),
            "charlib": charlib,
            "costs": yagelib_costs(results, name, kind_of_arc(cell)),
        }
    return results, cells


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]
    return lines


def write_report(record_path, output):
    record = _load_json(record_path, "peer record")
    try:
        run = record["run"]
        versions = record["versions"]
        clock_slew = float(record["clock_slew"])
        grids = {name: (entry["slews"], entry["loads"]) for name, entry in record["cells"].items()}
        results, cells = gather(record)
        seconds_per_run = float(results["run_seconds"]) / int(results["runs"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise PeerError(f"the peer record {record_path} or the yagelib results lack a field: {error}") from None

    lines = [
        "# CharLib as a peer characteriser",
        "",
        f"This report comes from run {run} of `yagelib peer charlib`. It writes CharLib's configuration for each cell "
        "from the kit's netlist, models and Liberty header, runs CharLib in its own environment with one ngspice "
        "thread, and reads the Liberty file that CharLib writes. Each kind of arc of CharLib and of yagelib is "
        "held to the kit's own table at every point of that table.",
        "",
        f"CharLib {versions.get('charlib', '?')} ran with PySpice {versions.get('PySpice', '?')} from the package "
        f"registry and numpy {versions.get('numpy', '?')}, on the machine's ngspice shared library "
        f"`{record.get('shared_library', '?')}` ({record.get('ngspice', '?')}). The patched PySpice that CharLib's "
        "README asks for is not a registry package and was not used. yagelib's values and runs are those of its run "
        f"{results['run']}.",
        "",
        "## Configuration",
        "",
        f"Both characterisers run at the corner `tt` ({record.get('corner', '?')}). CharLib takes the kit's "
        "thresholds, its supply and temperature, and a clock slew of "
        f"{clock_slew:g} ns. Its slews are the kit's delay index with its constraint index, and its loads those of "
        "the kit's delay tables of the cell, as below. CharLib has one slew "
        "axis, so its setup and hold tables are indexed by the data slew and the load, at that one clock slew. Each "
        "of their values at a data slew is held to the kit's value at that data slew and the clock slew. Its delay "
        "and transition tables are indexed by the slew of its input and the load, and are held to the kit's "
        "clock-to-Q tables at the same slew and load. Setup and hold search ranges are CharLib's own defaults.",
        "",
    ]
    lines += _table(("cell", "slews (ns)", "loads (pF)"),
                    [(name, ", ".join(f"{slew:g}" for slew in slews), ", ".join(f"{load:g}" for load in loads))
                     for name, (slews, loads) in grids.items()])
    lines += [
        "",
        "## Arcs",
        "",
        "Errors are CharLib's or yagelib's value less the kit's, over every point of the kit's unconditional tables "
        "of the kind, given as the median of their sizes and the error of largest size with its sign, in ps.",
        "",
    ]
    rows = []
    for name, data in cells.items():
        rows += cell_rows(data["cell"], data["kit"], data["yagelib"], data["charlib"], clock_slew)
    lines += _table(("cell", "kind of arc", "CharLib", "yagelib", "CharLib median / worst (ps)",
                     "yagelib median / worst (ps)"), rows)

    lines += [
        "",
        "## Cost",
        "",
        "CharLib's runs are the ngspice analyses that its launcher counted, and its CPU time is that of its process, "
        "which holds ngspice as a shared library. CharLib measures every table of a cell in the same runs, so its "
        "cost is given for the cell. yagelib's runs of a value are those of every state at that point of the "
        f"unconditional table, and its time is {seconds_per_run:.2f} s of batch time a run, the run's "
        f"{float(results['run_seconds']):.0f} s over its {int(results['runs'])} runs.",
        "",
    ]
    cost_rows = []
    for name, data in cells.items():
        values = sum(value_count(tables) for tables in data["charlib"].values())
        for attempt in record["cells"][name]["attempts"]:
            label = "CharLib as installed" if attempt["mode"] == "plain" else "CharLib, ngspice notes passed"
            produced = values if attempt is record["cells"][name]["attempts"][-1] else 0

            # a launcher that wrote no summary counted nothing, which is not a count of zero
            if "runs" not in attempt or "cpu_seconds" not in attempt:
                cost_rows.append((name, label, "not counted", "not counted", produced, "not counted", "not counted"))
                continue
            runs = sum(attempt["runs"].values())
            cpu = float(attempt["cpu_seconds"])
            per_value = (f"{runs / produced:.2f}", f"{cpu / produced:.2f}") if produced else ("none produced",) * 2
            cost_rows.append((name, label, runs, f"{cpu:.1f}", produced, *per_value))
        for kind, (runs, count) in sorted(data["costs"].items()):
            cost_rows.append((name, f"yagelib, {kind}", runs, f"{runs * seconds_per_run:.0f}", count,
                              f"{runs / count:.2f}", f"{runs * seconds_per_run / count:.2f}"))
    lines += _table(("cell", "characteriser", "runs", "CPU or batch time (s)", "values", "runs per value",
                     "s per value"), cost_rows)

    lines += ["", "## What CharLib printed", ""]
    for name, entry in record["cells"].items():
        for attempt in entry["attempts"]:
            how = ("as installed" if attempt["mode"] == "plain" else
                   "with ngspice's notes on stderr no longer failing a command")
            outcome = attempt.get("failure")
            verdict = "stopped" if outcome else "finished"
            runs = attempt.get("runs", {})
            counted = ", ".join(f"{count} from {step}" for step, count in sorted(runs.items())) or "none"
            lines += [f"On {name}, CharLib {how} {verdict} after these ngspice analyses: {counted}. It printed:", "",
                      "```", *attempt.get("printed", ["(nothing)"]), "```", ""]
    if versions.get("charlib") == "1.0.0":
        lines += [
            "## What CharLib 1.0.0 writes",
            "",
            "These facts were read in CharLib 1.0.0's source (`charlib/characterizer/TestManager.py` and "
            "`charlib/liberty/cell.py`) and not run. Its flop step writes clock-to-Q delay and transition tables on "
            "the output and setup and hold tables on the data pin, all from the same runs. Its writer has only fixed "
            "`min_pulse_width_high` and `min_pulse_width_low` attributes, which its flop step never sets, and no "
            "recovery or removal group, so those kinds stay without a CharLib value even where CharLib runs.",
            "",
            "Two hazards would remain behind the stops above. The probe that its setup and hold search calls reads "
            "a name `t` that it never defines, and the search takes the NameError for a failing probe, so its setup "
            "and hold would come out at the top of their search ranges without a run. Its delay is timed from the "
            "data edge (`trig v(vin)`), which lies the setup time ahead of the clock edge, and it names the output "
            "itself as the related pin.",
            "",
        ]
    if versions.get("PySpice") == "1.5":
        lines += [
            "PySpice 1.5, read in its source (`PySpice/Probe/WaveForm.py`), gives an analysis its node voltages, "
            "branch currents and device parameters, but not the results of the `.meas` lines that ngspice prints, "
            "and CharLib reads its settling time, delays, transitions and setup and hold from such results. That is "
            "where the `IndexError` above comes from.",
            "",
        ]
    lines += ["## What was not run", ""]
    for sentence in record.get("not_run", []):
        lines += [sentence, ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines).rstrip() + "\n")
    return output
