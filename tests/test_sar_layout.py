import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.layout.cell import Placement, PlacementError, Row, RoutingError, Slot, Spine, draw_cell
from mobile_bridge.layout.comparator import PINS, comparator_placement, draw_comparator
from mobile_bridge.layout.devices import METALS
from mobile_bridge.layout import sar_logic as sar_layout
from mobile_bridge.layout.lef import write_lef
from mobile_bridge.layout.sar_logic import PINS as SAR_PINS
from mobile_bridge.layout.sar_logic import balanced_split, draw_sar_logic, gate_name, sar_placement, spines
from mobile_bridge.netlist.circuit import Circuit, Mim, Mos
from mobile_bridge.netlist.comparator import comparator_circuit
from mobile_bridge.netlist.sar_logic import BITS, SPINES, foot_circuit, head_circuit, sar_logic_circuit, slice_circuit
from mobile_bridge.sizing.comparator import size_comparator
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

from drawing import new_layout, region

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cdc.toml"


def nm(box):
    return db.Region(box.to_itype(0.001))


def labels(cell, kit):
    found = []
    for metal in METALS:
        index = cell.layout().find_layer(*kit.layer(metal, "pin"))
        if index is not None:
            found += [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]
    return sorted(found)


# TOY CELLS
# A slice hands E down as DN and its bit up a bus that steps one column right in each cell, as the
# SAR logic does; the head has other devices and other nets in the same columns.

def toy_slice():
    return Circuit("toy_slice", ("E", "DN", "BP", "J1", "J2", "FIRST", "VDDL", "VDDA", "VSS"), (
        Mos("pass_n", "nmos", "DN", "E", "VSS", "VSS", 1.0, 0.13),
        Mos("pass_p", "pmos", "DN", "E", "VDDL", "VDDA", 1.0, 0.13),
        Mos("bit_n", "nmos", "BP", "FIRST", "VSS", "VSS", 1.0, 0.13),
        Mos("bit_p", "pmos", "BP", "FIRST", "VDDA", "VDDA", 1.0, 0.13),
    ), feedthroughs=("J1", "J2"))


def toy_head():
    return Circuit("toy_head", ("BIT9", "BIT8", "RUN", "VDDL", "VDDA", "VSS"), (
        Mos("run_n", "nmos", "RUN", "BIT9", "VSS", "VSS", 2.0, 0.13, 2),
        Mos("run_p", "pmos", "RUN", "BIT9", "VDDL", "VDDA", 4.0, 0.13, 4),
        Mos("load_n", "nmos", "RUN", "BIT8", "VSS", "VSS", 1.0, 0.13),
    ))


ROWS = {
    "toy_slice": (Row(right=(Slot("pass_n"), Slot("bit_n"))), Row(right=(Slot("pass_p"), Slot("bit_p")))),
    "toy_head": (Row(right=(Slot("run_n"), Slot("load_n"))), Row(right=(Slot("run_p"),))),
}

SLICE_SPINES = (Spine("VSS", "VSS"), Spine("VDDA", "VDDA"), Spine("VDDL", "VDDL"), Spine("E", "DN"),
                Spine("FIRST", "VSS"), Spine("BP", "J1"), Spine("J1", "J2"), Spine("J2", None))
HEAD_SPINES = (Spine("VSS", "VSS"), Spine("VDDA", "VDDA"), Spine(None, "VDDL"), Spine(None, "RUN"),
               Spine(None, "VDDA"), Spine(None, "BIT9"), Spine(None, "BIT8"), Spine(None, None))


def draw(kit, circuit, spines, **rows):
    nmos, pmos = ROWS[circuit.name]
    placement = Placement(nmos=rows.get("nmos", nmos), pmos=rows.get("pmos", pmos), spines=spines)
    layout = new_layout()
    return layout, draw_cell(layout, kit, circuit, placement)


@pytest.fixture(scope="module")
def slice_cell(kit):
    layout, drawn = draw(kit, toy_slice(), SLICE_SPINES)
    yield drawn


