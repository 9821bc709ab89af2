# Liberty writer

from pathlib import Path

from .arcs import HISTORY

CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4"


class LibertyError(Exception):
    pass


class ConditionError(LibertyError):
    """A description whose conditions cannot tell its states apart, which no run can mend."""


def _format(value):
    return f"{value:.6f}".rstrip("0").rstrip(".") if value != 0 else "0"


def _row(values):
    return ", ".join(_format(value) for value in values)


def worst_over_states(tables):
    """Largest value at each point over the states' tables, because each is a least time that must pass."""
    if not tables:
        raise LibertyError("no state to take the worst of")
    points = set(tables[0])
    for table in tables[1:]:
        if set(table) != points:
            raise LibertyError("states cover different points")
    return {point: max(table[point] for table in tables) for point in points}


def _tables(rows, cell, arc):
    """Per state, point to value; an arc with any failed point raises."""
    tables = {}
    for row in rows:
        if row["cell"] != cell or row["arc"] != arc:
            continue
        if row["value"] is None:
            raise LibertyError(f"{cell} {arc} {row['state']} at {row['point']} has no value: {row['error']}")
        tables.setdefault(row["state"], {})[tuple(row["point"])] = row["value"]
    return tables


def table_axes(table):
    """Index values of each axis of a table, which must hold every point of their grid."""
    if not table:
        raise LibertyError("empty table")
    dimensions = {len(point) for point in table}
    if len(dimensions) != 1:
        raise LibertyError("table mixes points of different dimensions")
    axes = [sorted({point[axis] for point in table}) for axis in range(dimensions.pop())]
    expected = len(axes[0]) * (len(axes[1]) if len(axes) == 2 else 1)
    if len(table) != expected:
        raise LibertyError(f"table holds {len(table)} points of a grid of {expected}")
    return axes


def _interval(axis, value):
    """Position of the interval that holds value, the first or last one beyond the index."""
    if len(axis) < 2:
        raise LibertyError("an axis needs two index values to interpolate")
    for position in range(len(axis) - 2):
        if value < axis[position + 1]:
            return position
    return len(axis) - 2


def interpolate(table, point):
    """Value of a table at point as STA reads it: linear in each slew between the index values
    around it, and along the first or last interval beyond the index."""
    axes = table_axes(table)
    if len(point) != len(axes):
        raise LibertyError(f"point {point} does not fit a table of {len(axes)} axes")
    positions = [_interval(axis, value) for axis, value in zip(axes, point)]
    shares = [(value - axis[position]) / (axis[position + 1] - axis[position])
              for axis, value, position in zip(axes, point, positions)]
    if len(axes) == 1:
        low, high = table[(axes[0][positions[0]],)], table[(axes[0][positions[0] + 1],)]
        return low + shares[0] * (high - low)
    (first, second), (row, column) = shares, positions
    corner = {(i, j): table[(axes[0][row + i], axes[1][column + j])] for i in (0, 1) for j in (0, 1)}
    return ((1 - first) * (1 - second) * corner[(0, 0)] + (1 - first) * second * corner[(0, 1)]
            + first * (1 - second) * corner[(1, 0)] + first * second * corner[(1, 1)])


def _table_2d(name, table):
    constrained, related = table_axes(table)
    lines = [f"        {name} ({CONSTRAINT_TEMPLATE}) {{",
             f"          index_1 (\"{_row(constrained)}\");",
             f"          index_2 (\"{_row(related)}\");",
             "          values ( \\"]
    for position, row in enumerate(constrained):
        ending = ", \\" if position < len(constrained) - 1 else " \\"
        lines.append(f"            \"{_row(table[(row, column)] for column in related)}\"{ending}")
    lines += ["          );", "        }"]
    return lines


def _table_1d(name, table):
    slews, = table_axes(table)
    return [f"        {name} ({PULSE_TEMPLATE}) {{",
            f"          index_1 (\"{_row(slews)}\");",
            f"          values (\"{_row(table[(slew,)] for slew in slews)}\");",
            "        }"]


def header_text(name, header, run, condition):
    index = _row(header.constraint_index)
    load_value, load_unit = header.capacitive_load_unit
    return f"""library ({name}) {{
  comment : "Written by yagelib from its own ngspice runs, run {run}, ageing condition {condition}";
  delay_model : table_lookup;
  time_unit : "{header.time_unit}";
  voltage_unit : "{header.voltage_unit}";
  current_unit : "{header.current_unit}";
  leakage_power_unit : "{header.leakage_power_unit}";
  pulling_resistance_unit : "{header.pulling_resistance_unit}";
  capacitive_load_unit ({_format(load_value)}, {load_unit});
  input_threshold_pct_rise : {_format(header.input_threshold_rise)};
  input_threshold_pct_fall : {_format(header.input_threshold_fall)};
  output_threshold_pct_rise : {_format(header.output_threshold_rise)};
  output_threshold_pct_fall : {_format(header.output_threshold_fall)};
  slew_lower_threshold_pct_rise : {_format(header.slew_lower_rise)};
  slew_lower_threshold_pct_fall : {_format(header.slew_lower_fall)};
  slew_upper_threshold_pct_rise : {_format(header.slew_upper_rise)};
  slew_upper_threshold_pct_fall : {_format(header.slew_upper_fall)};
  slew_derate_from_library : 1;
  nom_process : {_format(header.nom_process)};
  nom_voltage : {_format(header.nom_voltage)};
  nom_temperature : {_format(header.nom_temperature)};
  operating_conditions ({header.operating_conditions}) {{
    process : {_format(header.process)};
    voltage : {_format(header.voltage)};
    temperature : {_format(header.temperature)};
  }}
  default_operating_conditions : {header.operating_conditions};
  lu_table_template ({CONSTRAINT_TEMPLATE}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{index}");
    index_2 ("{index}");
  }}
  lu_table_template ({PULSE_TEMPLATE}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{index}");
  }}
"""


