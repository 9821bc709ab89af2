# Pending list rules

import re

# Accuracy gates fail CI when missed and may never be parked on the pending list
ACCURACY = re.compile(r"kit_median|median_error|unseen|timed_path|paths|reference|accuracy", re.I)
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read_pending(text):
    """Rows of the pending list as (key, reason). A row without a reason is garbled."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.match(stripped)
        if not match:
            raise PendingError(f"line {number} has no reason: {stripped!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows):
    """Rows whose key names an accuracy gate."""
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]
