import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from mobile_bridge.check import octet as octet_check
from mobile_bridge.kit import load_kit
from mobile_bridge.layout.cdac import cdac_layout
from mobile_bridge.netlist.cdac import SIDES, bottom_net, cdac_circuit, cdac_ports
from mobile_bridge.netlist.circuit import Mim, Mos
from mobile_bridge.sizing import cdac, dac
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cdc.toml"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizing(spec, kit):
    return size_block(spec, kit).cdac


def with_adc(spec, **changes):
    return replace(spec, adc=replace(spec.adc, **changes))


# ELEMENTS

def test_ten_bits_with_three_thermometer_bits():
    weights = cdac.element_weights(10, 3)
    assert weights == [(f"T{index}", 128) for index in range(1, 8)] + [
        ("B6", 64), ("B5", 32), ("B4", 16), ("B3", 8), ("B2", 4), ("B1", 2), ("B0", 1), ("DUMMY", 1)]
    assert sum(weight for _, weight in weights) == 1024


@pytest.mark.parametrize("bits, thermometer, expected", [
    (4, 1, [("T1", 8), ("B2", 4), ("B1", 2), ("B0", 1), ("DUMMY", 1)]),
    (1, 0, [("B0", 1), ("DUMMY", 1)]),
    (3, 2, [("T1", 2), ("T2", 2), ("T3", 2), ("B0", 1), ("DUMMY", 1)]),
])
def test_small_arrays_by_hand(bits, thermometer, expected):
    assert cdac.element_weights(bits, thermometer) == expected
    assert sum(weight for _, weight in expected) == 2 ** bits


def test_octets_from_eight_units_up(sizing):
    tiles = {element.name: (element.tile, element.tiles) for element in sizing.elements}
    assert tiles["T1"] == ("octet", 16) and tiles["B6"] == ("octet", 8) and tiles["B3"] == ("octet", 1)
    assert tiles["B2"] == ("unit", 4) and tiles["B0"] == ("unit", 1) and tiles["DUMMY"] == ("unit", 1)
    octets = sum(count for tile, count in tiles.values() if tile == "octet")
    units = sum(count for tile, count in tiles.values() if tile == "unit")
    assert (octets, units) == (127, 8)


# OCTET

def test_the_default_octet_comes_from_the_extraction_table(sizing):
    octet = sizing.octet
    assert octet.source == "extracted"
    rows = cdac.read_octet_table()
    row = next(row for row in rows if row["unit_um"] == 1.15)
    assert (octet.w_um, octet.l_um) == (row["octet_w_um"], row["octet_l_um"])
    assert octet.octet_tile_ff / (8 * octet.unit_tile_ff) - 1 == pytest.approx(0, abs=0.001)


def test_a_unit_the_table_lacks_takes_the_model(kit, spec, tmp_path):
    table = tmp_path / "octet.toml"
    table.write_text("[[octet]]\nkit = \"ihp-sg13g2\"\nunit_um = 2.0\noctet_w_um = 5.0\noctet_l_um = 5.0\n"
                     "unit_tile_ff = 6.0\noctet_tile_ff = 48.0\nunit_end_ff = 0.1\noctet_end_ff = 0.1\n")
    unit = dac.unit_capacitor(spec, kit)
    sized = cdac.size_cdac(spec, kit, unit, table)
    assert sized.octet.source == "model"

    # 8 x 2.16775 fF = 17.342 fF: 1.5 s^2 + 0.16 s = 17.342, s = 3.3478 um, up to 3.35 on the centred grid
    assert sized.octet.w_um == sized.octet.l_um == 3.35
    assert all(element.first_l in (3.35, 1.15) for element in sized.elements)


@pytest.mark.parametrize("text", ["[[octet]]\nkit = 1\n", "octet = [", "[[octet]]\nunit_um = 1.15\n"])
def test_a_garbled_table_fails(kit, spec, tmp_path, text):
    table = tmp_path / "octet.toml"
    table.write_text(text)
    with pytest.raises(ValueError, match="not an octet table"):
        cdac.size_cdac(spec, kit, dac.unit_capacitor(spec, kit), table)


def test_an_octet_column_is_trimmed_by_its_ends(kit, sizing):
    # 0.0657 fF / (1.5 fF/um2 x 3.35 um + 0.08 fF/um) = 12.9 nm, three 5 nm steps
    octet = sizing.octet
    slope = 1.5 * octet.w_um + 0.08
    assert octet.octet_end_ff / slope == pytest.approx(0.0129, abs=0.0002)
    assert sizing.element("T1").first_l == pytest.approx(octet.l_um - 0.015, abs=1e-9)
    assert sizing.element("B2").first_l == 1.15


# DRIVERS

