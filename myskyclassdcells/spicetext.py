import re
from collections import namedtuple
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s{'\"=]+)")

Line = namedtuple("Line", "number text")


class SpiceTextError(ValueError):
    pass


def read_text(path, what="SPICE file"):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceTextError(f"cannot read the {what} {path}: {error}") from error


def numbered_lines(text, where="the SPICE text"):
    """Lines with their '+' continuations joined, comment lines, blank lines and ';' comments dropped, each with
    the number of its first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceTextError(f"{where}:{number}: a continuation line with nothing to continue: {raw!r}")
            lines[-1] = Line(lines[-1].number, f"{lines[-1].text} {line[1:].strip()}")
        else:
            lines.append(Line(number, line))
    return lines


def logical_lines(text, where="the SPICE text"):
    return [line.text for line in numbered_lines(text, where)]


def cards(path, what="SPICE file"):
    """The logical lines of a SPICE file."""
    return logical_lines(read_text(path, what), str(path))


def assignments(text):
    """The name=value pairs of a card, names in lower case, values as written."""
    return {name.lower(): value for name, value in ASSIGNMENT.findall(text)}


def spice_number(text, where, trailing_letters=False):
    """A number with an optional unit suffix, case ignored. With trailing_letters, letters after it are ignored
    as ngspice ignores them (10fF reads as 10f); without, they make the number garbled."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match or (match[3] and not trailing_letters):
        raise SpiceTextError(f"{where}: {text!r} is not a number")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)
