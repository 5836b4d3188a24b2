import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LOG = "run.log"
WAVE = "logic_case{}"

BITS = 10
BINARY_BITS = 7
THERMOMETER_ELEMENTS = 2 ** (BITS - BINARY_BITS) - 1
MID_CODE = 2 ** (BITS - 1)

# Stuck values of the deck for no stuck bit and for every bit stuck
NO_STUCK = -1
EVERY_BIT = BITS

ELEMENTS = tuple(
    name for side in ("p", "n")
    for name in [f"t{index}_{side}" for index in range(1, THERMOMETER_ELEMENTS + 1)]
    + [f"b{bit}_{side}" for bit in reversed(range(BINARY_BITS))])
DATA = tuple(f"d{bit}" for bit in reversed(range(BITS)))
OUTPUTS = ("done", "hold", "clk") + DATA + ELEMENTS

# A record may follow ngspice's progress text on the same line, so we search the whole log
RECORD = re.compile(r"logic_(supply|count|stop|case|end|reset|leakage)[ \t]+([^\r\n]*)")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIELDS = {"supply": 1, "count": 1, "stop": 1, "case": 7, "end": 3, "reset": 3, "leakage": 2}

# Conversion figures by the cases they take: no stuck bit, one, or every bit timed out
CONVERSIONS = {"conversion_ns": "none", "conversion_timeout_ns": "one", "conversion_every_timeout_ns": "every"}
NOTES = {"none": "every case has a stuck bit", "one": "no case has one stuck bit",
         "every": "no case has every bit stuck"}

# Columns of a wave file, each signal after its own copy of the time
SIGNALS = ("clkadc", "clk", "hold", "done")
COLUMNS = 2 * len(SIGNALS)


class LogicError(Exception):
    pass


@dataclass
class Case:
    number: int
    code: int
    stuck: int
    sag: int
    ends: dict = field(default_factory=dict)
    resets: dict = field(default_factory=dict)
    leakage: float = None


@dataclass(frozen=True)
class Wave:
    time: tuple
    clkadc: tuple
    clk: tuple
    hold: tuple
    done: tuple


@dataclass(frozen=True)
class Result:
    case: Case
    read: int
    expected: int
    drives_wrong: int
    reset_wrong: int
    clocks: int
    done_high: bool
    overlap: float
    conversion: float


# CODES AND ELEMENT STATES

def expected_code(code, stuck=NO_STUCK):
    """The code a SAR search finds when each trial at most the code asked for is kept.

    A stuck bit times out and is cleared, and the search goes on below it."""
    result = 0
    for bit in reversed(range(BITS)):
        if stuck == EVERY_BIT or bit == stuck:
            continue
        trial = result | 1 << bit
        if trial <= code:
            result = trial
    return result


def element_states(code):
    """Whether each element input is high for a code.

    The N side spells the code, an element up with its input low. The P side spells its
    complement with inputs high."""
    units = code >> BINARY_BITS
    states = {}
    for index in range(1, THERMOMETER_ELEMENTS + 1):
        states[f"t{index}_p"] = units >= THERMOMETER_ELEMENTS + 1 - index
        states[f"t{index}_n"] = units < index
    for bit in range(BINARY_BITS):
        states[f"b{bit}_p"] = bool(code >> bit & 1)
        states[f"b{bit}_n"] = not code >> bit & 1
    return states


def code_read(levels, half):
    return sum(1 << bit for bit in range(BITS) if levels[f"d{bit}"] > half)


def wrong_elements(levels, code, half):
    states = element_states(code)
    return sum((levels[name] > half) != states[name] for name in ELEMENTS)


# RUN LOG

def _text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise LogicError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LogicError(f"cannot read {what} {path}: it is not text") from None


def read_log(path):
    return parse_log(_text(path, "the run's log"), path)


