import math
import re
from pathlib import Path

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# How printf spells a value that is not finite, which ngspice passes on
NOT_FINITE = ("nan", "inf", "infinity")


class FigureError(Exception):
    pass


def read_log(path, wanted):
    """The wanted name = value lines of a run's log, as floats by name."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise FigureError(f"cannot read the run's log {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"cannot read the run's log {path}: it is not text") from None
    return read_output(text, wanted, str(path))


def read_output(text, wanted, source):
    """The wanted name = value lines of a run's output, named in messages by source.

    Wanted is a tuple of names, each of which must be printed once, or a compiled pattern that
    whole names must match, at least one of them printed. Lines of other names are passed over,
    since ngspice prints some of its own."""
    pattern = wanted if isinstance(wanted, re.Pattern) else None
    names = () if pattern else tuple(wanted)
    if not pattern and not names:
        raise FigureError(f"{source}: no figure is wanted")

    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        if not (pattern.fullmatch(name) if pattern else name in names):
            continue
        if name in found:
            raise FigureError(f"{source}: {name} printed twice")
        found[name] = _number(source, name, match.group(2).strip(), line.strip())

    if pattern and not found:
        raise FigureError(f"{source}: no figure matches {pattern.pattern}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{source}: no figure for {', '.join(missing)}")
    return found


def _number(source, name, value, line):
    if not NUMBER.fullmatch(value) and value.lower().lstrip("+-") not in NOT_FINITE:
        raise FigureError(f"{source}: {name} is not a number: {line!r}")
    number = float(value)
    if not math.isfinite(number):
        raise FigureError(f"{source}: {name} is not finite: {line!r}")
    return number
