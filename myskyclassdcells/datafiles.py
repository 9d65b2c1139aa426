import json
import tomllib
from pathlib import Path


def read_toml(path, error, what=""):
    """The file's table, or error naming the file (what, e.g. "the limits file", before its path)."""
    return _read(path, error, what, "TOML", tomllib.loads, tomllib.TOMLDecodeError)


def read_json(path, error, what=""):
    return _read(path, error, what, "JSON", json.loads, json.JSONDecodeError)


def _read(path, error, what, kind, parse, garbled):
    label = f"{what} {path}" if what else str(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read {label}: {reason}") from reason
    try:
        return parse(text)
    except garbled as reason:
        raise error(f"{label} is not valid {kind}: {reason}") from reason