def test_time_constant_by_hand(sizing):
    # 6 ns over 1.5 ln(512 / 0.25)
    assert sizing.time_constant == pytest.approx(6e-9 / (1.5 * math.log(2048)), rel=1e-12)


def test_every_driver_meets_the_time_constant(spec, kit, sizing):
    ccore = dac.core_capacitance(spec, sizing.unit)
    for element in sizing.elements:
        if not element.driver:
            continue
        load = element.weight * ccore / 1024 * (1 + cdac.BOTTOM_PLATE_SHARE)
        for ohm_um, width, fingers in ((cdac.DRIVER_N_OHM_UM, element.driver.n_w, element.driver.n_fingers),
                                       (cdac.DRIVER_P_OHM_UM, element.driver.p_w, element.driver.p_fingers)):
            assert ohm_um / width * load <= sizing.time_constant * (1 + 1e-9)
            narrower = width - 0.01 * fingers
            if narrower / fingers >= kit.narrowest_finger:
                assert ohm_um / narrower * load > sizing.time_constant


def test_a_thermometer_driver_by_hand(sizing):
    # 128 x 2.6637 pF / 1024 x 1.05 = 349.6 fF; 1137 ohm um x 349.6 fF / 0.5246 ns = 0.758 um, 1.942 um
    driver = sizing.element("T1").driver
    assert (driver.n_w, driver.p_w, driver.n_fingers, driver.p_fingers) == (0.76, 1.95, 1, 1)


# ATTENUATION

def test_attenuators_are_ccore_and_twice_ccore(spec, kit, sizing):
    ccore = dac.core_capacitance(spec, sizing.unit)
    assert [(item.multiple, item.select) for item in sizing.attenuators] == [(1, "SENS_SEL0"), (2, "SENS_SEL1")]
    for item in sizing.attenuators:
        assert item.capacitance == pytest.approx(item.multiple * ccore)
        drawn = item.mims * kit.mim_capacitance(item.mim_w, item.mim_l)
        assert drawn == pytest.approx(item.capacitance, rel=0.002)
        assert item.mim_w * item.mim_l <= kit.rule("MIM.g")


def test_a_switch_by_hand(spec, sizing):
    # 2 Ccore against the 2 Ccore of the rest at 4x: Ccore in series, 1137 ohm um x 2.664 pF / 0.5246 ns
    # = 5.774 um, in three fingers of 1.93 um
    switch = next(item for item in sizing.attenuators if item.multiple == 2)
    assert (switch.switch_w, switch.switch_fingers) == (5.79, 3)


@pytest.mark.parametrize("sensitivities, multiples", [
    ((1,), []), ((1, 2), [1]), ((1, 3), [2]), ((4,), [1, 2]), ((1, 2, 3, 4), [1, 2])])
def test_attenuators_follow_the_sensitivities(spec, kit, sensitivities, multiples):
    sized = size_block(with_adc(spec, sensitivities=sensitivities), kit).cdac
    assert [item.multiple for item in sized.attenuators] == multiples


# NETLIST

def test_ports(sizing):
    ports = cdac_ports(sizing)
    assert ports[:2] == ("TOPP", "TOPN") and ports[-2:] == ("VDDA", "VSS")
    assert "T1_P" in ports and "B0_N" in ports and "SENS_SEL1" in ports
    assert "DUMMY_P" not in ports
    assert len(ports) == 2 + 2 * 14 + 2 + 2


def test_every_element_is_its_own_column_of_mims(sizing):
    circuit = cdac_circuit(sizing)
    for side in SIDES:
        mims = [device for device in circuit.devices if isinstance(device, Mim) and device.top == f"TOP{side}"]
        assert len([mim for mim in mims if not mim.name.startswith("attenuation")]) == 135
        for element in sizing.elements:
            bottom = bottom_net(element.name, side) if element.driver else "VSS"
            mine = [mim for mim in mims if mim.name.startswith(f"{element.name.lower()}_{side.lower()}_")]
            assert len(mine) == element.tiles
            assert {mim.bottom for mim in mine} == {bottom}
            assert mine[0].l == element.first_l


def test_each_driver_swings_its_bottom_plate_between_the_rails(sizing):
    circuit = cdac_circuit(sizing)
    for side in SIDES:
        for element in sizing.elements:
            if not element.driver:
                continue
            name = element.name.lower()
            up = circuit.device(f"drive_{name}_{side.lower()}_up")
            down = circuit.device(f"drive_{name}_{side.lower()}_down")
            assert (up.kind, up.source, up.drain, up.gate) == ("pmos", "VDDA", bottom_net(element.name, side),
                                                               f"{element.name}_{side}")
            assert (down.kind, down.source, down.drain, down.gate) == ("nmos", "VSS", up.drain, up.gate)


def test_no_multiplier_in_the_netlist(sizing):
    assert " m=" not in cdac_circuit(sizing).spice()


# LAYOUT

