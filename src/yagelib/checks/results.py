# Capture window of measured results

KEYS = ("cell", "arc", "kind", "state", "point", "value", "edge_limited", "nominal", "delay_at_value", "runs", "error")
PULSES = ("clock_high", "clock_low", "async_pulse")
PARTNER = {"recovery": "removal", "removal": "recovery"}
KINDS = tuple(PARTNER) + PULSES


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _name(row):
    point = "/".join(f"{slew:g}" for slew in row["point"])
    return f"{row['cell']} {row['arc']} {row['state']} {point}"


def _garbled(row):
    """Why a row cannot be checked, or None when it can."""
    if not isinstance(row, dict):
        return f"not a mapping: {row!r}"
    missing = [key for key in KEYS if key not in row]
    if missing:
        return f"missing {', '.join(missing)}"
    if row["kind"] not in KINDS:
        return f"unknown kind {row['kind']!r}"
    point = row["point"]
    if not isinstance(point, (list, tuple)) or not point or not all(_number(slew) for slew in point):
        return f"point {point!r} is not a list of slews"
    if row["value"] is not None and not _number(row["value"]):
        return f"value {row['value']!r} is not a number"
    if not isinstance(row["edge_limited"], bool):
        return f"edge_limited {row['edge_limited']!r} is not true or false"
    return None


def check_capture_window(rows):
    """Errors in measured rows: a missing value or partner, or a closed capture window."""
    errors = []
    windows = {}

    # check each row on its own
    for index, row in enumerate(rows):
        reason = _garbled(row)
        if reason:
            errors.append(f"row {index} is garbled: {reason}")
            continue
        kind = row["kind"]
        if kind in PARTNER:
            pair = windows.setdefault((row["cell"], row["state"], tuple(row["point"])), {})
            if kind in pair:
                errors.append(f"{_name(row)}: more than one {kind} row")
            pair[kind] = row
        if row["value"] is None:
            errors.append(f"{_name(row)}: no value ({row['error'] or 'no error given'})")

    # pair recovery with removal
    for pair in windows.values():
        if len(pair) == 1:
            (kind, row), = pair.items()
            errors.append(f"{_name(row)}: no {PARTNER[kind]} at the same point")
            continue
        recovery, removal = pair["recovery"]["value"], pair["removal"]["value"]
        if recovery is None or removal is None:
            continue
        if recovery + removal <= 0:
            errors.append(f"{_name(pair['recovery'])}: recovery + removal is {recovery + removal:.6f} ns, "
                          "which leaves no capture window")
    return errors
