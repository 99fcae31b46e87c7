"""JSON files and printed values read with clear errors."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy


def read_text(path, error, missing=None):
    """The text of a file, or error raised with the file's name.

    missing, when given, is the message for a file that does not exist.
    """
    try:
        return Path(path).read_text()
    except OSError as failure:
        if missing and isinstance(failure, FileNotFoundError):
            raise error(f"{path}: {missing}") from None
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def read_object(path, error, missing=None):
    """The top-level object of a JSON file, or error raised with the file's name.

    missing, when given, is the message for a file that does not exist.
    """
    text = read_text(path, error, missing)
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not valid JSON ({failure.msg} at line {failure.lineno})") from None
    if not isinstance(raw, dict):
        raise error(f"{path}: the top level is not an object")
    return raw


def read_toml(path, error) -> dict:
    """The table of a TOML file, or error raised with the file's name."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from None


def stated(text, names, error) -> dict:
    """The finite value of each name that a log prints as "name = number", once each."""
    found = {}
    pattern = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\s*=\s*(\S+)\s*$", re.MULTILINE)
    for name, word in pattern.findall(text):
        if name in found:
            raise error(f"the log states {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise error(f"the log states {name} = {word!r}, not a number") from None
        if not math.isfinite(value):
            raise error(f"the log states {name} = {word}, not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the log does not state {', '.join(missing)}")
    return found


def columns(path, names, error) -> numpy.ndarray:
    """The rows of a table that ngspice's wrdata wrote, each a finite number for every name."""
    text = read_text(path, error)
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}, line {number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise error(f"{path}, line {number}: not {len(names)} finite numbers ({', '.join(names)})")
        rows.append(values)
    if not rows:
        raise error(f"{path} holds no rows")
    return numpy.array(rows)


def log_script(name, description, reading, error, argv=None) -> int:
    """Main of a post script that reads its run's run.log and prints the figures that reading gives.

    reading returns each figure's name and its printed value. A missing
    folder or log, or an error from reading, ends with status 2.
    """
    parser = argparse.ArgumentParser(prog=f"python -m roavol.{name}", description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder, holding run.log (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print(f"{name} error: the run's folder is needed (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = reading(read_text(Path(args.folder) / "run.log", error))
    except error as failure:
        print(f"{name} error: {failure}", file=sys.stderr)
        return 2
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0
