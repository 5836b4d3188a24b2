from pathlib import Path

import pytest
from merge import write_spec

from mobile_bridge.spec import (
    Adc,
    Block,
    Bridge,
    Budget,
    Corner,
    Limits,
    SpecError,
    Supply,
    Temperature,
    load_spec,
)

DEFAULT = Path(__file__).parents[1] / "specs" / "cdc.toml"
CASES = Path(__file__).parent / "cases" / "spec"


# DEFAULT SPECIFICATION

def test_default_values():
    spec = load_spec(DEFAULT)
    assert spec.block == Block("cdc", "ihp-sg13g2")
    assert spec.adc == Adc(10, 3, (1, 2, 3, 4), 300.0)
    assert spec.supply == Supply(1.2, 1.08, 1.32)
    assert spec.temperature == Temperature(-40.0, 125.0)
    assert spec.corners == (
        Corner("tt", "tt", 1.2, 27.0),
        Corner("slow_hot", "ss", 1.08, 125.0),
        Corner("fast_cold", "ff", 1.32, -40.0),
    )
    assert spec.bridge == Bridge(17.5, 2.5, 1.5, 25.0, 2.5, 2.5)
    assert spec.limits == Limits(50.0, 0.5, 1.0, 1.0, 0.3, 60000.0, 10.0, 1.0)
    assert spec.budget == Budget(0.2, 0.1, 0.125)


def test_helpers():
    spec = load_spec(DEFAULT)
    assert spec.adc.lsb(1.2, 4) == pytest.approx(2 * 1.2 / 4096)
    assert spec.bridge.cr_codes == 7
    assert spec.corner("slow_hot").process == "ss"
    with pytest.raises(SpecError, match="no corner named 'nominal'"):
        spec.corner("nominal")


@pytest.mark.parametrize(
    "text",
    [
        "[adc]\nbits = 16\nthermometer_bits = 15\nsensitivities = [4]\nconversion_ns = 300\n",
        "[bridge]\ncr_max_pf = 0.7\ncr_step_pf = 0.1\ncs_min_pf = 1.5\ncs_max_pf = 25\ncp1_pf = 0\ncp2_pf = 0\n",
        "[bridge]\ncr_max_pf = 2.5\ncr_step_pf = 2.5\ncs_min_pf = 1.5\ncs_max_pf = 25.0\ncp1_pf = 2.5\ncp2_pf = 2.5\n",
    ],
    ids=["bits_at_most", "step_rounding", "single_step"],
)
def test_edges_accepted(tmp_path, text):
    load_spec(write_spec(tmp_path, "edge.toml", text))


# BAD INPUT

CASE_KEYS = {
    "syntax_error.toml": "not valid TOML",
    "unknown_table.toml": "trim: unknown table",
    "unknown_key.toml": "adc.bit: unknown key",
    "missing_key.toml": "adc.conversion_ns: required key is missing",
    "corner_missing_key.toml": "corner[0].temp_c: required key is missing",
    "corner_not_array.toml": "corner: must be an array of tables",
    "string_for_number.toml": "supply.vdd: must be a number, got string",
    "float_for_bits.toml": "adc.bits: must be an integer, got float",
    "boolean_for_number.toml": "temperature.max_c: must be a number, got boolean",
    "not_finite.toml": "limits.energy_pj_max: must be a finite number",
    "bits_zero.toml": "adc.bits: must be at least 1, got 0",
    "bits_seventeen.toml": "adc.bits: must be at most 16, got 17",
    "thermometer_bits_not_below.toml": "adc.thermometer_bits:",
    "conversion_zero.toml": "adc.conversion_ns: must be positive",
    "sensitivities_empty.toml": "adc.sensitivities: must list",
    "sensitivity_zero.toml": "adc.sensitivities[0]: must be from 1 to 4",
    "sensitivity_five.toml": "adc.sensitivities[3]: must be from 1 to 4",
    "sensitivity_repeated.toml": "adc.sensitivities[2]: repeats",
    "supply_zero.toml": "supply.vdd_min: must be positive",
    "supply_negative.toml": "supply.vdd: must be positive",
    "vdd_above_range.toml": "supply.vdd: must lie within",
    "temperature_not_below.toml": "temperature.min_c: must be below",
    "corner_process.toml": "corner[1].process: must be one of",
    "corner_duplicate.toml": "corner[2].name: repeats",
    "corner_no_tt.toml": "corner: needs a corner named tt",
    "corner_vdd.toml": "corner[1].vdd: must lie within",
    "corner_temperature.toml": "corner[2].temp_c: must lie within",
    "cr_step_over_range.toml": "bridge.cr_step_pf: must not exceed",
    "cr_step_zero.toml": "bridge.cr_step_pf: must be positive",
    "cr_step_negative.toml": "bridge.cr_step_pf: must be positive",
    "cr_max_fraction.toml": "bridge.cr_max_pf: must be a whole number",
    "cs_min_not_below.toml": "bridge.cs_min_pf: must be below",
    "parasitic_negative.toml": "bridge.cp1_pf: must not be negative",
    "limit_zero.toml": "limits.leakage_nw_max: must be positive",
    "budget_negative.toml": "budget.dnl_sigma_lsb: must be positive",
    "comparator_noise_at_limit.toml": "budget.comparator_noise_lsb: must be below",
}


def test_every_case_listed():
    assert sorted(path.name for path in CASES.glob("*.toml")) == sorted(CASE_KEYS)


@pytest.mark.parametrize("name, key", CASE_KEYS.items())
def test_bad_case(tmp_path, name, key):
    path = write_spec(tmp_path, name, (CASES / name).read_text())
    with pytest.raises(SpecError) as error:
        load_spec(path)
    assert str(error.value).startswith(f"{path}: ")
    assert key in str(error.value)


def test_missing_table(tmp_path):
    path = write_spec(tmp_path, "no_budget.toml", "", drop=["budget"])
    with pytest.raises(SpecError, match="no_budget.toml: budget: required table is missing"):
        load_spec(path)


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="absent.toml: cannot read the file"):
        load_spec(tmp_path / "absent.toml")
