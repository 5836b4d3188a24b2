import re
from dataclasses import dataclass

import klayout.db

from ..netlist.circuit import Mos
from ..netlist.sar_logic import BITS, PORTS, SPINES, foot_circuit, head_circuit, sar_logic_circuit, slice_circuit
from .cell import DEVICE_GAP, Placement, PlacementError, Row, Slot, Spine, draw_cell
from .devices import METALS, mos, pin

INPUTS = ("RST", "CLKADC", "OUTP", "OUTN", "READY")
CLOCKS = ("CLKADC", "CLK")
RAILS = {"VDDA": "POWER", "VSS": "GROUND"}

PINS = {port: ("INOUT", RAILS[port]) if port in RAILS else
        ("INPUT" if port in INPUTS else "OUTPUT", "CLOCK" if port in CLOCKS else "SIGNAL") for port in PORTS}

# Length in um of the piece of metal under each label of the top cell
PIN_PIECE = 1.0


@dataclass(frozen=True)
class SarLogicDrawn:
    cell: klayout.db.Cell
    boundary: klayout.db.DBox
    parts: dict
    places: dict


def spines(part):
    """The spine columns of the head, a slice or the foot."""
    return tuple(Spine(*ends[part]) for _, ends in SPINES)


# PLACEMENT

def gate_name(device):
    """The gate that a device belongs to, from the names that the logic gates give their devices."""
    match = re.fullmatch(r"(.+)_[np]\d*", device)
    return match.group(1) if match else device


def sar_placement(circuit, kit, part):
    """Both rows in netlist order, each gate a tile with its NMOS under its PMOS, and the gates
    split about the axis where the two halves come closest to one width."""
    tiles = {}
    for device in circuit.devices:
        if isinstance(device, Mos):
            tiles.setdefault(gate_name(device.name), []).append(device)
    names = list(tiles)
    split = balanced_split([_tile_width(kit, tiles[name]) for name in names])

    rows = {}
    for kind in ("nmos", "pmos"):
        sides = []
        for chosen in (names[:split], names[split:]):
            sides.append(tuple(Slot(device.name, tile=name) for name in chosen
                               for device in tiles[name] if device.kind == kind))
        rows[kind] = Row(left=sides[0], right=sides[1])

    cell_spines = spines(part)
    on_spines = {net for spine in cell_spines for net in (spine.top, spine.bottom)}
    sides = {port: "right" for port in circuit.ports if port not in RAILS and port not in on_spines}
    return Placement(nmos=rows["nmos"], pmos=rows["pmos"], sides=sides, spines=cell_spines, track_step=1)


def balanced_split(widths):
    """Number of tiles left of the axis that brings the two sides closest to one width, the
    fewer on the left of two equal choices."""
    return min(range(len(widths) + 1), key=lambda index: (abs(sum(widths[:index]) - sum(widths[index:])), index))


def _tile_width(kit, devices):
    """Width in um that a gate takes in the wider of its two rows."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    scratch = layout.create_cell("scratch")
    rows = {}
    for device in devices:
        drawn = mos(scratch, kit, device.kind, device.w, device.l, device.fingers, 0, 0)
        rows[device.kind] = rows.get(device.kind, 0) + drawn.bbox.width() + DEVICE_GAP
    return max(rows.values())


# COLUMN

def draw_sar_logic(layout, kit, size, name="sar_logic"):
    if layout.has_cell(name):
        raise PlacementError(f"{name}: the layout already holds a cell of that name")
    circuits = {"head": head_circuit(size), "slice": slice_circuit(size), "foot": foot_circuit(size)}

    # A failed drawing takes away the cells it made
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        return _draw(layout, kit, size, name, circuits)
    except Exception:
        for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]:
            layout.delete_cell(index)
        raise


def _draw(layout, kit, size, name, circuits):
    parts = {part: draw_cell(layout, kit, circuit, sar_placement(circuit, kit, part))
             for part, circuit in circuits.items()}

    # Every column must meet its neighbours, whatever the cells hold
    columns = {part: [(box.left, box.right) for box in drawn.spines] for part, drawn in parts.items()}
    if columns["head"] != columns["slice"] or columns["foot"] != columns["slice"]:
        raise PlacementError(f"{name}: the spine columns of the head, slice and foot lie at different places")

    # The column's ports are labelled in the top cell alone, so that no label of a cell below
    # names one of ten nets
    for drawn in parts.values():
        for metal in METALS:
            index = layout.find_layer(*kit.layer(metal, "pin"))
            if index is not None:
                texts = [shape for shape in drawn.cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    drawn.cell.shapes(index).erase(shape)

    # STACK
    # The foot sits at the bottom and the head on top, every left boundary at x = 0
    cell = layout.create_cell(name)
    order = [("foot", "foot")] + [(f"slice{k}", "slice") for k in range(BITS)] + [("head", "head")]
    places = {}
    y = 0
    for instance, part in order:
        cell.insert(klayout.db.CellInstArray(parts[part].cell.cell_index(), klayout.db.Trans(0, y)))
        places[instance] = (part, y / 1000)
        y += round(parts[part].boundary.height() * 1000)
    width = max(round(drawn.boundary.width() * 1000) for drawn in parts.values())
    boundary = klayout.db.Box(0, 0, width, y)
    cell.shapes(layout.layer(*kit.layer("prBoundary"))).insert(boundary)

    # PINS
    # Each port takes the first instance that holds it, and its label sits on a piece of its metal
    # at the end of that instance's pin nearest the boundary.
    top = sar_logic_circuit(size)
    for port in top.ports:
        holder = next(device for device in top.devices if port in device.terminals.values())
        inner = next(name for name, net in holder.terminals.items() if net == port)
        part, bottom = places[holder.name]
        drawn = parts[part]
        layer, box = drawn.pins[inner]
        box = box.moved(klayout.db.DVector(0, bottom))
        if box.right >= drawn.boundary.right:
            piece = klayout.db.DBox(box.right - PIN_PIECE, box.bottom, box.right, box.top)
        else:
            piece = klayout.db.DBox(box.left, box.bottom, box.left + PIN_PIECE, box.top)
        pin(cell, kit, layer, piece, port)
    return SarLogicDrawn(cell=cell, boundary=boundary.to_dtype(layout.dbu), parts=parts, places=places)


def sar_logic_layout(size, kit):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    draw_sar_logic(layout, kit, size)
    return layout
