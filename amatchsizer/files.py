"""Reading the project's TOML and JSON files."""

import json
import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """The parsed file, or error (an exception class) naming the file and the fault."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read {what} ({problem.strerror})") from problem
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from problem


def read_json(path, error, what):
    """The parsed file, or error (an exception class) naming the file and the fault."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read {what} ({problem.strerror})") from problem
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not valid JSON ({problem})") from problem
