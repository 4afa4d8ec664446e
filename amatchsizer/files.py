"""Reading the project's TOML and JSON files."""

import json
import tomllib
from pathlib import Path


def _read(path, error, what, loads, fault, kind):
    path = Path(path)
    try:
        return loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read {what} ({problem.strerror})") from problem
    except fault as problem:
        raise error(f"{path}: not valid {kind} ({problem})") from problem


def read_toml(path, error, what):
    """The parsed file, or error (an exception class) naming the file and the fault."""
    return _read(path, error, what, tomllib.loads, tomllib.TOMLDecodeError, "TOML")


def read_json(path, error, what):
    """The parsed file, or error (an exception class) naming the file and the fault."""
    return _read(path, error, what, json.loads, json.JSONDecodeError, "JSON")
