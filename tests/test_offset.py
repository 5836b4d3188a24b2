import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.sizing import bridge
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "cdc.limits.toml").read_text())
DECK = ROOT / "benches" / "offset.sp"
CASES = ["4x_low", "4x_high", "1x_low", "1x_high"]

# STAND-INS
# Ideal cells for the deck's own arithmetic. The comparator balances where INP - INN equals a
# slope times the common mode, a capacitor couples CLK onto INP alone, and READY follows CLK
# through a delay that depends on the decision, as does the VDDA current.
STAND_IN = """\
.subckt comparator inp inn clk hold outp outn ready vdda vss
ccouple clk inp {coupling}
boutp outp vss v = (v(clk) > 0.6 && v(inp) - v(inn) > {slope} * (v(inp) + v(inn)) / 2) ? 1.2 : 0
boutn outn vss v = (v(clk) > 0.6 && v(inp) - v(inn) <= {slope} * (v(inp) + v(inn)) / 2) ? 1.2 : 0
tlate_high clk vss late_high vss z0=50 td={delay_high}
rlate_high late_high vss 50
tlate_low clk vss late_low vss z0=50 td={delay_low}
rlate_low late_low vss 50
bready ready vss v = {ready}
bload vdda vss i = {base} + {current_high} * v(outp) / 1.2 + {current_low} * v(outn) / 1.2
.ends
.subckt cdac topp topn t1p t2p t3p t4p t5p t6p t7p b6p b5p b4p b3p b2p b1p b0p
+ t1n t2n t3n t4n t5n t6n t7n b6n b5n b4n b3n b2n b1n b0n select0 select1 vdda vss
.model attenuator sw vt=0.6 vh=0.1 ron=1 roff=1e12
ccore_p topp vss 2.6p
ccore_n topn vss 2.6p
cattenuation_p topp attenuation_p 7.8p
cattenuation_n topn attenuation_n 7.8p
sattenuation_p attenuation_p vss select0 vss attenuator
sattenuation_n attenuation_n vss select1 vss attenuator
.ends
"""

DECIDING = "v(outp) > 0.6 ? v(late_high) : v(late_low)"
SETTINGS = dict(coupling="1f", slope=0.001, delay_high="1.5n", delay_low="2.5n", base=10e-6, current_high=20e-6,
                current_low=5e-6, ready=DECIDING)

VDD = 1.2
LSB = 2 * VDD / 4096
SHARES = {"low": 0.11658, "high": 0.44583}
TOP_PLATE = {"4x": 10.4e-12, "1x": 2.6e-12}
SEARCH = 2
WINDOW = 18e-9


