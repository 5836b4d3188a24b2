import klayout.db as db
import pytest
from drawing import new_layout
from merge import DEFAULT

from mobile_bridge.check import spacing
from mobile_bridge.cli import main as build_main


def boxes_layout(kit, layer, boxes, dbu=0.001):
    layout = new_layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    index = layout.layer(*kit.layer(layer))
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    return layout, top


def found(kit, layer, *boxes):
    layout, top = boxes_layout(kit, layer, boxes)
    return {violation.rule: violation.count for violation in spacing.check_cell(layout, top, kit)}


# RULE VALUES

def test_rules_from_the_kit(kit):
    rules = {rule.name: rule for rule in spacing.wide_rules(kit)}
    assert (rules["M1.e"].width, rules["M1.e"].run, rules["M1.e"].space) == (300, 1000, 220)
    assert (rules["M5.e"].width, rules["M5.e"].run, rules["M5.e"].space) == (390, 1000, 240)
    assert (rules["M5.f"].width, rules["M5.f"].run, rules["M5.f"].space) == (10000, 10000, 600)
    assert sorted(rules) == sorted(f"M{n}.{letter}" for n in range(1, 6) for letter in "ef")


# LIMITS

@pytest.mark.parametrize("gap, expected", [(0.239, {"M5.e": 1}), (0.24, {})])
def test_wide_space_just_past_the_limit(kit, gap, expected):
    assert found(kit, "Metal5", (0, 0, 4.55, 20), (4.55 + gap, 0, 9.1 + gap, 20)) == expected


@pytest.mark.parametrize("width, expected", [(0.39, {}), (0.395, {"M5.e": 1})])
def test_width_just_past_the_limit(kit, width, expected):
    assert found(kit, "Metal5", (0, 0, width, 20), (width + 0.22, 0, width + 0.42, 20)) == expected


@pytest.mark.parametrize("run, expected", [(1.0, {}), (1.005, {"M5.e": 1})])
def test_run_just_past_the_limit(kit, run, expected):
    assert found(kit, "Metal5", (0, 0, 4, run), (4.22, 0, 8, run)) == expected


@pytest.mark.parametrize("gap, width, run, expected", [
    (0.595, 27, 20, {"M5.f": 1}),
    (0.6, 27, 20, {}),
    (0.595, 10, 20, {}),
    (0.595, 10.01, 20, {"M5.f": 1}),
    (0.595, 27, 10, {}),
    (0.595, 27, 10.01, {"M5.f": 1}),
])
def test_very_wide_space_just_past_the_limits(kit, gap, width, run, expected):
    assert found(kit, "Metal5", (0, 0, width, run), (width + gap, 0, 2 * width + gap, run)) == expected


@pytest.mark.parametrize("gap, expected", [(0.215, {"M1.e": 1}), (0.22, {})])
def test_metal1_takes_its_own_values(kit, gap, expected):
    assert found(kit, "Metal1", (0, 0, 0.31, 5), (0.31 + gap, 0, 0.62 + gap, 5)) == expected


# PAIRS

def test_two_wide_sheets_side_by_side_are_found(kit):
    # The pair that the kit's deck passes: both sides wide
    assert found(kit, "Metal5", (0, 0, 27, 70), (27.21, 0, 54.21, 70)) == {"M5.e": 1, "M5.f": 1}


@pytest.mark.parametrize("boxes", [
    [(0, 0, 0.3, 20), (0.53, 0, 5, 20)],
    [(0, 0, 4.47, 20), (4.7, 0, 5, 20)],
])
def test_narrow_line_on_either_side_of_a_wide_one(kit, boxes):
    assert found(kit, "Metal5", *boxes) == {"M5.e": 1}


def test_two_narrow_lines_keep_the_plain_space(kit):
    assert found(kit, "Metal5", (0, 0, 0.3, 20), (0.51, 0, 0.81, 20)) == {}


def test_a_narrow_stub_joined_to_a_wide_sheet_is_one_line(kit):
    assert found(kit, "Metal5", (0, 0, 27, 20), (27, 5, 27.3, 15)) == {}


def test_a_notch_beside_a_wide_line_is_found(kit):
    assert found(kit, "Metal5", (0, 0, 5, 20), (0, 20, 20, 25), (5.23, 0, 9, 19.8)) == {"M5.e": 2}


def test_places_name_the_first_pairs(kit):
    boxes = [(index * 4.76, 0, index * 4.76 + 4.55, 20) for index in range(5)]
    layout, top = boxes_layout(kit, "Metal5", boxes)
    violation, = spacing.check_cell(layout, top, kit)
    assert violation.count == 4 and len(violation.places) == spacing.SHOWN
    assert str(violation).startswith("M5.e: 4 at (") and str(violation).endswith(" and 1 more")


# INPUTS THAT MUST FAIL

def test_a_missing_layout_fails(kit, tmp_path):
    with pytest.raises(spacing.SpacingError, match="no such layout"):
        spacing.check_layout(tmp_path / "absent.gds", kit)


def test_a_garbled_layout_fails(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(spacing.SpacingError, match="not a readable layout"):
        spacing.check_layout(path, kit)


def test_two_top_cells_fail(kit, tmp_path):
    layout, _ = boxes_layout(kit, "Metal5", [(0, 0, 1, 1)])
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(spacing.SpacingError, match="2 top cells"):
        spacing.check_layout(path, kit)


def test_another_database_unit_fails(kit):
    layout, top = boxes_layout(kit, "Metal5", [(0, 0, 1, 1)], dbu=0.005)
    with pytest.raises(spacing.SpacingError, match="database unit"):
        spacing.check_cell(layout, top, kit)


@pytest.mark.parametrize("gap, status", [(0.21, 1), (0.24, 0)])
def test_command_status(kit, tmp_path, capsys, gap, status):
    layout, _ = boxes_layout(kit, "Metal5", [(0, 0, 4.55, 20), (4.55 + gap, 0, 9.1 + gap, 20)])
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    assert spacing.main([str(path)]) == status
    assert ("FAIL" if status else "PASS") in capsys.readouterr().out


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert spacing.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such layout" in capsys.readouterr().err


# DEFAULT SPECIFICATION

@pytest.fixture(scope="module")
def default_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("default") / "build"
    assert build_main(["build", str(DEFAULT), "--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("cell", ["cdac", "comparator", "sar_logic"])
def test_default_cells_keep_the_wide_line_spaces(kit, default_build, cell):
    assert spacing.check_layout(default_build / "gds" / f"{cell}.gds", kit) == []