def pieces(drawn, kit, index):
    """Metal5 pieces in a spine column, lowest first."""
    column = nm(drawn.spines[index])
    metal5 = region(drawn.cell, kit, "Metal5") & column
    return sorted((polygon.bbox().to_dtype(0.001) for polygon in metal5.each()), key=lambda box: box.bottom)


def full_height(drawn, box):
    return box.bottom == 0 and box.top == pytest.approx(drawn.boundary.top)


# SPINES

def test_toy_with_spines_draws_with_every_pin(kit, slice_cell):
    assert labels(slice_cell.cell, kit) == sorted(toy_slice().ports)
    assert len(slice_cell.spines) == len(SLICE_SPINES)
    for box in slice_cell.spines:
        assert full_height(slice_cell, box)
    for index in range(slice_cell.cell.layout().layers()):
        assert slice_cell.boundary.contains(slice_cell.cell.dbbox_per_layer(index).p1)
        assert slice_cell.boundary.contains(slice_cell.cell.dbbox_per_layer(index).p2)


def test_columns_sit_at_one_x_in_two_cells(kit, slice_cell):
    _, head = draw(kit, toy_head(), HEAD_SPINES)
    assert head.boundary.width() != pytest.approx(slice_cell.boundary.width())
    assert [(box.left, box.right) for box in head.spines] == [(box.left, box.right) for box in slice_cell.spines]

    # The head's bottom pieces meet the slice's top pieces where both carry a net
    for index, spine in enumerate(HEAD_SPINES):
        if spine.bottom is not None:
            assert pieces(head, kit, index)[0].bottom == 0, index
            assert pieces(slice_cell, kit, index)[-1].top == pytest.approx(slice_cell.boundary.top), index


def test_power_columns_are_wider_and_full_height(kit, slice_cell):
    widths = [round(box.width(), 3) for box in slice_cell.spines]
    assert widths == [0.8, 0.8] + [0.2] * 6
    for index in (0, 1, 2):
        found = pieces(slice_cell, kit, index)
        assert len(found) == 1 and full_height(slice_cell, found[0]), index


def test_columns_keep_the_metal5_spaces(kit, slice_cell):
    # Wide space beside a power column, least space between two narrow ones, and half a wide
    # space from the boundary
    gaps = [round(right.left - left.right, 3) for left, right in zip(slice_cell.spines, slice_cell.spines[1:])]
    assert gaps == [kit.rule("M5.e"), kit.rule("M5.e")] + [kit.rule("M5.b")] * 5
    assert slice_cell.spines[0].left == pytest.approx(kit.rule("M5.e") / 2)


def test_margin_holds_only_the_spines_and_the_rails(kit, slice_cell):
    last = slice_cell.spines[-1]
    assert min(part.bbox.left for part in slice_cell.parts) >= last.right + kit.rule("M5.b")
    margin = nm(db.DBox(0, 0, last.right, slice_cell.boundary.top))
    columns = db.Region()
    for box in slice_cell.spines:
        columns += nm(box)
    assert ((region(slice_cell.cell, kit, "Metal5") & margin) - columns).is_empty()
    assert (region(slice_cell.cell, kit, "GatPoly") & margin).is_empty()


def test_split_column_stops_between_its_tracks(kit, slice_cell):
    # E over DN: E's track lies above DN's, and the two pieces keep Metal5 space between them
    top, bottom = slice_cell.tracks["E"], slice_cell.tracks["DN"]
    assert top.bottom > bottom.top
    lower, upper = pieces(slice_cell, kit, 3)
    assert lower.bottom == 0 and upper.top == pytest.approx(slice_cell.boundary.top)
    assert upper.bottom - lower.top >= kit.rule("M5.b")
    assert lower.top > bottom.center().y and upper.bottom < top.center().y


@pytest.mark.parametrize("upper, lower", [("E", "DN"), ("DN", "E")])
def test_tracks_follow_the_columns_either_way(kit, upper, lower):
    spines = SLICE_SPINES[:3] + (Spine(upper, lower),) + SLICE_SPINES[4:]
    _, drawn = draw(kit, toy_slice(), spines)
    assert drawn.tracks[upper].bottom > drawn.tracks[lower].top


