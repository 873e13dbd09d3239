# ----------------------------------------------------------------------
# export.py  laygo2 designs written to GDS through klayout.db
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import kit

TRANSFORMS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R90": db.Trans.R90, "R180": db.Trans.R180,
              "R270": db.Trans.R270}


def _layer(layout, name, purpose):
    number, datatype = kit.LAYERS[name]
    datatype = {"drawing": datatype, "pin": kit.PIN, "label": kit.LABEL}[purpose]
    return layout.layer(number, datatype)


def _box(xy):
    (x0, y0), (x1, y1) = sorted(map(tuple, xy))
    return db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))


def to_cell(design, layout, cells=None):
    """The design as a flat cell of layout. PCell instances are drawn by the kit, others taken from cells."""
    cell = layout.create_cell(design.name)
    kit.library()
    for instance in design.instances.values():
        params = instance.params
        if instance.libname != kit.CELL_LIBRARY:
            master = (cells or {}).get(instance.cellname)
            if master is None:
                raise kit.KitError(f"no cell {instance.cellname} to place as {instance.name}")
            x, y = map(int, instance.xy)
            cell.insert(db.CellInstArray(master.cell_index(), db.Trans(TRANSFORMS[instance.transform], x, y)))
            continue
        values = kit.parameters(params["kind"], params["w_um"], params["l_um"], params.get("ng", 1))
        master = layout.create_cell(instance.cellname, instance.libname, values)
        if master is None:
            raise kit.KitError(f"PCell {instance.cellname} could not be drawn for {params}")
        x, y = map(int, instance.xy)
        cell.insert(db.CellInstArray(master.cell_index(), db.Trans(TRANSFORMS[instance.transform], x, y)))
    cell.flatten(True)

    # The PCells and placed cells bring pins and labels of their own; only this cell's ports stay.
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (kit.PIN, kit.LABEL):
            cell.shapes(index).clear()

    for rect in design.rects.values():
        cell.shapes(_layer(layout, rect.layer[0], rect.layer[1])).insert(_box(rect.xy))
    for pin in design.pins.values():
        box = _box(pin.xy)
        cell.shapes(_layer(layout, pin.layer[0], "drawing")).insert(box)
        cell.shapes(_layer(layout, pin.layer[0], "pin")).insert(box)
        cell.shapes(_layer(layout, pin.layer[0], "label")).insert(db.Text(pin.netname, db.Trans(box.center())))
    for text in design.texts.values():
        x, y = map(int, text.xy[0] if len(text.xy) == 2 and hasattr(text.xy[0], "__len__") else text.xy)
        cell.shapes(_layer(layout, text.layer[0], "label")).insert(db.Text(text.text, db.Trans(db.Point(x, y))))
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write_gds(design, path, parts=()):
    """Write the design flat to GDS; parts are designs of the cells that it places."""
    layout = new_layout()
    cells = {part.name: to_cell(part, layout) for part in parts}
    cell = to_cell(design, layout, cells)
    for other in [each for each in layout.each_cell() if each.cell_index() != cell.cell_index()]:
        other.delete()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout
