import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.netlist.circuit import Circuit
from mobile_bridge.netlist.comparator import comparator_circuit
from mobile_bridge.sizing import bridge
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]

# Pair current while the top plates are sampled, as a share of what the pair draws integrating.
# What is left is junction leakage of the source diffusions, with no channel current, since the
# held tail and the cleared DP and DN leave no voltage across the pair.
SHARE = 1e-3

CORNERS = {"tt": ("mos_tt", 27.0, 1.2), "slow_hot": ("mos_ss", 125.0, 1.08)}

@pytest.fixture(scope="module")
def block():
    spec = load_spec(ROOT / "specs" / "cdc.toml")
    return spec, size_block(spec, load_kit())


def probe(devices):
    """The comparator with both pair sources on PAIRS, fed from TAIL through VPAIR."""
    circuit = comparator_circuit(devices)
    moved = tuple(replace(device, source="PAIRS") if device.name in ("pair_p", "pair_n") else device
                  for device in circuit.devices)
    text = Circuit(circuit.name, circuit.ports, moved).spice()
    return text.replace(".ends", "VPAIR TAIL PAIRS 0\n.ends")


def pair_current(folder, devices, corner, vcm):
    models, temp, vdd = CORNERS[corner]
    kit = load_kit()
    (folder / ".spiceinit").write_text((kit.root / "libs.tech/ngspice/.spiceinit").read_text()
                                       + "set num_threads=1\n")
    (folder / "probe.spice").write_text(probe(devices))
    (folder / "hold.sp").write_text(f"""* pair current with the tail held at VSS
.lib cornerMOSlv.lib {models}
.lib cornerCAP.lib cap_typ
.temp {temp}
.include probe.spice
vdd vdda 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vclk clk 0 0
vhold hold 0 {vdd}
x1 inp inn clk hold outp outn ready vdda 0 comparator
.control
op
let pair = i(v.x1.vpair)
let tail = v(x1.tail)
echo "pair_current = $&pair"
echo "tail_voltage = $&tail"
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(pair_current|tail_voltage) = (\S+)$", result.stdout, flags=re.M))
    assert set(figures) == {"pair_current", "tail_voltage"}, result.stdout
    return float(figures["pair_current"]), float(figures["tail_voltage"])


def test_probe_keeps_the_devices(block):
    devices = block[1].comparator.devices
    text = probe(devices)
    assert text.count("sg13_lv_") == comparator_circuit(devices).spice().count("sg13_lv_")
    assert re.search(r"^XMpair_p DP INP PAIRS VDDA ", text, flags=re.M)
    assert re.search(r"^XMpair_n DN INN PAIRS VDDA ", text, flags=re.M)


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_held_pair_draws_no_current(tmp_path, block, corner, end):
    spec, sizing = block
    vdd = CORNERS[corner][2]
    ccore = sizing.comparator.ccore
    if end == "lowest":
        vcm = bridge.lowest_common_mode(spec, max(spec.adc.sensitivities) * ccore, vdd).vcm
    else:
        vcm = bridge.highest_common_mode(spec, min(spec.adc.sensitivities) * ccore, vdd).vcm
    current, tail = pair_current(tmp_path, sizing.comparator.devices, corner, vcm)
    assert abs(current) < SHARE * sizing.comparator.tail_current
    assert abs(tail) < 1e-3
