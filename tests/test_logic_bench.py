import re
from pathlib import Path

import pytest

from mobile_bridge.measure import logic
from mobile_bridge.measure.logic import ELEMENTS, LogicError

CASES = Path(__file__).parent / "cases" / "logic"
SUPPLY = 1.2
HALF = SUPPLY / 2

# Wave timing in ns. CLKADC crosses half the supply at 40.05 ns and DONE at its rise plus 0.05 ns.
EDGE = 0.1
STOP = 440.0
CLKADC = 40.0
HOLD_FALL = 41.0
FIRST_CLOCK = 45.0
CLOCK_PERIOD = 10.0
CLOCK_HIGH = 5.0
DONE = 200.0


# RUN BY HAND

def case_lines(number, code, stuck=-1, sag=0, read=None, ends=None, resets=None, leakage=0.132):
    """One case's records with every level at the rail, the code read being the expected one unless given."""
    read = logic.expected_code(code, stuck) if read is None else read
    levels = {"done": SUPPLY, "hold": SUPPLY, "clk": 0.0}
    levels.update({f"d{bit}": SUPPLY * (read >> bit & 1) for bit in range(logic.BITS)})
    levels.update({name: SUPPLY * high for name, high in logic.element_states(read).items()})
    levels.update(ends or {})
    reset = {name: SUPPLY * high for name, high in logic.element_states(logic.MID_CODE).items()}
    reset.update(resets or {})
    lines = [f"logic_case {number} code {code} stuck {stuck} sag {sag}"]
    lines += [f"logic_end {number} {name} {_echo(levels[name])}" for name in logic.OUTPUTS]
    lines += [f"logic_reset {number} {name} {_echo(reset[name])}" for name in ELEMENTS]
    if leakage is not None:
        lines.append(f"logic_leakage {number} {_echo(leakage)}")
    return lines


def _echo(value):
    """A level as ngspice's echo prints it, to six digits with an upper-case exponent."""
    return value if isinstance(value, str) else f"{value:.6G}"


def log_text(*cases, supply=SUPPLY, count="all", stop=None):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if supply is not None:
        lines.append(f"logic_supply {supply}")
    if count is not None:
        lines.append(f"logic_count {len(cases) if count == 'all' else count}")
    for case in cases:
        lines += ["", "No. of Data Rows : 4441"] + case
    if stop is not None:
        lines.append(f"logic_stop {stop}")
    return "\n".join(lines) + "\n"


