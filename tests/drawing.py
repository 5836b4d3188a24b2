import klayout.db as db


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, kit, layer, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(layer, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
