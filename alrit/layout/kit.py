# ----------------------------------------------------------------------
# kit.py  SG13G2 layers and the kit's SG13_dev PCells
# ----------------------------------------------------------------------

import functools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

# (layer, datatype) of the drawing, pin and label purposes
LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "Metal1":   (8, 0),
    "Via1":     (19, 0),
    "Metal2":   (10, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
    "pSD":      (14, 0),
    "NWell":    (31, 0),
    "prBoundary": (189, 4),
}
PIN, LABEL = 2, 25

CELL_LIBRARY = "SG13_dev"


class KitError(Exception):
    """The process kit or its PCell library can't be loaded."""


@functools.cache
def library():
    """The SG13_dev PCell library, registered with klayout.db."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    python = Path(root, "ihp-sg13g2/libs.tech/klayout/python")
    if not python.is_dir():
        raise KitError(f"{python} not found; the ihp-sg13g2 kit is missing")
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import pya  # noqa: F401  The kit's PCell code imports pya by this name.
    import sg13g2_pycell_lib  # noqa: F401
    found = db.Library.library_by_name(CELL_LIBRARY)
    if found is None:
        raise KitError(f"the kit did not register the library {CELL_LIBRARY}")
    return found


def parameters(kind, w_um, l_um):
    return {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "ng": "1"}


# ----------------------------------------------------------------------
# PCell geometry
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Geometry of one single-gate PCell in nm, relative to its origin."""

    kind: str
    w_um: float
    l_um: float
    activ: tuple      # x0, y0, x1, y1 of the Activ extent
    gate: tuple       # the GatPoly shape
    contacts: tuple   # x centres of the source and drain contact columns
    metal: tuple      # Metal1 boxes over the source and drain

    @property
    def span(self):
        return self.contacts[1] - self.contacts[0]

    @property
    def middle(self):
        return (self.activ[1] + self.activ[3]) // 2

    @property
    def height(self):
        return self.activ[3] - self.activ[1]

    @property
    def gate_x(self):
        return (self.gate[0] + self.gate[2]) // 2

    def gate_at(self, contact_x):
        """Centre of the gate when the source contact column sits at contact_x."""
        return contact_x - self.contacts[0] + self.gate_x


def _boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer))
    boxes = (polygon.bbox() for polygon in region.merged().each())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


@functools.cache
def device(kind, w_um, l_um):
    """Draw the PCell once in a scratch layout and read its geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library()
    cell = layout.create_cell(kind, CELL_LIBRARY, parameters(kind, w_um, l_um))
    if cell is None:
        raise KitError(f"PCell {kind} did not draw for w={w_um} l={l_um}")
    index = {name: layout.layer(*LAYERS[name]) for name in ("Activ", "GatPoly", "Cont", "Metal1")}
    activ = db.Region(cell.begin_shapes_rec(index["Activ"])).merged().bbox()
    gates = _boxes(cell, index["GatPoly"])
    contacts = _boxes(cell, index["Cont"])
    if len(gates) != 1 or not contacts:
        raise KitError(f"PCell {kind} w={w_um} l={l_um} has {len(gates)} gates and {len(contacts)} contacts")
    columns = sorted({(box[0] + box[2]) // 2 for box in contacts})
    if len(columns) != 2:
        raise KitError(f"PCell {kind} w={w_um} l={l_um} has contacts in {len(columns)} columns")
    metal = [box for box in _boxes(cell, index["Metal1"]) if box[0] <= columns[0] <= box[2] or box[0] <= columns[1] <= box[2]]
    return Device(kind, w_um, l_um, (activ.left, activ.bottom, activ.right, activ.top), gates[0], tuple(columns), tuple(metal))


# ----------------------------------------------------------------------
# laygo2 templates
# ----------------------------------------------------------------------

def _bbox(params):
    shape = device(params["kind"], params["w_um"], params["l_um"])
    return np.array([[shape.activ[0], shape.activ[1]], [shape.activ[2], shape.activ[3]]])


def _pins(params):
    shape = device(params["kind"], params["w_um"], params["l_um"])
    pins = {}
    for name, box in zip(("S", "D"), shape.metal):
        pins[name] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=["Metal1", "pin"], netname=name)
    gate = shape.gate
    pins["G"] = Pin(xy=[[gate[0], gate[1]], [gate[2], gate[3]]], layer=["GatPoly", "pin"], netname="G")
    return pins


@functools.cache
def template(kind):
    """laygo2 template of a kit transistor, sized by its parameters."""
    return ParameterizedInstanceTemplate(libname=CELL_LIBRARY, cellname=kind, bbox_func=_bbox, pins_func=_pins)
