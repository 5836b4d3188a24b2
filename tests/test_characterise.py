from pathlib import Path

import pytest

from mobile_bridge.check import characterise
from mobile_bridge.check.characterise import (CharacteriseError, Comparison, check_latch, check_netlist,
                                              compare, compare_tail, netlist_text, parse_figures, parse_tail,
                                              probe_netlist, worst)
from mobile_bridge.kit import load_kit
from mobile_bridge.netlist.comparator import comparator_circuit
from mobile_bridge.netlist.logic import Gates
from mobile_bridge.sizing.comparator import size_comparator
from mobile_bridge.sizing import sar_logic as sar_sizing
from mobile_bridge.sizing.tail import read_tail_table
from mobile_bridge.spec import load_spec

DEFAULT = Path(__file__).parents[1] / "specs" / "cdc.toml"

TAKEOVER = """\
Circuit: * comparator take-over gain and dp, dn levels at slow_hot
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
takeover_gain = 4.96482
takeover_input_offset = -3.12805E-05
when_pulled         =  6.798430e-09
takeover_input = 5.27344E-05
takeover_delay = 5.77343E-09
takeover_dp = 0.386539
takeover_dn = 0.386814
takeover_level = 0.386676
end_dp = 0.544625
end_dn = 0.544653
end_level = 0.544639
Note: Simulation executed from .control section
"""


@pytest.fixture(scope="module")
def sizing():
    return size_comparator(load_spec(DEFAULT), load_kit())


def latch_figures(scale, ratio):
    return {"latch_scale": scale, "latch_referral_check": ratio}


# PARSING

def test_every_figure_is_read():
    figures = parse_figures("takeover.sp", TAKEOVER)
    assert figures["takeover_gain"] == pytest.approx(4.96482)
    assert figures["end_level"] == pytest.approx(0.544639)
    assert len(figures) == len(characterise.FIGURES["takeover.sp"])


def test_a_missing_figure_fails():
    text = TAKEOVER.replace("end_level = 0.544639\n", "")
    with pytest.raises(CharacteriseError, match="end_level"):
        parse_figures("takeover.sp", text)


@pytest.mark.parametrize("value", ["", "unbracketed", "0.38x", "nan", "inf"])
def test_a_garbled_figure_fails(value):
    text = TAKEOVER.replace("takeover_level = 0.386676", f"takeover_level = {value}")
    with pytest.raises(CharacteriseError, match="takeover_level"):
        parse_figures("takeover.sp", text)


def test_a_figure_printed_twice_fails():
    with pytest.raises(CharacteriseError, match="twice"):
        parse_figures("takeover.sp", TAKEOVER + "takeover_gain = 5.0\n")


def test_an_empty_output_fails():
    with pytest.raises(CharacteriseError, match="no figure"):
        parse_figures("crossing.sp", "")


# COMPARISON

