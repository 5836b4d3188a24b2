from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from mobile_bridge.check import octet
from mobile_bridge.check.octet import CheckError, Fit, Match
from mobile_bridge.kit import load_kit
from mobile_bridge.sizing import cdac, dac
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cdc.toml"
GDS = ROOT / "build" / "gds" / "cdac.gds"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def small(kit):
    # four bits with one thermometer bit: T1 of one octet, then B2, B1, B0 and the dummy of units
    spec = load_spec(SPEC)
    spec = replace(spec, adc=replace(spec.adc, bits=4, thermometer_bits=1))
    return cdac.size_cdac(spec, kit, dac.unit_capacitor(spec, kit))


def netlist(small, extra=""):
    octet_w, octet_l = small.tile_size("octet")
    lines = [".subckt cdac TOPP TOPN T1_P B2_P B1_P B0_P T1_N B2_N B1_N B0_N VDDA VSS"]
    for side in ("P", "N"):
        for name, tiles, w, l in (("T1", 1, octet_w, octet_l), ("B2", 4, 1.15, 1.15), ("B1", 2, 1.15, 1.15),
                                  ("B0", 1, 1.15, 1.15)):
            bottom = f"a_{name}_{side}#"
            lines.append(f"X{name}{side}n VSS {name}_{side} {bottom} VSS sg13_lv_nmos w=0.3u l=0.13u")
            lines.append(f"X{name}{side}p {bottom} {name}_{side} VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u")
            for index in range(tiles):
                lines.append(f"X{name}{side}{index} TOP{side} {bottom} cap_cmim l={l}u w={w}u")
            lines.append(f"C{name}{side}a TOP{side} {bottom} 0.1f")
            lines.append(f"C{name}{side}b {bottom} TOP{side} {tiles * 0.2}f")
            lines.append(f"C{name}{side}c {bottom} VSS 5f")
        lines.append(f"XD{side} TOP{side} VSS cap_cmim l=1.15u w=1.15u")
    return "\n".join(lines) + "\n" + extra + ".ends\n"


# NETLIST READING

def test_elements_by_hand(kit, small):
    found = octet.element_capacitances(kit, netlist(small), small)
    assert set(found) == {(name, side) for name in ("T1", "B2", "B1", "B0") for side in ("P", "N")}
    mim, wiring = found[("B2", "N")]
    assert mim == pytest.approx(4 * kit.mim_capacitance(1.15, 1.15))

    # 0.1 fF one way round and 0.8 fF the other; the 5 fF to VSS is no part of the element
    assert wiring == pytest.approx(0.9e-15)


def test_drain_and_source_either_way_round(kit, small):
    text = netlist(small).replace("XT1Pn VSS T1_P a_T1_P# VSS", "XT1Pn a_T1_P# T1_P VSS VSS")
    assert octet.element_capacitances(kit, text, small) == octet.element_capacitances(kit, netlist(small), small)


def test_a_missing_driver_fails(kit, small):
    text = "\n".join(line for line in netlist(small).splitlines() if not line.startswith("XB1Nn"))
    with pytest.raises(CheckError, match="no driver found for B1_N"):
        octet.element_capacitances(kit, text, small)


def test_a_mim_on_the_other_side_fails(kit, small):
    text = netlist(small).replace("XB0P0 TOPP", "XB0P0 TOPN")
    with pytest.raises(CheckError, match="B0_P has its top plate on TOPN"):
        octet.element_capacitances(kit, text, small)


@pytest.mark.parametrize("line, wanted", [
    ("CX TOPP a_B0_P# 0.1q\n", "capacitance 0.1q"),
    ("CX TOPP a_B0_P#\n", "capacitor line"),
    ("XB0P9 TOPP a_B0_P# cap_cmim w=1.15u\n", "MIM line"),
])
def test_a_garbled_line_fails(kit, small, line, wanted):
    with pytest.raises(CheckError, match=wanted):
        octet.element_capacitances(kit, netlist(small, line), small)


@pytest.mark.parametrize("text, value", [("0.3f", 0.3e-15), ("1.5e-15", 1.5e-15), ("2p", 2e-12), ("7.1aF", 7.1e-18)])
def test_capacitance_units(text, value):
    assert octet.farads(text) == pytest.approx(value)


# FIT

def test_tile_and_ends_by_hand(kit, small):
    # units: 1, 2 and 4 tiles with 0.3, 0.5 and 0.9 fF of wiring are 0.2 fF a tile and 0.1 fF of ends
    found = {("B0", side): (0.0, 0.3e-15) for side in ("P", "N")}
    found.update({("B1", side): (0.0, 0.5e-15) for side in ("P", "N")})
    found.update({("B2", side): (0.0, 0.9e-15) for side in ("P", "N")})
    fitted = octet.fit(kit, small, found, "unit")
    assert fitted.tile == pytest.approx(kit.mim_capacitance(1.15, 1.15) + 0.2e-15)
    assert fitted.end == pytest.approx(0.1e-15)


def test_one_column_length_cannot_be_fitted(kit, small):
    found = {("T1", side): (0.0, 0.3e-15) for side in ("P", "N")}
    with pytest.raises(CheckError, match="fewer than two lengths"):
        octet.fit(kit, small, found, "octet")


# MATCH

def match(ratio):
    unit = Fit(tile=2.4e-15, end=0.0, points=())
    return Match(unit_um=1.15, octet_w_um=3.35, octet_l_um=3.67, unit=unit,
                 octet=Fit(tile=8 * 2.4e-15 * ratio, end=0.0, points=()), steps=())


@pytest.mark.parametrize("ratio, passed", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_a_match_just_past_a_tenth_of_a_percent_fails(ratio, passed):
    assert match(ratio).passed is passed


# TABLE

def test_the_table_is_written_and_read_back(kit, tmp_path):
    path = tmp_path / "octet.toml"
    path.write_text(octet.HEADER.format(spec="old") + "\n[[octet]]\nkit = \"ihp-sg13g2\"\nunit_um = 2.0\n"
                    "octet_w_um = 5.0\noctet_l_um = 5.0\nunit_tile_ff = 6.0\noctet_tile_ff = 48.0\n"
                    "unit_end_ff = 0.1\noctet_end_ff = 0.1\n")
    octet.write_table(match(1.0), kit, path, "specs/cdc.toml")
    octet.write_table(match(1.0005), kit, path, "specs/cdc.toml")
    assert path.read_text().startswith("# generated by mobile-bridge check specs/cdc.toml")
    rows = cdac.read_octet_table(path)
    assert [row["unit_um"] for row in rows] == [1.15, 2.0]
    assert rows[0]["octet_tile_ff"] == pytest.approx(8 * 2.4 * 1.0005)


# RESULT

def test_the_built_dac_keeps_the_table(kit):
    # The octet in the table, as built by make, extracted again: eight units still equal one octet
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing; make builds it")
    layout = db.Layout()
    layout.read(str(GDS))
    spec = load_spec(SPEC)
    sizing = cdac.size_cdac(spec, kit, dac.unit_capacitor(spec, kit))
    found = octet.element_capacitances(kit, octet.extract(kit, layout, "cdac", ROOT / "build" / "octet"), sizing)
    unit = octet.fit(kit, sizing, found, "unit")
    octets = octet.fit(kit, sizing, found, "octet")
    assert octets.tile / (8 * unit.tile) - 1 == pytest.approx(0, abs=octet.TOLERANCE)
    assert unit.tile == pytest.approx(sizing.octet.unit_tile_ff * 1e-15, rel=0.002)
    assert octets.tile == pytest.approx(sizing.octet.octet_tile_ff * 1e-15, rel=0.002)
