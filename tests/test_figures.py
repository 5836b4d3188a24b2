import re

import pytest

from mobile_bridge.measure.figures import FigureError, read_log, read_output

LOG = """\
Note: No compatibility mode selected!
Circuit: * comparator noise
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
white_density = 6.18413E-18
fit_error_10mhz = -1.96124E-05
Note: vlevel: dc value used for op instead of transient time=0 value.
offset_lsb = -0.125
when_pulled         =  6.798430e-09
  chunk = 63
decisions_taken = 3
"""

WANTED = ("offset_lsb", "chunk", "white_density")

STEPS = re.compile(r"(step|back)_([tb])(0|[1-9][0-9]*)_([pn])")


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# READING

def test_wanted_figures_in_any_order(tmp_path):
    figures = read_log(write(tmp_path, LOG), WANTED)
    assert figures == {"white_density": 6.18413e-18, "offset_lsb": -0.125, "chunk": 63.0}
    assert read_log(write(tmp_path, LOG), WANTED[::-1]) == figures


def test_other_names_are_passed_over():
    text = LOG + "fit_error_10mhz = 1..2\nfit_error_10mhz = nan\nwhen_pulled = 1\n"
    assert set(read_output(text, WANTED, "noise.sp")) == set(WANTED)


def test_a_pattern_read():
    text = "step_t1_p = 64.5\nback_b0_n = -0.5\nstep_t1_pp = 1\nxstep_t1_p = 1\nstep_t01_p = 1\n"
    assert read_output(text, STEPS, "linearity.sp") == {"step_t1_p": 64.5, "back_b0_n": -0.5}


@pytest.mark.parametrize("value, number", [("42", 42.0), ("-0.107176", -0.107176), ("6.23994E-17", 6.23994e-17),
                                           ("+1.5e+3", 1500.0), (".5", 0.5), ("5.", 5.0), ("1e308", 1e308)])
def test_every_spelling_of_a_number(value, number):
    assert read_output(f"chunk = {value}\n", ("chunk",), "noise.sp") == {"chunk": number}


# FAILURES

def test_a_missing_figure_fails():
    text = LOG.replace("offset_lsb = -0.125\n", "")
    with pytest.raises(FigureError, match="noise.sp: no figure for offset_lsb$"):
        read_output(text, WANTED, "noise.sp")


def test_a_doubled_figure_fails():
    with pytest.raises(FigureError, match="chunk printed twice"):
        read_output(LOG + "chunk = 63\n", WANTED, "noise.sp")


def test_a_doubled_figure_of_a_pattern_fails():
    with pytest.raises(FigureError, match="step_t1_p printed twice"):
        read_output("step_t1_p = 64.5\nstep_t1_p = 64.5\n", STEPS, "linearity.sp")


@pytest.mark.parametrize("value", ["1..2", "5E-1O", "", "0.38x", "1 2", "1_000", "1e", "0x10", "unbracketed"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(FigureError, match="offset_lsb is not a number"):
        read_output(LOG.replace("offset_lsb = -0.125", f"offset_lsb = {value}"), WANTED, "noise.sp")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf", "Infinity", "1e309"])
def test_a_figure_that_is_not_finite_fails(value):
    with pytest.raises(FigureError, match="offset_lsb is not finite"):
        read_output(LOG.replace("offset_lsb = -0.125", f"offset_lsb = {value}"), WANTED, "noise.sp")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read the run's log .*run.log: No such file"):
        read_log(tmp_path / "run.log", WANTED)


def test_a_folder_for_a_log_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read the run's log"):
        read_log(tmp_path, WANTED)


def test_a_log_that_is_not_text_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(b"chunk = 63\n\xff\xfe\n")
    with pytest.raises(FigureError, match="not text"):
        read_log(path, ("chunk",))


@pytest.mark.parametrize("wanted, message", [(WANTED, "no figure for offset_lsb, chunk, white_density"),
                                             (STEPS, "no figure matches")])
def test_an_empty_log_fails(tmp_path, wanted, message):
    with pytest.raises(FigureError, match=message):
        read_log(write(tmp_path, ""), wanted)


def test_a_log_of_other_names_fails():
    with pytest.raises(FigureError, match="no figure matches"):
        read_output(LOG, STEPS, "linearity.sp")


def test_wanting_nothing_fails():
    with pytest.raises(FigureError, match="no figure is wanted"):
        read_output(LOG, (), "noise.sp")