def run_deck(folder, **changes):
    settings = dict(SETTINGS, **changes)
    (folder / "cells.spice").write_text(STAND_IN.format(**settings))
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "offset.sp").write_text(f"* offset on stand-ins\n.param vdd={VDD}\n.include cells.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}


def balance_lsb(case, coupling, slope):
    # INP - INN + dV = slope (vcm + dV / 2), with dV = Cc VDD / (Cc + Ctop) from the CLK edge
    load, common_mode = case.split("_")
    step = coupling * VDD / (coupling + TOP_PLATE[load])
    return (slope * SHARES[common_mode] * VDD + (slope / 2 - 1) * step) / LSB


def energy_pj(current):
    # base current from 0.125 ns before the CLK edge to the end of the reset, and the decision's
    # own current while CLK is above half the supply
    return VDD * (SETTINGS["base"] * (0.125e-9 + WINDOW + 6e-9) + current * WINDOW) * 1e12


# DECK AGAINST THE SIZING

def _text():
    return DECK.read_text()


def _parameter(name):
    match = re.search(rf"^\.param {name}=(.+)$", _text(), flags=re.M)
    assert match, f"no .param {name} in {DECK.name}"
    return match.group(1)


@pytest.fixture(scope="module")
def sized():
    spec = load_spec(ROOT / "specs" / "cdc.toml")
    return spec, size_block(spec, load_kit())


def test_common_modes_follow_the_sizing(sized):
    spec, block = sized
    ccore = block.comparator.ccore
    lowest = bridge.lowest_common_mode(spec, max(spec.adc.sensitivities) * ccore, 1.0).vcm
    highest = bridge.highest_common_mode(spec, min(spec.adc.sensitivities) * ccore, 1.0).vcm
    assert float(_parameter("low_share")) == pytest.approx(lowest, abs=5e-5)
    assert float(_parameter("high_share")) == pytest.approx(highest, abs=5e-5)
    assert float(_parameter("low_share")) == SHARES["low"]
    assert float(_parameter("high_share")) == SHARES["high"]


def test_lsb_is_the_4x_setting(sized):
    spec, _ = sized
    assert _parameter("lsb") == "{2 * vdd / 4096}"
    assert spec.adc.lsb(VDD, max(spec.adc.sensitivities)) == pytest.approx(LSB)


def test_cases_set_the_load_and_common_mode():
    assert "compose selects values 1 1 0 0\n" in _text()
    assert "compose shares values $&low_share $&high_share $&low_share $&high_share\n" in _text()
    assert "vselect select 0 {select * vdd}\n" in _text()


def test_dac_sits_at_mid_code_on_its_own_supply():
    line = re.search(r"^xdac (.*?) cdac$", _text().replace("\n+", ""), flags=re.M | re.S).group(1).split()
    assert line[:2] == ["inp", "inn"]
    side = ["0"] * 4 + ["dac_supply"] * 10
    assert line[2:16] == side
    assert line[16:30] == side
    assert line[30:] == ["select", "select", "dac_supply", "0"]


def test_every_transient_takes_the_step_cap():
    runs = re.findall(r"^\s*tran .*$", _text(), flags=re.M)
    assert len(runs) == 2
    assert all(line.endswith(" 0 $&step_cap") for line in runs)
    assert _parameter("step_cap") == "25p"


def test_rows_hold_every_printed_offset():
    config = tomllib.loads((ROOT / "signoff" / "cdc.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"] if row["figure"].startswith("offset.offset_")}
    assert sorted(rows) == sorted(f"offset.offset_{case}_lsb" for case in CASES)
    for row in rows.values():
        assert (row["min"], row["max"], row["unit"], row["cell"]) == (-1, 1, "LSB", "comparator")
        assert "corners" not in row
    assert [bench["cell"] for bench in config["bench"] if bench["name"] == "offset"] == ["comparator"]


def test_resolve_rows_hold_both_common_modes_and_the_crossing():
    config = tomllib.loads((ROOT / "signoff" / "cdc.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("offset.resolve_")]
    assert sorted(row["figure"] for row in rows) == sorted(2 * [f"offset.resolve_{case}_ns" for case in CASES])
    for row in rows:
        assert (row["max"], row["unit"], row["cell"]) == (9, "ns", "comparator")
        assert "min" not in row
    everywhere = [row for row in rows if "corners" not in row]
    cold = [row for row in rows if "corners" in row]
    assert len(everywhere) == len(cold) == 4
    assert all("at" not in row for row in everywhere)
    for row in cold:
        assert row["corners"] == ["slow_hot"]
        assert row["at"] == {"temp": [-40]}
    slow_hot = next(corner for corner in config.get("corner", []) + LIMITS["corner"] if corner["name"] == "slow_hot")
    assert (slow_hot["process"], slow_hot["vdd"], slow_hot["cap"]) == ("ss", 1.08, "wcs")


# DECK ON STAND-INS

@pytest.mark.usefixtures("ngspice")
def test_figures_follow_the_load_and_common_mode(tmp_path):
    figures = run_deck(tmp_path)
    assert sorted(figures) == sorted(f"{kind}_{case}_{unit}" for case in CASES
                                     for kind, unit in (("offset", "lsb"), ("resolve", "ns"), ("energy", "pj")))
    for case in CASES:
        assert figures[f"offset_{case}_lsb"] == pytest.approx(balance_lsb(case, 1e-15, 0.001), abs=0.005)


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("delays, currents", [(("1.5n", "2.5n"), (20e-6, 5e-6)), (("2.5n", "1.5n"), (5e-6, 20e-6))])
def test_slower_decision_and_larger_energy_in_both_orders(tmp_path, delays, currents):
    figures = run_deck(tmp_path, coupling="0", delay_high=delays[0], delay_low=delays[1], current_high=currents[0],
                       current_low=currents[1])
    for case in CASES:
        assert figures[f"resolve_{case}_ns"] == pytest.approx(2.5, rel=1e-3)
        assert figures[f"energy_{case}_pj"] == pytest.approx(energy_pj(20e-6), rel=1e-3)


@pytest.mark.usefixtures("ngspice")
def test_offset_past_the_search_fails_the_rows(tmp_path):
    # 5 fF onto 2.6 pF is about 3.9 LSB at 1x and 1 LSB at 4x
    figures = run_deck(tmp_path, coupling="5f")
    for case in ("1x_low", "1x_high"):
        assert balance_lsb(case, 5e-15, 0.001) < -SEARCH
        assert figures[f"offset_{case}_lsb"] == pytest.approx(-SEARCH, abs=0.005)
    assert figures["offset_4x_low_lsb"] == pytest.approx(balance_lsb("4x_low", 5e-15, 0.001), abs=0.005)


@pytest.mark.usefixtures("ngspice")
def test_comparator_that_never_decides_fails_the_rows(tmp_path):
    figures = run_deck(tmp_path, ready="0", slope=1e3)
    for case in CASES:
        assert figures[f"offset_{case}_lsb"] == pytest.approx(SEARCH, abs=0.005)
        assert figures[f"resolve_{case}_ns"] == pytest.approx(WINDOW * 1e9)