@pytest.fixture(scope="module")
def flat(kit, sizing):
    layout = cdac_layout(sizing, kit)
    cell = layout.cell("cdac")
    cell.flatten(-1, True)
    yield layout, cell


def region(layout, cell, kit, layer, purpose="drawing"):
    index = layout.find_layer(*kit.layer(layer, purpose))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def test_no_bottom_plate_runs_under_another_elements_strap(kit, sizing, flat):
    layout, cell = flat
    plates = region(layout, cell, kit, "Metal5")
    mims = region(layout, cell, kit, "MIM")
    top = region(layout, cell, kit, "TopMetal1")
    strap = round(cdac.STRAP_UM * 1000)
    widest = round(sizing.octet.w_um * 1000)
    checked = 0
    for plate in plates.each():
        inside = [mim for mim in mims.each() if db.Region(plate).interacting(db.Region(mim)).count()]
        inside = [mim for mim in inside if mim.bbox().width() <= widest]
        if not inside:
            continue
        centres = {mim.bbox().center().x for mim in inside}
        assert len(centres) == 1, "one column of MIMs a bottom plate"
        centre = centres.pop()
        over = (top & db.Region(plate)).bbox()
        assert centre - strap // 2 <= over.left and over.right <= centre + strap // 2
        checked += 1
    assert checked == 2 * sum(1 for element in sizing.elements if element.driver) + 2


def test_the_sides_mirror_each_other(kit, flat):
    layout, cell = flat
    boundary = region(layout, cell, kit, "prBoundary").bbox()
    mirror = db.Trans(db.Trans.M90, boundary.left + boundary.right, 0)
    for layer in ("MIM", "Metal5", "TopMetal1", "Activ", "GatPoly"):
        shapes = region(layout, cell, kit, layer)
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layer


def test_every_port_has_a_labelled_pin(kit, sizing, flat):
    layout, cell = flat
    labels = set()
    for metal in ("Metal2", "Metal3", "Metal4", "TopMetal1"):
        index = layout.find_layer(*kit.layer(metal, "pin"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(cdac_ports(sizing))


# EXTRACTION

@pytest.fixture(scope="module")
def extracted(kit, sizing):
    # signoff's own extraction of the built cell, the netlist that its benches simulate
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the cdac cannot be extracted")
    run = subprocess.run(["signoff", "extract", "signoff/cdc.toml", "cdac"], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return octet_check.element_capacitances(kit, EXTRACTED.read_text(), sizing)


def test_each_extracted_element_holds_its_sizing(kit, sizing, extracted):
    for element in sizing.elements:
        if not element.driver:
            continue
        expected = sizing.capacitance(kit, element)
        for side in SIDES:
            mim, wiring = extracted[(element.name, side)]
            assert mim + wiring == pytest.approx(expected, rel=0.01), f"{element.name}_{side}"


def test_extracted_weights_keep_their_ratios(kit, sizing, extracted):
    # Against the unit tile, an octet column holds its weight within the octet match and 0.01 LSB of
    # trim; a unit column carries its ends, 0.03 LSB.
    unit = sizing.octet.unit_tile_ff * 1e-15
    for element in sizing.elements:
        if not element.driver:
            continue
        allowed = octet_check.TOLERANCE * element.weight + 0.01 if element.tile == "octet" else 0.05
        for side in SIDES:
            error = sum(extracted[(element.name, side)]) / unit - element.weight
            assert abs(error) < allowed, f"{element.name}_{side}: {error:+.4f}"


def test_a_half_scale_step_settles_in_time(kit, sizing, extracted, tmp_path):
    # P side from code 0 to 512 at 4x on the extracted cell at slow_hot, where the MIMs are 10 % up
    for name, source in (("dac_settling.sp", ROOT / "benches" / "review" / "dac_settling.sp"),
                         ("corner.spice", ROOT / "benches" / "review" / "corners" / "slow_hot.spice"),
                         ("cdac.spice", EXTRACTED),
                         (".spiceinit", kit.root / "libs.tech" / "ngspice" / ".spiceinit")):
        shutil.copy(source, tmp_path / name)
    with open(tmp_path / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "dac_settling.sp"], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=600)
    figures = dict(re.findall(r"^(step_lsb|settle_s) = (\S+)$", run.stdout, re.M))
    assert set(figures) == {"step_lsb", "settle_s"}, run.stdout[-2000:] + run.stderr[-2000:]
    step, settle = float(figures["step_lsb"]), float(figures["settle_s"])

    # By hand, one pole of the sized time constant, 10 % slower: tau x 1.1 x ln(step / 0.25 LSB)
    hand = sizing.time_constant * 1.1 * math.log(step / cdac.SETTLING_ERROR_LSB)
    assert 200 < step < 256
    assert settle <= cdac.SETTLING
    assert hand / 2 < settle < 2 * hand