@pytest.mark.parametrize("ratio, off", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_a_change_just_past_five_percent_is_flagged(ratio, off):
    comparison = Comparison("pair_gamma", "PAIR_GAMMA", 1.22, 1.22 * ratio)
    assert comparison.off is off


def test_each_constant_meets_its_figure():
    comparisons = compare("takeover.sp", parse_figures("takeover.sp", TAKEOVER))
    found = {comparison.constant: comparison.value for comparison in comparisons}
    assert found == {"TAKEOVER_GAIN": 4.96482, "TAKEOVER_LEVEL": 0.386676, "END_LEVEL": 0.544639}


def test_the_largest_change_wins_in_either_order():
    small = Comparison("a", "A", 1.0, 1.02)
    large = Comparison("b", "B", 1.0, 0.9)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


# LATCH CHECKS

def test_a_latch_of_another_scale_fails(sizing):
    check_latch(latch_figures(sizing.latch_scale, 1.0), sizing)
    with pytest.raises(CharacteriseError, match="scale"):
        check_latch(latch_figures(sizing.latch_scale + 1, 1.0), sizing)


@pytest.mark.parametrize("ratio, fails", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_impulse_responses_must_give_the_reading_gain(sizing, ratio, fails):
    if fails:
        with pytest.raises(CharacteriseError, match="reading gain"):
            check_latch(latch_figures(sizing.latch_scale, ratio), sizing)
    else:
        check_latch(latch_figures(sizing.latch_scale, ratio), sizing)


# NETLIST

def test_the_probe_differs_only_at_the_drive_gate(sizing):
    plain = comparator_circuit(sizing.devices).spice().splitlines()[1:-1]
    probe = probe_netlist(sizing.devices).split(".ends comparator_probe")[0].splitlines()[1:]
    changed = [(old, new) for old, new in zip(plain, probe) if old != new]
    assert len(plain) == len(probe)
    assert changed == [(changed[0][0], changed[0][0].replace(" DP VSS VSS", " DPG VSS VSS"))]
    assert changed[0][0].startswith("XMdrive_p ")


def test_each_replica_has_its_device_size(sizing):
    text = probe_netlist(sizing.devices)
    circuit = comparator_circuit(sizing.devices)
    for name in characterise.LATCH:
        device = circuit.device(name)
        line = f"XM{name} D G S B {device.model} " + device.spice().split(device.model + " ")[1]
        assert f".subckt replica_{name} D G S B\n{line}\n.ends replica_{name}" in text


def test_the_committed_netlist_matches_the_sizing(sizing):
    check_netlist(characterise.ROOT / characterise.BENCHES / characterise.NETLIST, sizing)


def test_a_stale_netlist_fails(sizing, tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(netlist_text(sizing).replace("l=0.5u", "l=2u"))
    with pytest.raises(CharacteriseError, match="does not match"):
        check_netlist(path, sizing)


def test_a_missing_netlist_fails(sizing, tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        check_netlist(tmp_path / "comparator.spice", sizing)


# RUNS

def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice"):
        characterise.run_deck("tail.sp", tmp_path / "run", load_kit())


def test_the_tail_deck_repeats_the_committed_table(tmp_path):
    comparisons = compare("tail.sp", characterise.run_tail(tmp_path, load_kit()))
    assert len(comparisons) == 4 * 27
    assert max(abs(comparison.deviation) for comparison in comparisons) < 1e-3


def test_the_driver_deck_meets_the_dac_constants(tmp_path):
    text = characterise.run_deck("driver.sp", tmp_path, load_kit())
    comparisons = compare("driver.sp", parse_figures("driver.sp", text))
    assert {comparison.constant for comparison in comparisons} == {"DRIVER_N_OHM_UM", "DRIVER_P_OHM_UM"}
    assert not any(comparison.off for comparison in comparisons)


def test_the_delay_deck_repeats_the_sizing_table(tmp_path):
    comparisons = compare("delay.sp", characterise.run_delay(tmp_path, load_kit()))
    assert len(comparisons) == 2 * len(sar_sizing.DELAY_NS)
    assert max(abs(comparison.deviation) for comparison in comparisons) < 1e-3


def test_a_delay_run_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck", lambda *arguments: "delay_small_cap = 8.5E-09\n")
    with pytest.raises(CharacteriseError, match="delay_large_cap"):
        characterise.run_delay(tmp_path, load_kit())


def test_a_garbled_delay_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck",
                        lambda *arguments: "delay_small_cap = 8.5E-09\ndelay_large_cap = nan\n")
    with pytest.raises(CharacteriseError, match="delay_large_cap"):
        characterise.run_delay(tmp_path, load_kit())


def test_the_delay_deck_draws_the_netlists_element():
    sizes = sar_sizing.GATES
    gates = Gates(sizes.gated_n_w, sizes.gated_p_w, sizes.gated_l, "VDDL")
    wide = sar_sizing.DELAY_CAP_WIDTHS[0]
    drawn = sorted((device.kind, device.w, device.l) for device in gates.delay(
        "settle", "A", "Y", sar_sizing.DELAY_STARVE_L, wide, sar_sizing.DELAY_CAP_L))
    deck = (Path(characterise.ROOT) / characterise.BENCHES / "delay.sp").read_text()
    body = deck.split(".subckt element")[1].split(".ends")[0].replace("{cap_w * 1u}", f"{wide:g}u")
    found = sorted(("nmos" if "nmos" in line else "pmos", float(line.split("w=")[1].split("u")[0]),
                    float(line.split("l=")[1].split("u")[0]))
                   for line in body.splitlines() if line.startswith("XM"))
    assert found == drawn


# TAIL TABLE RUNS

TAIL = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
tail_common_mode_0 = 0
tail_current_density_0 = 3.45063E-05
tail_common_mode_1 = 0.025
tail_current_density_1 = 3.40523E-05
tail_common_mode_2 = 0.05
tail_current_density_2 = 3.34656E-05
"""


def test_a_tail_run_is_read_index_by_index():
    grid, currents = parse_tail(TAIL, "slow_cold")
    assert grid == [0, 0.025, 0.05]
    assert currents == pytest.approx([34.5063e-6, 34.0523e-6, 33.4656e-6])


@pytest.mark.parametrize(
    "old, new",
    [
        ("tail_current_density_1 = 3.40523E-05\n", ""),
        ("tail_common_mode_0 = 0\n", ""),
        ("tail_current_density_2 = 3.34656E-05", "tail_current_density_2 = 3.3x"),
        ("tail_current_density_2 = 3.34656E-05", "tail_current_density_2 = nan"),
        ("tail_common_mode_2 = 0.05", "tail_common_mode_3 = 0.05"),
        ("tail_common_mode_1 = 0.025\n", "tail_common_mode_1 = 0.025\ntail_common_mode_1 = 0.025\n"),
    ],
    ids=["missing_current", "missing_common_mode", "garbled", "not_finite", "skipped_index", "twice"],
)
def test_a_broken_tail_run_fails(old, new):
    with pytest.raises(CharacteriseError, match="slow_cold"):
        parse_tail(TAIL.replace(old, new), "slow_cold")


def test_an_empty_tail_run_fails():
    with pytest.raises(CharacteriseError, match="no figure matches tail_"):
        parse_tail("", "tt")


def tail_results(scale=1.0, point=None, index=None):
    table = read_tail_table()
    results = {}
    for item in table.points:
        currents = list(item.density)
        if item.name == point:
            currents[index] *= scale
        results[item.name] = (list(table.common_mode_v), currents)
    return results


@pytest.mark.parametrize("ratio, off", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_a_table_entry_just_past_five_percent_is_flagged(ratio, off):
    comparisons = compare_tail(tail_results(ratio, "slow_cold", 19), read_tail_table())
    assert any(comparison.off for comparison in comparisons) is off
    assert worst(comparisons).constant == "tail slow_cold 0.475 V"


def test_a_tail_run_on_other_common_modes_fails():
    results = tail_results()
    grid, currents = results["tt"]
    results["tt"] = ([value + 0.001 for value in grid], currents)
    with pytest.raises(CharacteriseError, match="common modes differ"):
        compare_tail(results, read_tail_table())
