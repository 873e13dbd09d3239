# ----------------------------------------------------------------------
# array.py  abutted bitcell arrays, rows mirrored in pairs
# ----------------------------------------------------------------------

from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import bitcell
from .draw import HEIGHT, RAIL, SITE


def draw(sizes, rows=2, columns=2, driven=False, sensed=False):
    """An array of tcim_bitcell with every other row mirrored onto the shared rail, and the bitcell.

    driven puts the ports of the row lines at the left end, where a driver abuts, and sensed
    those of the bitlines at the bottom end, where the column periphery abuts, so that the
    extracted netlist keeps the resistance along them."""
    cell, plan = bitcell.draw(sizes)
    width, height = plan.width, HEIGHT
    design = Design(name=f"tcim_bitcell_{rows}x{columns}", libname="alrit")
    for row in range(rows):
        for column in range(columns):
            mirrored = row % 2 == 1
            design.append(Instance(xy=[column * width, (row + 1) * height if mirrored else row * height],
                                   libname="alrit", cellname="tcim_bitcell", name=f"X{row}{column}",
                                   transform="MX" if mirrored else "R0"))

    def pin(layer, net, x0, y0, x1, y1):
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"{net}_{len(design.pins)}"))

    # Row lines on Metal3, mirrored in odd rows
    length = SITE if driven else columns * width
    for row in range(rows):
        for net in ("LN", "LP", "RWL", "WWL"):
            track = plan.y[net.lower()]
            centre = (row + 1) * height - track if row % 2 else row * height + track
            pin("Metal3", f"{net}{row}", 0, centre - 100, length, centre + 100)

    # Bitlines on Metal4 through every row
    for column in range(columns):
        for net, key in (("BL", "c0"), ("BLB", "c4"), ("RBL", "r2")):
            middle = column * width + plan.x[key]
            pin("Metal4", f"{net}{column}", middle - 100, 0, middle + 100, SITE if sensed else rows * height)

    # Rails: VSS at even multiples of the row height, VDD at odd ones
    for level in range(rows + 1):
        pin("Metal1", "VDD" if level % 2 else "VSS", 0, level * height - RAIL, columns * width, level * height + RAIL)
    return design, cell


def ports(rows=2, columns=2):
    names = [f"{net}{column}" for column in range(columns) for net in ("BL", "BLB", "RBL")]
    names += [f"{net}{row}" for row in range(rows) for net in ("WWL", "RWL", "LP", "LN")]
    return names + ["VDD", "VSS"]
