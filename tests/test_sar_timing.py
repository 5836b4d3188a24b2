import math
from pathlib import Path

import pytest

from mobile_bridge.sizing import sar_logic
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

from merge import write_spec

DEFAULT = Path(__file__).parents[1] / "specs" / "cdc.toml"
CASES = Path(__file__).parent / "cases" / "range"

# HAND CALCULATION
# The delay deck's figures at the two capacitors, 2 and 8 um wide, written out
SLOW_COLD = (5.56852, 18.3251)
SLOW_HOT = (8.5418, 29.0873)


def width(delays, target_ns):
    small, large = delays
    return 2 + (target_ns - small) * 6 / (large - small)


@pytest.fixture(scope="module")
def block(kit):
    return size_block(load_spec(DEFAULT), kit)


def test_settling_capacitor_by_hand(block):
    # 12 ns of reset at the slow-cold crossing needs 5.025 um, which the 10 nm grid takes up to 5.03
    assert width(SLOW_COLD, 12) == pytest.approx(5.0250, abs=1e-4)
    assert block.sar_logic.devices.settle_cap_w == pytest.approx(5.03)
    assert block.sar_logic.settle_binding.name == "comparator reset"


def test_timeout_capacitor_by_hand(block):
    # The 18 ns window at slow_hot needs 4.762 um
    assert width(SLOW_HOT, 18) == pytest.approx(4.7621, abs=1e-4)
    assert block.sar_logic.devices.timeout_cap_w == pytest.approx(4.77)


def test_dac_settling_by_hand(block):
    # Half the full scale to a quarter LSB, with the cdac's margin of 1.5
    tau = block.cdac.time_constant
    assert block.sar_logic.dac_settling == pytest.approx(1.5 * tau * math.log(512 / 0.25))
    assert block.sar_logic.dac_settling == pytest.approx(6e-9, rel=1e-6)


def test_settling_delay_at_slow_hot_by_hand(block):
    expected = SLOW_HOT[0] + (SLOW_HOT[1] - SLOW_HOT[0]) * (5.03 - 2) / 6
    assert block.sar_logic.settle_delays()["slow_hot"] == pytest.approx(expected * 1e-9)
    assert expected == pytest.approx(18.92, abs=0.01)


def test_every_timeout_by_hand(block):
    settle = SLOW_HOT[0] + (SLOW_HOT[1] - SLOW_HOT[0]) * (5.03 - 2) / 6
    timeout = SLOW_HOT[0] + (SLOW_HOT[1] - SLOW_HOT[0]) * (4.77 - 2) / 6
    assert block.sar_logic.every_timeout == pytest.approx(10 * (settle + timeout) * 1e-9)
    assert block.sar_logic.every_timeout > block.sar_logic.conversion


@pytest.mark.parametrize("target, expected", [(2.0, 2.0), (2.0000001, 2.01), (7.99999, 8.0)])
def test_width_just_past_a_grid_step(target, expected):
    delay = sar_logic.delay_at("tt", target)
    assert sar_logic.width_for("tt", delay) == pytest.approx(expected)


@pytest.mark.parametrize("reset, binding", [(12e-9, "comparator reset"), (3e-9, "DAC settling")])
def test_the_wider_capacitor_binds_either_way(kit, monkeypatch, reset, binding):
    monkeypatch.setattr(sar_logic, "COMPARATOR_RESET", reset)
    sized = size_block(load_spec(DEFAULT), kit).sar_logic
    assert sized.settle_binding.name == binding
    assert sized.devices.settle_cap_w == max(requirement.cap_w for requirement in sized.settle)


def test_a_short_window_clamps_the_timeout(kit, tmp_path):
    path = write_spec(tmp_path, "short.toml", (CASES / "conversion_shortest.toml").read_text())
    sized = size_block(load_spec(path), kit).sar_logic
    assert sized.timeout.cap_w < kit.narrowest_finger
    assert sized.devices.timeout_cap_w == kit.narrowest_finger
    assert sized.clamped == ("comparator window",)


def test_an_unknown_point_fails():
    with pytest.raises(KeyError):
        sar_logic.delay_at("nokit_point", 2.0)
