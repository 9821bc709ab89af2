# Saved JSON files

import json
from pathlib import Path


def read_json(path, error, what="file"):
    """The content of a JSON file. A missing, unreadable or garbled file raises error, an exception
    class of the caller's module."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"cannot read the {what} {path}: {failure.strerror}") from None
    except ValueError as failure:
        raise error(f"the {what} {path} is garbled: {failure}") from None
