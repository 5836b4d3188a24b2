import os
import re
import subprocess
from pathlib import Path

import pytest

from mobile_bridge.netlist.circuit import Circuit
from mobile_bridge.netlist.sar_logic import SLICE_PORTS, head_circuit, sar_logic_circuit, slice_circuit
from mobile_bridge.sizing.sar_logic import GATES

SUPPLY = 1.2
LEVEL = re.compile(r"^level_(\w+) = (\S+)$", flags=re.M)


def units_from_n_side(levels, index):
    return sum(levels[f"x{index}_t{k}_n"] < SUPPLY / 2 for k in range(1, 8))


def run(folder, kit, text):
    (folder / ".spiceinit").write_text((kit.root / "libs.tech/ngspice/.spiceinit").read_text()
                                       + "set num_threads=1\n")
    (folder / "probe.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in LEVEL.findall(result.stdout)}


# THERMOMETER DECODER

DECODER = ("count", "low_pair", "low_any", "mirror")


def decoder_circuit():
    """The head's thermometer decoder alone, its gates as the head draws them."""
    head = head_circuit(GATES)
    devices = tuple(device for device in head.devices if device.name.startswith(DECODER))
    outputs = tuple(f"T{k}_{side}" for side in ("N", "P") for k in range(1, 8))
    return Circuit("decoder", ("BIT9", "BIT8", "BIT7") + outputs + ("VDDA", "VSS"), devices)


@pytest.fixture(scope="module")
def decoded(kit, tmp_path_factory):
    """The T outputs of eight decoders, each with the top three bits at one count, at the operating point."""
    decoder = decoder_circuit()
    lines = ["* thermometer decoder at each count", ".lib cornerMOSlv.lib mos_tt", decoder.spice(),
             f"vdd VDDA 0 {SUPPLY}", "vlow LOW 0 0"]
    probes = []
    for count in range(8):
        bits = {"BIT9": count >> 2 & 1, "BIT8": count >> 1 & 1, "BIT7": count & 1}
        nets = []
        for port in decoder.ports:
            if port in bits:
                nets.append("VDDA" if bits[port] else "LOW")
            elif port in ("VDDA", "VSS"):
                nets.append(port.replace("VSS", "0"))
            else:
                nets.append(f"c{count}_{port.lower()}")
        lines.append(f"x{count} {' '.join(nets)} decoder")
        probes += [f"c{count}_t{k}_{side}" for k in range(1, 8) for side in ("n", "p")]
    lines += [".control", "op"] + [f'echo "level_{net.replace("c", "x", 1)} = $&v({net})"' for net in probes]
    lines += [".endc", ".end"]
    return run(tmp_path_factory.mktemp("decoder"), kit, "\n".join(lines) + "\n")


def test_the_decoder_holds_every_gate_of_the_head():
    # Nothing else in the head reads or drives the T nets
    head = head_circuit(GATES)
    others = [device for device in head.devices if not device.name.startswith(DECODER)]
    assert not any(net.startswith("T") and net[1].isdigit() for device in others for net in device.terminals.values())


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("count", range(8))
def test_the_n_side_counts_the_top_bits(decoded, count):
    assert units_from_n_side(decoded, count) == count
    # Elements rise in order, the lowest first
    assert all((decoded[f"x{count}_t{k}_n"] < SUPPLY / 2) == (k <= count) for k in range(1, 8))


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("count", range(8))
def test_the_p_side_mirrors_the_n_side(decoded, count):
    for k in range(1, 8):
        assert (decoded[f"x{count}_t{8 - k}_p"] > SUPPLY / 2) == (decoded[f"x{count}_t{k}_n"] < SUPPLY / 2)


# MID CODE

@pytest.fixture(scope="module")
def loaded(kit, tmp_path_factory):
    """Two slices under RST, the first with FIRST high and the other with it low."""
    cell = slice_circuit(GATES)
    lines = ["* mid code under reset", ".lib cornerMOSlv.lib mos_tt", cell.spice(), f"vdd VDDA 0 {SUPPLY}",
             "vlow LOW 0 0"]
    for name, first in (("first", "VDDA"), ("other", "LOW")):
        nets = {"FIRST": first, "RST": "VDDA", "VDDA": "VDDA", "VDDL": "VDDA", "AWAKE": "VDDA", "VSS": "0",
                "E": "LOW", "ADVD": "LOW", "ADVDB": "VDDA", "CLR0": "LOW", "CLR0DB": "VDDA"}
        lines.append(f"x{name} " + " ".join(nets.get(port, f"{name}_{port.lower()}") for port in SLICE_PORTS)
                     + " sar_slice")
    lines += [".control", "op"]
    lines += [f'echo "level_{name}_{port} = $&v({name}_{port})"' for name in ("first", "other")
              for port in ("d", "bp", "bn", "dn")]
    lines += [".endc", ".end"]
    return run(tmp_path_factory.mktemp("mid"), kit, "\n".join(lines) + "\n")


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("name, bit", [("first", 1), ("other", 0)])
def test_reset_loads_mid_code(loaded, name, bit):
    assert (loaded[f"{name}_d"] > SUPPLY / 2) == bool(bit)
    assert (loaded[f"{name}_bp"] > SUPPLY / 2) == bool(bit)
    assert (loaded[f"{name}_bn"] > SUPPLY / 2) == (not bit)
    assert loaded[f"{name}_dn"] < SUPPLY / 2


# HIERARCHY

def test_ten_slices_and_no_m_on_own_cells():
    text = sar_logic_circuit(GATES).spice()
    assert len(re.findall(r"^xslice\d+ ", text, flags=re.M | re.I)) == 10
    assert not re.search(r"^x\S+ .* m=", text, flags=re.M | re.I)
