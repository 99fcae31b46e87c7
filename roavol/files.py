"""JSON files read with clear errors."""

import json
from pathlib import Path


def read_object(path, error, missing=None):
    """The top-level object of a JSON file, or error raised with the file's name.

    missing, when given, is the message for a file that does not exist.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: {missing or 'cannot be read (No such file or directory)'}") from None
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not valid JSON ({failure.msg} at line {failure.lineno})") from None
    if not isinstance(raw, dict):
        raise error(f"{path}: the top level is not an object")
    return raw