def pwl(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def wave_text(clkadc=CLKADC, clocks=10, first_clock=FIRST_CLOCK, hold_fall=HOLD_FALL, done=DONE):
    """wrdata columns of CLKADC, CLK, HOLD and DONE, with a time point at every corner of each ramp.

    HOLD falls after CLKADC and rises with DONE; CLK pulses for 5 ns every 10 ns from the first clock."""
    signals = [[(0.0, 0.0)], [(0.0, 0.0)], [(0.0, SUPPLY), (hold_fall, SUPPLY), (hold_fall + EDGE, 0.0)],
               [(0.0, 0.0)]]
    if clkadc is not None:
        signals[0] += [(clkadc, 0.0), (clkadc + EDGE, SUPPLY)]
    for index in range(clocks):
        start = first_clock + index * CLOCK_PERIOD
        signals[1] += [(start, 0.0), (start + EDGE, SUPPLY), (start + CLOCK_HIGH, SUPPLY),
                       (start + CLOCK_HIGH + EDGE, 0.0)]
    if done is not None:
        signals[2] += [(done, 0.0), (done + EDGE, SUPPLY)]
        signals[3] += [(done, 0.0), (done + EDGE, SUPPLY)]
    for points in signals:
        points.append((STOP, points[-1][1]))

    times = sorted({time for points in signals for time, _ in points} | {STOP / 2})
    rows = []
    for time in times:
        row = []
        for points in signals:
            row += [time * 1e-9, pwl(points, time)]
        rows.append("".join(f" {value:.10e} " for value in row))
    return "\n".join(rows) + "\n"


def write_run(folder, cases, waves=None, supply=SUPPLY, count="all", stop=None):
    """A run folder with a log of the given case lines and a wave file per case."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log_text(*cases, supply=supply, count=count, stop=stop))
    for number, wave in enumerate(waves if waves is not None else [wave_text()] * len(cases)):
        (folder / f"logic_case{number}").write_text(wave)
    return folder


def run_post(folder, capsys):
    status = logic.main([str(folder)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return status, figures, captured


def figures_of(tmp_path, capsys, cases, waves=None):
    status, figures, captured = run_post(write_run(tmp_path, cases, waves), capsys)
    assert status == 0, captured.err
    return figures


# CLEAN RUN

def test_a_clean_run_by_hand(tmp_path, capsys):
    # Conversion from CLKADC at 40.05 ns to DONE at 200.05 ns, and at 250.05 ns for the stuck bit
    cases = [case_lines(0, 383), case_lines(1, 1023, stuck=5)]
    status, figures, captured = run_post(write_run(tmp_path, cases, [wave_text(), wave_text(done=250.0)]), capsys)
    assert status == 0, captured.err
    assert figures == {"cases": 2, "codes_wrong": 0, "drives_wrong": 0, "reset_wrong": 0, "clocks_wrong": 0,
                       "done_wrong": 0, "overlap_ns": 0, "conversion_ns": pytest.approx(160.0, abs=1e-4),
                       "conversion_timeout_ns": pytest.approx(210.0, abs=1e-4)}
    assert "case 0: code 383, stuck -1, sag 0, read 383, expected 383, 10 clocks, conversion 160.00 ns, " \
           "leakage 0.132 nA" in captured.out
    assert "case 1: code 1023, stuck 5, sag 0, read 991, expected 991" in captured.out
    assert all("=" not in line for line in captured.out.splitlines() if line.startswith("case "))


def test_a_run_without_a_stuck_bit_prints_no_timeout_figure(tmp_path, capsys):
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 0), case_lines(1, 682, sag=1)]), capsys)
    assert status == 0, captured.err
    assert "conversion_timeout_ns" not in figures
    assert "note: no case has one stuck bit, so no conversion_timeout_ns" in captured.out
    assert figures["conversion_ns"] == pytest.approx(160.0, abs=1e-4)


def test_a_run_of_stuck_bits_alone_prints_no_conversion_figure(tmp_path, capsys):
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1023, stuck=10)]), capsys)
    assert status == 0, captured.err
    assert "conversion_ns" not in figures
    assert "conversion_timeout_ns" not in figures
    assert "note: every case has a stuck bit, so no conversion_ns" in captured.out
    assert figures["conversion_every_timeout_ns"] == pytest.approx(160.0, abs=1e-4)


def test_the_run_of_the_deck_reads_case_383(tmp_path):
    # The deck that wrote this fragment printed no supply or count line
    text = "logic_supply 1.2\nlogic_count 1\n" + (CASES / "case_383.log").read_text()
    supply, cases = logic.parse_log(text, "fragment")
    case = cases[0]
    assert (supply, case.code, case.stuck, case.sag, case.leakage) == (1.2, 383, -1, 0, 251.131)
    assert case.ends["clk"] == -8.04556e-06
    assert logic.code_read(case.ends, supply / 2) == 170
    assert logic.wrong_elements(case.ends, 383, supply / 2) == 10
    assert logic.wrong_elements(case.resets, logic.MID_CODE, supply / 2) == 0


# EXPECTED CODE

@pytest.mark.parametrize("code, stuck, expected", [
    (0, -1, 0), (1, -1, 1), (511, -1, 511), (512, -1, 512), (1023, -1, 1023), (383, -1, 383), (384, -1, 384),
    (1023, 5, 991), (1023, 10, 0), (512, 10, 0), (0, 9, 0), (383, 7, 383), (384, 0, 384), (512, 9, 511),
])
def test_expected_code(code, stuck, expected):
    assert logic.expected_code(code, stuck) == expected


# ELEMENT STATES

# Inputs in the deck's order, T1 to T7 then B6 to B0, 1 for high
STATES = {
    0: ("0000000 0000000", "1111111 1111111"),
    383: ("0000011 1111111", "0011111 0000000"),
    384: ("0000111 0000000", "0001111 1111111"),
    512: ("0001111 0000000", "0000111 1111111"),
    1023: ("1111111 1111111", "0000000 0000000"),
}


@pytest.mark.parametrize("code", sorted(STATES))
def test_element_states(code):
    states = logic.element_states(code)
    for side, spelled in zip(("p", "n"), STATES[code]):
        names = [name for name in ELEMENTS if name.endswith(f"_{side}")]
        assert "".join(str(int(states[name])) for name in names) == spelled.replace(" ", "")


# LEVELS AGAINST HALF THE SUPPLY

@pytest.mark.parametrize("net, offset, wrong", [
    ("d9", -1e-3, 1), ("d9", 1e-3, 0), ("d0", 1e-3, 1), ("d0", -1e-3, 0),
])
def test_a_data_level_just_past_half_flips_a_bit(tmp_path, capsys, net, offset, wrong):
    figures = figures_of(tmp_path, capsys, [case_lines(0, 512, ends={net: HALF + offset})])
    assert figures["codes_wrong"] == wrong


@pytest.mark.parametrize("offset, wrong", [(1e-3, 1), (-1e-3, 0)])
def test_an_element_input_just_past_half_is_wrong(tmp_path, capsys, offset, wrong):
    # Code 512 holds T5_N high and B6_P low, at the end and at reset alike
    cases = [case_lines(0, 512, ends={"b6_p": HALF + offset}, resets={"t5_n": HALF - offset})]
    figures = figures_of(tmp_path, capsys, cases)
    assert (figures["drives_wrong"], figures["reset_wrong"], figures["codes_wrong"]) == (wrong, wrong, 0)


@pytest.mark.parametrize("offset, wrong", [(-1e-3, 1), (1e-3, 0)])
def test_done_just_below_half_at_the_end_is_wrong(tmp_path, capsys, offset, wrong):
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1, ends={"done": HALF + offset})])
    assert figures["done_wrong"] == wrong


# CLK AND HOLD

def test_clk_and_hold_apart(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1)], [wave_text(first_clock=41.1)])
    assert figures["overlap_ns"] == 0


def test_an_overlap_of_50_ps(tmp_path, capsys):
    # CLK crosses at 45.0 ns, HOLD falls through half the supply at 45.05 ns
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1)], [wave_text(first_clock=44.95, hold_fall=45.0)])
    assert figures["overlap_ns"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("clocks", [(44.95, 44.92), (44.92, 44.95)])
def test_the_longer_overlap_of_two_cases(tmp_path, capsys, clocks):
    waves = [wave_text(first_clock=clock, hold_fall=45.0) for clock in clocks]
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1), case_lines(1, 2)], waves)
    assert figures["overlap_ns"] == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("clocks, wrong", [(10, 0), (9, 1), (11, 1)])
def test_ten_clocks_a_conversion(tmp_path, capsys, clocks, wrong):
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1)], [wave_text(clocks=clocks)])
    assert figures["clocks_wrong"] == wrong


def test_a_clock_before_clkadc_is_not_counted(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1)], [wave_text(clkadc=46.0)])
    assert figures["clocks_wrong"] == 1


# CONVERSION TIME

@pytest.mark.parametrize("dones", [(200.0, 230.0), (230.0, 200.0)])
def test_the_longer_conversion_of_two_cases(tmp_path, capsys, dones):
    waves = [wave_text(done=done) for done in dones]
    figures = figures_of(tmp_path, capsys, [case_lines(0, 1), case_lines(1, 2)], waves)
    assert figures["conversion_ns"] == pytest.approx(190.0, abs=1e-4)


def test_a_stuck_case_counts_apart(tmp_path, capsys):
    cases = [case_lines(0, 1), case_lines(1, 1023, stuck=10), case_lines(2, 2), case_lines(3, 1023, stuck=5)]
    waves = [wave_text(done=200.0), wave_text(done=300.0), wave_text(done=210.0), wave_text(done=250.0)]
    figures = figures_of(tmp_path, capsys, cases, waves)
    assert figures["conversion_ns"] == pytest.approx(170.0, abs=1e-4)
    assert figures["conversion_timeout_ns"] == pytest.approx(210.0, abs=1e-4)
    assert figures["conversion_every_timeout_ns"] == pytest.approx(260.0, abs=1e-4)


# RECORDS IN NGSPICE'S OUTPUT

def test_a_record_glued_to_progress_text(tmp_path, capsys):
    lines = case_lines(0, 8)
    index = lines.index("logic_end 0 d3 1.2")
    lines[index] = "Reference value :  4.40e-07logic_end 0 d3 1.2e+00"
    figures = figures_of(tmp_path, capsys, [lines])
    assert figures["codes_wrong"] == 0


# MUST FAIL

def without(lines, record):
    assert record in lines
    return [line for line in lines if line != record]


def replaced(lines, record, new):
    assert record in lines
    return [new if line == record else line for line in lines]


FAILING_LOGS = {
    "no supply": ([case_lines(0, 1)], None, "no logic_supply"),
    "no case": ([], SUPPLY, "no logic_case"),
    "end missing": ([without(case_lines(0, 1), "logic_end 0 b2_n 1.2")], SUPPLY, "no logic_end for b2_n"),
    "end twice": ([case_lines(0, 1) + ["logic_end 0 d4 0"]], SUPPLY, "logic_end d4 printed twice"),
    "reset missing": ([without(case_lines(0, 1), "logic_reset 0 t7_p 1.2")], SUPPLY, "no logic_reset for t7_p"),
    "reset twice": ([case_lines(0, 1) + ["logic_reset 0 b0_p 0"]], SUPPLY, "logic_reset b0_p printed twice"),
    "leakage missing": ([case_lines(0, 1, leakage=None)], SUPPLY, "no logic_leakage"),
    "level not a number": ([case_lines(0, 1, ends={"d5": "nan"})], SUPPLY, "'nan' is not a number"),
    "level missing": ([replaced(case_lines(0, 1), "logic_end 0 hold 1.2", "logic_end 0 hold")], SUPPLY,
                      "garbled record"),
    "case skipped": ([case_lines(0, 1), case_lines(2, 1)], SUPPLY, "logic_case 2 where case 1 was due"),
    "case repeated": ([case_lines(0, 1), case_lines(0, 1)], SUPPLY, "logic_case 0 where case 1 was due"),
    "record of another case": ([case_lines(0, 1) + ["logic_end 1 d4 0"]], SUPPLY, "not within the lines of case 1"),
}


# CASES DUE

def test_a_run_short_of_its_count_fails(tmp_path, capsys):
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1), case_lines(1, 2)], count=3), capsys)
    assert status == 1
    assert "2 of the 3 cases ran" in captured.err
    assert figures == {}


def test_a_run_without_its_count_fails(tmp_path, capsys):
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1)], count=None), capsys)
    assert status == 1
    assert "no logic_count" in captured.err


def test_an_early_stop_keeps_the_wrong_code(tmp_path, capsys):
    cases = [case_lines(0, 1), case_lines(1, 2, ends={"d1": 0.0})]
    status, figures, captured = run_post(write_run(tmp_path, cases, count=8, stop=2), capsys)
    assert status == 0, captured.err
    assert figures["codes_wrong"] == 1


def test_an_early_stop_at_another_case_fails(tmp_path, capsys):
    cases = [case_lines(0, 1), case_lines(1, 2)]
    status, figures, captured = run_post(write_run(tmp_path, cases, count=8, stop=1), capsys)
    assert status == 1
    assert "stopped after case 0 but printed 2 cases" in captured.err


@pytest.mark.parametrize("name", sorted(FAILING_LOGS))
def test_a_bad_log_fails(tmp_path, capsys, name):
    cases, supply, message = FAILING_LOGS[name]
    status, figures, captured = run_post(write_run(tmp_path, cases, supply=supply), capsys)
    assert status == 1
    assert str(tmp_path / "run.log") in captured.err
    assert message in captured.err
    assert figures == {}


def test_a_missing_log_fails(tmp_path, capsys):
    status, figures, captured = run_post(tmp_path, capsys)
    assert status == 1
    assert "cannot read the run's log" in captured.err and str(tmp_path / "run.log") in captured.err
    assert figures == {}


def rows_of(text):
    return text.splitlines(keepends=True)


@pytest.mark.parametrize("name, change, message", [
    ("seven columns", lambda text: re.sub(r" \S+ \n", "\n", text, count=1), "not 8 numbers"),
    ("a word", lambda text: text.replace("4.0000000000e-08", "time", 1), "not 8 numbers"),
    ("a header", lambda text: "time v(clkadc) time v(clk) time v(hold) time v(done)\n" + text, "not 8 numbers"),
    ("times apart", lambda text: text.replace(" 4.0000000000e-08 ", " 4.0000000001e-08 ", 1), "time columns differ"),
    ("one row", lambda text: rows_of(text)[0], "fewer than two"),
    ("empty", lambda text: "", "fewer than two"),
    ("a row repeated", lambda text: "".join(rows_of(text)[:3] + rows_of(text)[2:]), "does not follow"),
    ("rows swapped", lambda text: "".join(rows_of(text)[:2] + rows_of(text)[3:4] + rows_of(text)[2:3]
                                          + rows_of(text)[4:]), "does not follow"),
])
def test_a_bad_wave_fails(tmp_path, capsys, name, change, message):
    waves = [wave_text(), change(wave_text())]
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1), case_lines(1, 1)], waves), capsys)
    assert status == 1
    assert str(tmp_path / "logic_case1") in captured.err and message in captured.err
    assert figures == {}


def test_a_missing_wave_fails(tmp_path, capsys):
    write_run(tmp_path, [case_lines(0, 1), case_lines(1, 1)])
    (tmp_path / "logic_case1").unlink()
    status, figures, captured = run_post(tmp_path, capsys)
    assert status == 1
    assert "cannot read the wave file" in captured.err and str(tmp_path / "logic_case1") in captured.err
    assert figures == {}


def test_clkadc_that_never_rises_fails(tmp_path, capsys):
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1)], [wave_text(clkadc=None)]), capsys)
    assert status == 1
    assert "CLKADC never rises" in captured.err and str(tmp_path / "logic_case0") in captured.err
    assert figures == {}


def test_done_that_never_rises_fails_and_shows_the_cases(tmp_path, capsys):
    waves = [wave_text(), wave_text(done=None)]
    status, figures, captured = run_post(write_run(tmp_path, [case_lines(0, 1), case_lines(1, 0, stuck=10)], waves),
                                         capsys)
    assert status == 1
    assert "DONE never rises" in captured.err and str(tmp_path / "logic_case1") in captured.err
    assert str(tmp_path / "logic_case0") not in captured.err
    assert figures == {}
    assert "case 1: code 0, stuck 10, sag 0, read 0, expected 0, 10 clocks, no DONE" in captured.out


@pytest.mark.parametrize("header, message", [
    ("logic_case 0.5 code 1 stuck -1 sag 0", "not a whole number"),
    ("logic_case 0 code 1024 stuck -1 sag 0", "outside 0 to 1023"),
    ("logic_case 0 code 1 stuck 11 sag 0", "outside -1 to 10"),
    ("logic_case 0 code 1 stuck -1 sag 2", "sag must be 0 or 1"),
    ("logic_case 0 code 1 stuck -1", "garbled record"),
])
def test_a_bad_case_line_fails(header, message):
    lines = case_lines(0, 1)
    with pytest.raises(LogicError, match=message):
        logic.parse_log(log_text([header] + lines[1:]), "log")
