# Ageing report

from pathlib import Path

# The bound that each step of the reset_idle series must pass in recovery
STEP_BOUND = 0.003


class AgeingReportError(Exception):
    pass


def series_steps(values, series):
    """Recovery move (ns) from each condition of the series to the next, fresh first."""
    names = ["fresh"] + list(series)
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise AgeingReportError(f"no recovery at {', '.join(missing)}")
    return [(before, after, values[after] - values[before]) for before, after in zip(names, names[1:])]


def write(path, run, config, point, cells, conditions, stress_data, measured, series, reason=""):
    """reports/ageing_tt.md. stress_data maps cell to the saved stress file's content, measured maps
    (cell, arc, state, condition) to a value in ns or None."""
    lines = ["# NBTI ageing at the typical corner", "",
             f"This report was written by `yagelib age` from run {run} with the configuration `{config}` and the "
             "conditions of `config/ageing.toml`. Each condition's A, the shift of a device under continuous stress "
             "for 10 years, stands in for foundry reliability data. It is an assumption, not a measurement, and every "
             "shift below scales with it.", "",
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
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