def _pins(state):
    return {pin: level for pin, level in state.values.items() if pin != HISTORY}


def arc_groups(cell, arc, rows):
    """The unconditional group with the worst state at every point, then one group for each
    condition. States that share a condition differ only in history, and take their worst too.
    Raises LibertyError when a state lacks a value."""
    tables = _tables(rows, cell.name, arc.name)
    if set(tables) != {state.name for state in arc.states}:
        missing = sorted({state.name for state in arc.states} - set(tables))
        raise LibertyError(f"{cell.name} {arc.name} has no values for {', '.join(missing)}")
    groups = [("", worst_over_states([tables[state.name] for state in arc.states]))]
    if len(arc.states) == 1:
        return groups
    by_when = {}
    for state in arc.states:
        if state.when:
            by_when.setdefault(state.when, []).append(state)
    for when, states in by_when.items():
        if any(_pins(state) != _pins(states[0]) for state in states):
            raise ConditionError(f"{cell.name} {arc.name} has two groups with the same when: {when}")
        groups.append((when, worst_over_states([tables[state.name] for state in states])))
    return groups


def _storage(cell):
    """The ff or latch group of a cell."""
    if cell.is_latch:
        group = cell.latch
        lines = [f"    latch ({', '.join(group['state'])}) {{",
                 f"      enable : \"{group['enable']}\";",
                 f"      data_in : \"{group['data_in']}\";"]
    else:
        group = cell.ff
        lines = [f"    ff ({', '.join(group['state'])}) {{",
                 f"      clocked_on : \"{group['clocked_on']}\";",
                 f"      next_state : \"{group['next_state']}\";"]
    for attribute in ("clear", "preset"):
        if attribute in group:
            lines.append(f"      {attribute} : \"{group[attribute]}\";")
    for attribute in ("clear_preset_var1", "clear_preset_var2"):
        if attribute in group:
            lines.append(f"      {attribute} : {group[attribute]};")
    return lines + ["    }"]


def cell_text(cell, arcs, rows, area):
    """One cell group, each table on its own index, and the arcs left out with their reason. An
    arc that lacks a value in any state is left out with all its states. Raises LibertyError when
    no arc is left."""
    by_pin = {pin: [] for pin in cell.inputs}
    left_out = {}
    for arc in arcs:
        try:
            by_pin[arc.pin].append((arc, arc_groups(cell, arc, rows)))
        except ConditionError:
            raise
        except LibertyError as error:
            left_out[arc.name] = str(error)
    if not any(by_pin.values()):
        raise LibertyError(f"{cell.name} has no arc with a value in every state: {'; '.join(left_out.values())}")

    lines = [f"  cell ({cell.name}) {{", f"    area : {_format(area)};"]
    lines += _storage(cell)

    for pin, function in cell.functions.items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f"      function : \"{function}\";", "    }"]

    scan = cell.scan or {}
    kinds = {cell.data: "data", scan.get("data"): "scan_in", scan.get("enable"): "scan_enable"}
    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == cell.clock_pin:
            lines.append("      clock : true;")
        if pin in kinds and not cell.is_latch:
            lines.append(f"      nextstate_type : {kinds[pin]};")
        lines += _timing(by_pin[pin])
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n", left_out


def _timing(arcs_groups):
    """Timing groups of one pin. Pulse arcs that share a pin and a when go into one group, and the
    unconditional pulse group comes last."""
    lines = []
    pulses = {}
    for arc, groups in arcs_groups:
        for when, table in groups:
            if arc.kind in ("recovery", "removal"):
                lines += _open(arc.related, when) + [f"        timing_type : {arc.kind}_{arc.edge};"]
                lines += _table_2d(f"{arc.release}_constraint", table)
                lines.append("      }")
            else:
                pulses.setdefault((arc.related, when), []).append((arc, table))
    # OpenSTA 3.1.0 keeps only the last min_pulse_width group of a pin, whatever its when, so the
    # unconditional group with the worst state comes after the conditional ones
    for (related, when), entries in sorted(pulses.items(), key=lambda item: item[0][1] == ""):
        lines += _open(related, when) + ["        timing_type : min_pulse_width;"]
        for arc, table in sorted(entries, key=lambda entry: entry[0].edge != "rise"):
            lines += _table_1d(f"{arc.edge}_constraint", table)
        lines.append("      }")
    return lines


def _open(related, when):
    lines = ["      timing () {", f"        related_pin : \"{related}\";"]
    if when:
        lines += [f"        when : \"{when}\";", f"        sdf_cond : \"{_sdf(when)}\";"]
    return lines


def _sdf(when):
    return when.replace("!", "~").replace("&", "&&")


def write(path, name, header, run, condition, cells, rows, areas):
    """Write every arc that has values in all its states. Returns what was left out with the
    reason, keyed by cell or by cell and arc."""
    left_out = {}
    body = []
    for cell, arcs in cells:
        try:
            text, arcs_left_out = cell_text(cell, arcs, rows, areas[cell.name])
        except LibertyError as error:
            left_out[cell.name] = str(error)
            continue
        body.append(text)
        left_out.update({f"{cell.name} {arc}": reason for arc, reason in arcs_left_out.items()})
    if not body:
        raise LibertyError("no cell has an arc with values")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header_text(name, header, run, condition) + "".join(body) + "}\n")
    return left_out