def parse_log(text, source):
    """The supply and the cases of a run's log, every case complete, and all that were due unless
    the deck stopped early on a wrong code."""
    supply = None
    singles = {}
    cases = []
    for match in RECORD.finditer(text):
        kind, fields = match.group(1), match.group(2).split()
        record = match.group(0).strip()
        if len(fields) != FIELDS[kind] or (kind == "case" and fields[1::2] != ["code", "stuck", "sag"]):
            raise LogicError(f"{source}: garbled record {record!r}")

        if kind == "supply":
            if supply is not None:
                raise LogicError(f"{source}: logic_supply printed twice")
            supply = _number(source, fields[0], record)
            if supply <= 0:
                raise LogicError(f"{source}: the supply must be positive: {record!r}")
            continue
        if kind in ("count", "stop"):
            if kind in singles:
                raise LogicError(f"{source}: logic_{kind} printed twice")
            singles[kind] = _integer(source, fields[0], record)
            continue

        number = _integer(source, fields[0], record)
        if kind == "case":
            if number != len(cases):
                raise LogicError(f"{source}: logic_case {number} where case {len(cases)} was due; cases must run "
                                 f"from 0 in order, each once")
            cases.append(_case(source, number, fields, record))
            continue

        if not cases or number != cases[-1].number:
            raise LogicError(f"{source}: {record!r} is not within the lines of case {number}")
        case = cases[-1]
        if kind == "leakage":
            if case.leakage is not None:
                raise LogicError(f"{source}: logic_leakage printed twice for case {number}")
            case.leakage = _number(source, fields[1], record)
            continue

        levels, names = (case.ends, OUTPUTS) if kind == "end" else (case.resets, ELEMENTS)
        net = fields[1]
        if net not in names:
            raise LogicError(f"{source}: logic_{kind} of an unknown net: {record!r}")
        if net in levels:
            raise LogicError(f"{source}: logic_{kind} {net} printed twice for case {number}")
        levels[net] = _number(source, fields[2], record)

    if supply is None:
        raise LogicError(f"{source}: no logic_supply line")
    if "count" not in singles:
        raise LogicError(f"{source}: no logic_count line")
    if not cases:
        raise LogicError(f"{source}: no logic_case line")
    due, stop = singles["count"], singles.get("stop")
    if stop is None and len(cases) != due:
        raise LogicError(f"{source}: {len(cases)} of the {due} cases ran and the deck did not stop on a wrong code")
    if stop is not None and stop != len(cases):
        raise LogicError(f"{source}: the deck stopped after case {stop - 1} but printed {len(cases)} cases")
    for case in cases:
        for kind, levels, names in (("end", case.ends, OUTPUTS), ("reset", case.resets, ELEMENTS)):
            missing = [name for name in names if name not in levels]
            if missing:
                raise LogicError(f"{source}: case {case.number} has no logic_{kind} for {', '.join(missing)}")
        if case.leakage is None:
            raise LogicError(f"{source}: case {case.number} has no logic_leakage")
    return supply, cases


def _case(source, number, fields, record):
    code, stuck, sag = (_integer(source, value, record) for value in fields[2::2])
    if not 0 <= code < 2 ** BITS:
        raise LogicError(f"{source}: code {code} is outside 0 to {2 ** BITS - 1}: {record!r}")
    if not NO_STUCK <= stuck <= EVERY_BIT:
        raise LogicError(f"{source}: stuck {stuck} is outside {NO_STUCK} to {EVERY_BIT}: {record!r}")
    if sag not in (0, 1):
        raise LogicError(f"{source}: sag must be 0 or 1: {record!r}")
    return Case(number, code, stuck, sag)


def _number(source, text, record):
    if not NUMBER.fullmatch(text):
        raise LogicError(f"{source}: {text!r} is not a number: {record!r}")
    return float(text)


def _integer(source, text, record):
    value = _number(source, text, record)
    if not value.is_integer():
        raise LogicError(f"{source}: {text!r} is not a whole number: {record!r}")
    return int(value)


# WAVE FILES

def read_wave(path):
    return parse_wave(_text(path, "the wave file"), path)


