# ----------------------------------------------------------------------
# rowslice.py  encoder rows abutted to bitcells, rows mirrored
# ----------------------------------------------------------------------

from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import rowenc
from .draw import HEIGHT, RAIL

NAME = "tcim_rowslice"


def draw(cell, encoder, rows=2, columns=2):
    """Rows of one tcim_rowenc and columns tcim_bitcell each, every other row mirrored, with its parts;
    cell and encoder are the drawn bitcell and encoder, each as (design, plan)."""
    (cell, cell_plan), (encoder, encoder_plan) = cell, encoder
    left, width = encoder_plan.width, cell_plan.width
    design = Design(name=NAME, libname="alrit")

    def place(cellname, name, x, row):
        mirrored = row % 2 == 1
        design.append(Instance(xy=[x, (row + 1) * HEIGHT if mirrored else row * HEIGHT], libname="alrit",
                               cellname=cellname, name=name, transform="MX" if mirrored else "R0"))

    def pin(layer, net, x0, y0, x1, y1):
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"{net}_{len(design.pins)}"))

    def mirror(row, y):
        return (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y

    for row in range(rows):
        place("tcim_rowenc", f"XE{row}", 0, row)
        for column in range(columns):
            place("tcim_bitcell", f"X{row}{column}", left + column * width, row)

    # Encoder inputs on Metal4 through every row, select at the left edge
    top = rows * HEIGHT
    for net in rowenc.STACK_PORTS:
        middle = encoder_plan.x[net]
        pin("Metal4", net, middle - 100, 0, middle + 100, top)
    vmid = encoder_plan.x["vmid"]
    pin("Metal4", "VMID", vmid[0], 0, vmid[1], top)
    for row in range(rows):
        for net in rowenc.EDGE_PORTS:
            centre = mirror(row, encoder_plan.y[net])
            pin("Metal2", f"{net}{row}", 0, centre - 100, 200, centre + 100)

    # Word lines over the cells, bitlines through every row
    for row in range(rows):
        for net in ("WWL", "RWL"):
            centre = mirror(row, cell_plan.y[net.lower()])
            pin("Metal3", f"{net}{row}", left, centre - 100, left + columns * width, centre + 100)
    for column in range(columns):
        for net, key in (("BL", "c0"), ("BLB", "c4"), ("RBL", "r2")):
            middle = left + column * width + cell_plan.x[key]
            pin("Metal4", f"{net}{column}", middle - 100, 0, middle + 100, top)

    # Rails: VSS at even multiples of the row height, VDD at odd ones
    for level in range(rows + 1):
        pin("Metal1", "VDD" if level % 2 else "VSS", 0, level * HEIGHT - RAIL, left + columns * width,
            level * HEIGHT + RAIL)
    return design, [encoder, cell]


def ports(rows=2, columns=2):
    names = [*rowenc.STACK_PORTS, "VMID"] + [f"{net}{row}" for net in rowenc.EDGE_PORTS for row in range(rows)]
    names += [f"{net}{column}" for column in range(columns) for net in ("BL", "BLB", "RBL")]
    names += [f"{net}{row}" for row in range(rows) for net in ("WWL", "RWL")]
    return names + ["VDD", "VSS"]
