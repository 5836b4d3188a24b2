from pathlib import Path

import klayout.db as db
import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.layout.comparator import PINS, draw_comparator
from mobile_bridge.layout.devices import METALS, pin
from mobile_bridge.layout.lef import write_lef
from mobile_bridge.sizing.comparator import size_comparator
from mobile_bridge.spec import load_spec

from drawing import region

SPEC = Path(__file__).parents[1] / "specs" / "cdc.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def read_lef(path):
    macro = {"pins": {}, "obs": {}}
    shapes = None
    rectangles = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro["name"] = words[1]
        elif key == "CLASS":
            macro["class"] = words[1]
        elif key == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            entry = macro["pins"][words[1]] = {"layers": {}}
            shapes = entry["layers"]
        elif key in ("DIRECTION", "USE"):
            entry[key.lower()] = words[1]
        elif key == "OBS":
            shapes = macro["obs"]
        elif key == "LAYER":
            rectangles = shapes.setdefault(words[1], db.Region())
        elif key == "RECT":
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            rectangles.insert(db.Box(left, bottom, right, top))
    return macro


# COMPARATOR ABSTRACT

@pytest.fixture(scope="module")
def comparator(kit, tmp_path_factory):
    layout = new_layout()
    drawn = draw_comparator(layout, size_comparator(load_spec(SPEC), kit).devices, kit)
    path = tmp_path_factory.mktemp("lef") / "comparator.lef"
    write_lef(layout, "comparator", PINS, path, kit)
    yield layout, drawn, path


def test_size_is_the_boundary(comparator):
    _, drawn, path = comparator
    macro = read_lef(path)
    assert (macro["name"], macro["class"]) == ("comparator", "BLOCK")
    assert macro["origin"] == (0, 0)
    assert macro["size"] == pytest.approx((drawn.boundary.width(), drawn.boundary.height()))


def test_each_pin_lies_on_the_metal_of_its_label(comparator):
    _, drawn, path = comparator
    macro = read_lef(path)
    assert list(macro["pins"]) == list(PINS)
    for name, (direction, use) in PINS.items():
        entry = macro["pins"][name]
        assert (entry["direction"], entry["use"]) == (direction, use)
        layer, box = drawn.pins[name]
        assert list(entry["layers"]) == [layer], name
        assert (entry["layers"][layer] ^ db.Region(box.to_itype(0.001))).is_empty(), name


def test_obstructions_hold_the_other_metal(kit, comparator):
    layout, _, path = comparator
    macro = read_lef(path)
    cell = layout.cell("comparator")
    assert set(macro["obs"]) <= set(METALS)
    for layer in METALS:
        pins = db.Region()
        for entry in macro["pins"].values():
            pins += entry["layers"].get(layer, db.Region())
        blocked = macro["obs"].get(layer, db.Region())
        assert (pins & blocked).is_empty(), layer
        assert ((pins + blocked).merged() ^ region(cell, kit, layer)).is_empty(), layer
    assert not macro["obs"]["Metal1"].is_empty()


def test_same_layout_gives_the_same_text(kit, comparator, tmp_path):
    layout, _, path = comparator
    again = tmp_path / "again.lef"
    write_lef(layout, "comparator", PINS, again, kit)
    assert again.read_text() == Path(path).read_text()


# SMALL BLOCK

@pytest.fixture
def block(kit):
    layout = new_layout()
    cell = layout.create_cell("block")
    cell.shapes(layout.layer(*kit.layer("prBoundary"))).insert(db.DBox(0, 0, 10, 10))
    pin(cell, kit, "Metal2", db.DBox(0, 4, 2, 4.5), "A")
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.DBox(3, 3, 7, 7))
    yield layout, cell


PINS_A = {"A": ("INPUT", "SIGNAL")}


def test_small_block_abstract(kit, block, tmp_path):
    layout, _ = block
    write_lef(layout, "block", PINS_A, tmp_path / "block.lef", kit)
    macro = read_lef(tmp_path / "block.lef")
    assert macro["size"] == (10, 10)
    assert macro["pins"]["A"]["layers"]["Metal2"].bbox() == db.Box(0, 4000, 2000, 4500)
    assert macro["obs"]["Metal1"].bbox() == db.Box(3000, 3000, 7000, 7000)
    assert set(macro["obs"]) == {"Metal1"}