def test_jogs_sort_across_columns(kit, slice_cell):
    # BP over J1 in one column and J1 over J2 in the next
    rows = [slice_cell.tracks[net].center().y for net in ("J2", "J1", "BP")]
    assert rows == sorted(rows) and len(set(rows)) == 3


def test_spine_tracks_reach_their_columns(kit, slice_cell):
    vias = region(slice_cell.cell, kit, "Via4")
    for index, spine in enumerate(SLICE_SPINES):
        for net in {spine.top, spine.bottom} - {None, "VSS", "VDDA"}:
            track, column = slice_cell.tracks[net], slice_cell.spines[index]
            assert track.left <= column.left, (index, net)
            assert not vias.interacting(nm(track & column)).is_empty(), (index, net)


def test_rail_end_meets_its_rail(kit, slice_cell):
    # FIRST over VSS: the lower piece stops at the top of the VSS rail, on one Via3 and one Via4
    _, rail = slice_cell.pins["VSS"]
    lower, upper = pieces(slice_cell, kit, 4)
    assert lower.bottom == 0 and lower.top == pytest.approx(rail.top)
    spot = nm(lower & rail)
    for cut in ("Via3", "Via4"):
        assert (region(slice_cell.cell, kit, cut) & spot).count() == 1, cut


@pytest.mark.parametrize("spines, nets", [
    pytest.param((Spine("E", "DN"), Spine("DN", "E")), "DN, E", id="loop"),
    pytest.param((Spine("BP", "J1"), Spine("J1", "J2"), Spine("J2", "BP")), "BP, J1, J2", id="loop_of_three"),
    pytest.param((Spine("VSS", "FIRST"),), "VSS", id="above_the_ground_rail"),
    pytest.param((Spine("FIRST", "VDDA"),), "FIRST", id="below_the_supply_rail"),
])
def test_order_that_cannot_be_met_raises(kit, spines, nets):
    layout = new_layout()
    placement = Placement(*ROWS["toy_slice"], spines=spines)
    with pytest.raises(RoutingError, match=nets):
        draw_cell(layout, kit, toy_slice(), placement)
    assert list(layout.each_cell()) == []


@pytest.mark.parametrize("spine, message", [
    pytest.param(Spine("BIT9", "BIT9"), "no device or port on its top net BIT9", id="unknown_net"),
    pytest.param(Spine(None, "RUN"), "no device or port on its bottom net RUN", id="unknown_bottom"),
    pytest.param(Spine(3, None), "top net 3 is not a name", id="number"),
    pytest.param(("E", "DN"), "is not a Spine", id="bare_tuple"),
])
def test_bad_spine_is_refused(kit, spine, message):
    layout = new_layout()
    placement = Placement(*ROWS["toy_slice"], spines=(Spine("VSS", "VSS"), spine))
    with pytest.raises(PlacementError, match=f"spine column 1: .*{message}"):
        draw_cell(layout, kit, toy_slice(), placement)
    assert list(layout.each_cell()) == []