def parse_wave(text, source):
    """Time and the four signals at every time point, written by wrdata as time and value pairs."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS or not all(NUMBER.fullmatch(value) for value in fields):
            raise LogicError(f"{source}, line {number}: not {COLUMNS} numbers: {line.strip()!r}")
        values = [float(value) for value in fields]
        if len(set(values[0::2])) != 1:
            raise LogicError(f"{source}, line {number}: the time columns differ: {line.strip()!r}")
        if rows and values[0] <= rows[-1][0]:
            raise LogicError(f"{source}, line {number}: time {values[0]:g} does not follow {rows[-1][0]:g}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise LogicError(f"{source}: {len(rows)} time points, fewer than two")
    return Wave(*(tuple(column) for column in zip(*rows)))


def _crossing(time, values, index, level):
    before, after = values[index - 1], values[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def rises(time, values, level):
    """Times at which a signal rises past the level, interpolated between time points."""
    return [_crossing(time, values, index, level) for index in range(1, len(time))
            if values[index - 1] <= level < values[index]]


def spans_above(time, values, level):
    """Stretches in which a signal stays above the level, as (start, end)."""
    spans = []
    start = time[0] if values[0] > level else None
    for index in range(1, len(time)):
        before, after = values[index - 1] > level, values[index] > level
        if before == after:
            continue
        moment = _crossing(time, values, index, level)
        if after:
            start = moment
        else:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def longest_overlap(first, second):
    longest = 0.0
    for start, end in first:
        for other_start, other_end in second:
            longest = max(longest, min(end, other_end) - max(start, other_start))
    return longest


# CASES

def measure_case(case, wave, half, source):
    starts = rises(wave.time, wave.clkadc, half)
    if not starts:
        raise LogicError(f"{source}: CLKADC never rises past half the supply in case {case.number}")
    start = starts[0]

    # DONE may already be high from the run's start, so we take its first rise after CLKADC
    finishes = [moment for moment in rises(wave.time, wave.done, half) if moment > start]
    clocks = sum(moment > start for moment in rises(wave.time, wave.clk, half))
    overlap = longest_overlap(spans_above(wave.time, wave.clk, half), spans_above(wave.time, wave.hold, half))

    expected = expected_code(case.code, case.stuck)
    return Result(
        case=case,
        read=code_read(case.ends, half),
        expected=expected,
        drives_wrong=wrong_elements(case.ends, expected, half),
        reset_wrong=wrong_elements(case.resets, MID_CODE, half),
        clocks=clocks,
        done_high=case.ends["done"] > half,
        overlap=overlap,
        conversion=finishes[0] - start if finishes else None)


def measure(folder):
    folder = Path(folder)
    supply, cases = read_log(folder / LOG)
    half = supply / 2
    results = []
    for case in cases:
        path = folder / WAVE.format(case.number)
        results.append(measure_case(case, read_wave(path), half, path))
    return results


def describe(result):
    case = result.case
    conversion = "no DONE" if result.conversion is None else f"conversion {result.conversion * 1e9:.2f} ns"
    parts = [f"code {case.code}", f"stuck {case.stuck}", f"sag {case.sag}", f"read {result.read}",
             f"expected {result.expected}", f"{result.clocks} clocks", conversion, f"leakage {case.leakage:.3f} nA"]
    if result.drives_wrong:
        parts.append(f"{result.drives_wrong} element inputs wrong at the end")
    if result.reset_wrong:
        parts.append(f"{result.reset_wrong} element inputs wrong at reset")
    if not result.done_high:
        parts.append("DONE low at the end")
    if result.overlap > 0:
        parts.append(f"CLK and HOLD both high for {result.overlap * 1e9:.4f} ns")
    return f"case {case.number}: " + ", ".join(parts)


def figures(results, folder):
    """The figures by name in print order. A conversion figure with no case to measure is left out."""
    unfinished = [result.case.number for result in results if result.conversion is None]
    if unfinished:
        files = ", ".join(str(Path(folder) / WAVE.format(number)) for number in unfinished)
        raise LogicError(f"{files}: DONE never rises after CLKADC, so the conversion time cannot be measured")
    values = {
        "cases": len(results),
        "codes_wrong": sum(result.read != result.expected for result in results),
        "drives_wrong": sum(result.drives_wrong for result in results),
        "reset_wrong": sum(result.reset_wrong for result in results),
        "clocks_wrong": sum(result.clocks != BITS for result in results),
        "done_wrong": sum(not result.done_high for result in results),
        "overlap_ns": max(result.overlap for result in results) * 1e9,
    }
    for name, stuck in CONVERSIONS.items():
        times = [result.conversion for result in results if _kind(result.case.stuck) == stuck]
        if times:
            values[name] = max(times) * 1e9
    return values


def _kind(stuck):
    return "none" if stuck == NO_STUCK else "every" if stuck == EVERY_BIT else "one"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Each case is described before the figures are judged, so that a run without DONE still shows its cases
    for result in results:
        print(describe(result))
    try:
        values = figures(results, folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, stuck in CONVERSIONS.items():
        if name not in values:
            print(f"note: {NOTES[stuck]}, so no {name}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