def test_bent_rectilinear_pin_is_split_into_rectangles(kit, block, tmp_path):
    layout, cell = block
    bend = db.DPolygon([db.DPoint(0, 4), db.DPoint(2, 4), db.DPoint(2, 6), db.DPoint(1.5, 6),
                        db.DPoint(1.5, 4.5), db.DPoint(0, 4.5)])
    for purpose in ("drawing", "pin"):
        cell.shapes(layout.layer(*kit.layer("Metal2", purpose))).insert(bend)
    write_lef(layout, "block", PINS_A, tmp_path / "block.lef", kit)
    written = read_lef(tmp_path / "block.lef")["pins"]["A"]["layers"]["Metal2"]
    assert written.count() >= 2
    assert (written.merged() ^ db.Region(bend.to_itype(0.001))).is_empty()


@pytest.mark.parametrize("name", ["other", ""])
def test_missing_cell_fails(kit, block, tmp_path, name):
    layout, _ = block
    with pytest.raises(ValueError, match="^cell_name: no cell"):
        write_lef(layout, name, PINS_A, tmp_path / "block.lef", kit)


@pytest.mark.parametrize("pins, wanted", [
    ({"A": ("IN", "SIGNAL")}, "A has direction IN,"),
    ({"A": ("input", "SIGNAL")}, "A has direction input,"),
    ({"A": ("INPUT", "DATA")}, "A has use DATA,"),
    ({"A": ("INPUT", "")}, "A has use ,"),
])
def test_unknown_direction_or_use_fails(kit, block, tmp_path, pins, wanted):
    layout, _ = block
    with pytest.raises(ValueError, match=f"^pins: {wanted}"):
        write_lef(layout, "block", pins, tmp_path / "block.lef", kit)


def test_pin_without_label_fails(kit, block, tmp_path):
    layout, _ = block
    pins = PINS_A | {"B": ("OUTPUT", "SIGNAL")}
    with pytest.raises(ValueError, match="^block: no labelled pin shape for B$"):
        write_lef(layout, "block", pins, tmp_path / "block.lef", kit)
    assert not (tmp_path / "block.lef").exists()


@pytest.mark.parametrize("purpose, where", [("pin", (5, 9)), ("drawing", (1, 4.25))],
                         ids=["label_off_its_shape", "label_on_drawing"])
def test_label_without_pin_shape_fails(kit, block, tmp_path, purpose, where):
    layout, cell = block
    label = db.DText("B", db.DTrans(*where))
    cell.shapes(layout.layer(*kit.layer("Metal2", purpose))).insert(label)
    pins = PINS_A | {"B": ("OUTPUT", "SIGNAL")}
    with pytest.raises(ValueError, match="no labelled pin shape for B$"):
        write_lef(layout, "block", pins, tmp_path / "block.lef", kit)


def test_labelled_port_left_out_of_pins_fails(kit, block, tmp_path):
    layout, cell = block
    pin(cell, kit, "Metal3", db.DBox(8, 4, 10, 4.5), "B")
    with pytest.raises(ValueError, match="^pins: no direction and use for the labelled B$"):
        write_lef(layout, "block", PINS_A, tmp_path / "block.lef", kit)


def test_missing_boundary_fails(kit, block, tmp_path):
    layout, cell = block
    cell.clear(layout.find_layer(*kit.layer("prBoundary")))
    with pytest.raises(ValueError, match="^block: no prBoundary"):
        write_lef(layout, "block", PINS_A, tmp_path / "block.lef", kit)


def test_slanted_pin_fails(kit, block, tmp_path):
    layout, cell = block
    slant = db.DPolygon([db.DPoint(4, 8), db.DPoint(6, 8), db.DPoint(6, 9), db.DPoint(5, 9)])
    for purpose in ("drawing", "pin"):
        cell.shapes(layout.layer(*kit.layer("Metal2", purpose))).insert(slant)
    cell.shapes(layout.layer(*kit.layer("Metal2", "pin"))).insert(db.DText("B", db.DTrans(5.5, 8.5)))
    pins = PINS_A | {"B": ("OUTPUT", "SIGNAL")}
    with pytest.raises(ValueError, match=r"^pin B on Metal2: the shape at \(4,8;6,9\) um is not rectilinear"):
        write_lef(layout, "block", pins, tmp_path / "block.lef", kit)
    assert not (tmp_path / "block.lef").exists()


def test_slanted_obstruction_names_its_layer(kit, block, tmp_path):
    layout, cell = block
    slant = db.DPolygon([db.DPoint(4, 8), db.DPoint(6, 8), db.DPoint(6, 9), db.DPoint(5, 9)])
    cell.shapes(layout.layer(*kit.layer("Metal4"))).insert(slant)
    with pytest.raises(ValueError, match=r"^obstruction on Metal4: the shape at \(4,8;6,9\) um is not rectilinear"):
        write_lef(layout, "block", PINS_A, tmp_path / "block.lef", kit)
    assert not (tmp_path / "block.lef").exists()