def test_mirror_net_on_a_spine_is_refused(kit):
    circuit = Circuit("pair", ("A", "B", "Y", "Z", "VDDA", "VSS"), (
        Mos("down_a", "nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("down_b", "nmos", "Z", "B", "VSS", "VSS", 1.0, 0.13),
        Mos("up_a", "pmos", "Y", "A", "VDDA", "VDDA", 1.0, 0.13),
        Mos("up_b", "pmos", "Z", "B", "VDDA", "VDDA", 1.0, 0.13),
    ), ((("A", "B"),),))
    placement = Placement(nmos=Row(left=(Slot("down_a"),), right=(Slot("down_b", mirror=True),)),
                          pmos=Row(left=(Slot("up_a"),), right=(Slot("up_b", mirror=True),)),
                          spines=(Spine("A", "A"),))
    with pytest.raises(RoutingError, match="A is a mirror or MIM net"):
        draw_cell(new_layout(), kit, circuit, placement)


def test_mim_net_on_a_spine_is_refused(kit):
    circuit = Circuit("hold", ("A", "T", "VDDA", "VSS"), (
        Mos("down", "nmos", "T", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("up", "pmos", "T", "A", "VDDA", "VDDA", 1.0, 0.13),
        Mim("store", "T", "VSS", 5.0, 5.0),
    ))
    placement = Placement(nmos=Row(middle=Slot("down")), pmos=Row(middle=Slot("up")), mims=("store",),
                          spines=(Spine("T", None),))
    with pytest.raises(RoutingError, match="T is a mirror or MIM net"):
        draw_cell(new_layout(), kit, circuit, placement)


@pytest.mark.parametrize("step", [1, 2])
def test_split_column_keeps_its_space_at_either_step(kit, step):
    # One pitch apart would leave 0.12 um between the two pieces, under M5.b, so a step of one
    # puts the two tracks two rows apart
    nmos, pmos = ROWS["toy_slice"]
    placement = Placement(nmos=nmos, pmos=pmos, spines=SLICE_SPINES, track_step=step)
    layout = new_layout()
    drawn = draw_cell(layout, kit, toy_slice(), placement)
    pitch = kit.rule("M3.a") + kit.rule("M3.b")
    assert drawn.tracks["E"].center().y - drawn.tracks["DN"].center().y >= 2 * pitch - 1e-9
    lower, upper = pieces(drawn, kit, 3)
    assert upper.bottom - lower.top >= kit.rule("M5.b")
    assert upper.bottom - lower.top - pitch < kit.rule("M5.b")


def test_one_pitch_step_packs_closer(kit, slice_cell):
    nmos, pmos = ROWS["toy_slice"]
    placement = Placement(nmos=nmos, pmos=pmos, spines=SLICE_SPINES, track_step=1)
    drawn = draw_cell(new_layout(), kit, toy_slice(), placement)
    assert drawn.boundary.height() < slice_cell.boundary.height()


@pytest.mark.parametrize("step", [0, 1.0, True, "1"])
def test_bad_track_step_is_refused(kit, step):
    placement = Placement(*ROWS["toy_slice"], spines=SLICE_SPINES, track_step=step)
    with pytest.raises(PlacementError, match="track_step: .* is not a whole number of pitches of at least 1"):
        draw_cell(new_layout(), kit, toy_slice(), placement)


# COMPARATOR UNCHANGED

@pytest.fixture(scope="module")
def devices(kit):
    return size_comparator(load_spec(SPEC), kit).devices


def test_comparator_drawing_is_unchanged(kit, devices, tmp_path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    written = []
    circuit = comparator_circuit(devices)
    for name, placement in (("default", comparator_placement(circuit)),
                            ("no_spines", dataclasses.replace(comparator_placement(circuit), spines=()))):
        layout = new_layout()
        draw_cell(layout, kit, circuit, placement, "comparator")
        layout.write(str(tmp_path / f"{name}.gds"), options)
        written.append((tmp_path / f"{name}.gds").read_bytes())
    assert written[0] == written[1]

    # The committed abstract holds every metal shape and pin of the drawing
    layout = new_layout()
    draw_comparator(layout, devices, kit)
    write_lef(layout, "comparator", PINS, tmp_path / "comparator.lef", kit)
    committed = (ROOT / "views" / "comparator.lef").read_text().split("\n", 1)[1]
    assert (tmp_path / "comparator.lef").read_text() == committed


# TILES

def gates():
    return Circuit("gates", ("A", "B", "Y", "Z", "VDDA", "VSS"), (
        Mos("first_n", "nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("first_p", "pmos", "Y", "A", "VDDA", "VDDA", 6.0, 0.13, 6),
        Mos("second_n", "nmos", "Z", "B", "VSS", "VSS", 4.0, 0.13, 4),
        Mos("second_p", "pmos", "Z", "B", "VDDA", "VDDA", 1.0, 0.13),
    ))


def tiled(side, tiles=True):
    def slot(name):
        return Slot(name, tile=name.rsplit("_", 1)[0] if tiles else None)

    rows = []
    for kind in ("n", "p"):
        slots = (slot(f"first_{kind}"), slot(f"second_{kind}"))
        rows.append(Row(right=slots) if side == "right" else Row(left=tuple(reversed(slots))))
    return Placement(nmos=rows[0], pmos=rows[1])


def inner_edges(drawn, side):
    edge = {}
    for part in drawn.parts:
        distance = part.bbox.left - drawn.axis if side == "right" else drawn.axis - part.bbox.right
        edge[part.device] = round(distance, 3)
    return edge


@pytest.mark.parametrize("side", ["left", "right"])
def test_tiles_line_up_their_rows(kit, side):
    # The first gate's PMOS is the wider and the second's NMOS, so each row waits for the other once
    loose = inner_edges(draw_cell(new_layout(), kit, gates(), tiled(side, tiles=False)), side)
    assert loose["second_n"] != loose["second_p"]
    edges = inner_edges(draw_cell(new_layout(), kit, gates(), tiled(side)), side)
    assert edges["first_n"] == edges["first_p"]
    assert edges["second_n"] == edges["second_p"] == max(loose["second_n"], loose["second_p"])


def test_tiles_in_two_orders_are_refused(kit):
    placement = tiled("right")
    placement = dataclasses.replace(placement, pmos=Row(right=tuple(reversed(placement.pmos.right))))
    layout = new_layout()
    with pytest.raises(PlacementError, match="right of the rows: the tiles shared by both rows come in two orders"):
        draw_cell(layout, kit, gates(), placement)
    assert list(layout.each_cell()) == []


@pytest.mark.parametrize("row", [
    pytest.param(Row(right=(Slot("first_n", tile=1), Slot("second_n"))), id="number"),
    pytest.param(Row(middle=Slot("first_n", tile="first"), right=(Slot("second_n"),)), id="middle"),
])
def test_bad_tile_is_refused(kit, row):
    placement = dataclasses.replace(tiled("right"), nmos=row)
    with pytest.raises(PlacementError, match="first_n: tile .* is not a name on a side of the row"):
        draw_cell(new_layout(), kit, gates(), placement)


# SAR LOGIC COLUMN

SIZE = size_block(load_spec(SPEC), load_kit()).sar_logic.devices


@pytest.fixture(scope="module")
def column(kit):
    layout = new_layout()
    yield draw_sar_logic(layout, kit, SIZE)


@pytest.mark.parametrize("device, gate", [
    ("arm_set_p0", "arm_set"), ("keep_q_n", "keep_q"), ("count1_n2", "count1"),
    ("timeout_reset", "timeout_reset"), ("set_top", "set_top"), ("header", "header"),
])
def test_devices_find_their_gates(device, gate):
    assert gate_name(device) == gate


@pytest.mark.parametrize("widths, split", [
    ([1.0, 1.0, 4.0], 2), ([4.0, 1.0, 1.0], 1), ([2.0, 2.0], 1), ([3.0], 0), ([], 0),
])
def test_split_balances_the_sides(widths, split):
    assert balanced_split(widths) == split


@pytest.mark.parametrize("part, circuit", [("slice", slice_circuit), ("head", head_circuit), ("foot", foot_circuit)])
def test_rows_keep_the_netlist_order(kit, part, circuit):
    built = circuit(SIZE)
    placement = sar_placement(built, kit, part)
    for kind, row in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        wanted = [device.name for device in built.devices if device.kind == kind]
        assert [slot.device for slot in row.slots] == wanted, kind
    assert placement.spines == spines(part)


def test_gates_read_as_tiles(column):
    # A gate's NMOS and PMOS start at one distance from the axis, on either side of it
    circuits = {"slice": slice_circuit(SIZE), "head": head_circuit(SIZE), "foot": foot_circuit(SIZE)}
    for part, drawn in column.parts.items():
        tiles = {}
        for item in drawn.parts:
            key = (gate_name(item.device), circuits[part].device(item.device).kind)
            tiles[key] = tiles.get(key, db.DBox()) + item.bbox
        shared = {gate for gate, kind in tiles if kind == "nmos" and (gate, "pmos") in tiles}
        assert len(shared) > 3, part
        for gate in shared:
            lower, upper = tiles[(gate, "nmos")], tiles[(gate, "pmos")]
            if lower.left >= drawn.axis:
                assert lower.left == pytest.approx(upper.left), (part, gate)
            else:
                assert lower.right == pytest.approx(upper.right), (part, gate)


def test_column_stacks_foot_slices_and_head(column):
    heights = {part: drawn.boundary.height() for part, drawn in column.parts.items()}
    order = ["foot"] + [f"slice{k}" for k in range(BITS)] + ["head"]
    assert list(column.places) == order
    y = 0
    for instance in order:
        part, bottom = column.places[instance]
        assert bottom == pytest.approx(y), instance
        y += heights[part]
    assert column.boundary == db.DBox(0, 0, max(drawn.boundary.width() for drawn in column.parts.values()), y)
    for instance in column.cell.each_inst():
        assert instance.dcplx_trans.disp.x == 0


def test_spines_meet_at_every_junction(kit, column):
    metal5 = region(column.cell, kit, "Metal5")
    order = ["foot"] + ["slice"] * BITS + ["head"]
    y = 0
    joined = 0
    for lower, upper in zip(order, order[1:]):
        y += column.parts[lower].boundary.height()
        for index, (_, ends) in enumerate(SPINES):
            if ends[lower][0] is not None and ends[upper][1] is not None:
                box = column.parts[lower].spines[index]
                joint = nm(db.DBox(box.left, y - 0.5, box.right, y + 0.5))
                assert (joint - metal5).is_empty(), (lower, upper, index)
                joined += 1
    assert joined >= (BITS - 1) * len(SPINES)


def test_ports_are_labelled_on_top_cell_paint(kit, column):
    assert labels(column.cell, kit) == sorted(sar_logic_circuit(SIZE).ports)
    for drawn in column.parts.values():
        assert labels(drawn.cell, kit) == [], drawn.cell.name
    for metal in METALS:
        index = column.cell.layout().find_layer(*kit.layer(metal, "pin"))
        if index is None:
            continue
        own = db.Region(column.cell.shapes(column.cell.layout().layer(*kit.layer(metal))))
        for shape in column.cell.shapes(index).each():
            if shape.is_text():
                spot = shape.text_pos
                probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
                assert not own.interacting(probe).is_empty(), shape.text_string


def test_column_writes_its_lef(kit, column, tmp_path):
    assert list(SAR_PINS) == list(sar_logic_circuit(SIZE).ports)
    assert SAR_PINS["VDDA"] == ("INOUT", "POWER") and SAR_PINS["VSS"] == ("INOUT", "GROUND")
    assert SAR_PINS["RST"] == ("INPUT", "SIGNAL") and SAR_PINS["CLKADC"] == ("INPUT", "CLOCK")
    assert SAR_PINS["CLK"] == ("OUTPUT", "CLOCK") and SAR_PINS["D0"] == ("OUTPUT", "SIGNAL")
    write_lef(column.cell.layout(), "sar_logic", SAR_PINS, tmp_path / "sar_logic.lef", kit)
    text = (tmp_path / "sar_logic.lef").read_text()
    assert all(f"  PIN {port}\n" in text for port in SAR_PINS)


def test_columns_out_of_line_are_refused(kit, monkeypatch):
    # One more column in the head moves nothing in the other cells, but the head's would no longer meet
    original = sar_layout.spines
    monkeypatch.setattr(sar_layout, "spines",
                        lambda part: original(part) + ((Spine(None, None),) if part == "head" else ()))
    layout = new_layout()
    with pytest.raises(PlacementError, match="the spine columns of the head, slice and foot lie at different places"):
        draw_sar_logic(layout, kit, SIZE)
    assert list(layout.each_cell()) == []


def test_second_column_of_a_name_is_refused(kit, column):
    with pytest.raises(PlacementError, match="^sar_logic: the layout already holds a cell of that name$"):
        draw_sar_logic(column.cell.layout(), kit, SIZE)
