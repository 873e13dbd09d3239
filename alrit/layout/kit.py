# ----------------------------------------------------------------------
# kit.py  SG13G2 layers, SG13_dev PCells and device extraction
# ----------------------------------------------------------------------

import functools
import os
import sys
import tempfile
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
    "Via4":     (66, 0),
    "Metal5":   (67, 0),
    "pSD":      (14, 0),
    "NWell":    (31, 0),
    "PolyRes":  (128, 0),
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

    # The kit writes each PCell's preprocessed code to a fixed name in the temporary folder and
    # deletes it after loading, so two builds loading at once remove each other's files. Each
    # load gets a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="alrit-pcells-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    found = db.Library.library_by_name(CELL_LIBRARY)
    if found is None:
        raise KitError(f"the kit did not register the library {CELL_LIBRARY}")
    return found


RESISTORS = ("rppd",)         # PCells drawn as a body between two heads, without fingers


def parameters(kind, w_um, l_um, ng=1):
    if kind in RESISTORS:
        return {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "b": "0"}
    return {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "ng": str(ng)}


# ----------------------------------------------------------------------
# PCell geometry
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Geometry of one PCell in nm, relative to its origin; w_um is the total over ng fingers."""

    kind: str
    w_um: float
    l_um: float
    activ: tuple      # x0, y0, x1, y1 of the Activ extent
    gate: tuple       # the GatPoly shape of the first finger
    contacts: tuple   # x centres of the contact columns, source first
    metal: tuple      # Metal1 boxes over the contact columns
    ng: int = 1
    gates: tuple = ()
    select: tuple = None    # the pSD box of a PMOS

    @property
    def span(self):
        return self.contacts[1] - self.contacts[0]

    @property
    def extent(self):
        """From the first contact column to the last."""
        return self.contacts[-1] - self.contacts[0]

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
def device(kind, w_um, l_um, ng=1):
    """Draw the PCell once in a scratch layout and read its geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library()
    cell = layout.create_cell(kind, CELL_LIBRARY, parameters(kind, w_um, l_um, ng))
    what = f"PCell {kind} w={w_um} l={l_um} ng={ng}"
    if cell is None:
        raise KitError(f"{what} did not draw")
    index = {name: layout.layer(*LAYERS[name]) for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD")}
    activ = db.Region(cell.begin_shapes_rec(index["Activ"])).merged().bbox()
    gates = _boxes(cell, index["GatPoly"])
    contacts = _boxes(cell, index["Cont"])
    if len(gates) != ng or not contacts:
        raise KitError(f"{what} has {len(gates)} gates and {len(contacts)} contacts")
    columns = sorted({(box[0] + box[2]) // 2 for box in contacts})
    if len(columns) != ng + 1:
        raise KitError(f"{what} has contacts in {len(columns)} columns")
    metal = [box for box in _boxes(cell, index["Metal1"]) if any(box[0] <= column <= box[2] for column in columns)]
    select = db.Region(cell.begin_shapes_rec(index["pSD"])).merged().bbox()
    select = None if select.empty() else (select.left, select.bottom, select.right, select.top)
    return Device(kind, w_um, l_um, (activ.left, activ.bottom, activ.right, activ.top), gates[0], tuple(columns),
                  tuple(metal), ng, tuple(gates), select)


@dataclass(frozen=True)
class Body:
    """Geometry of a resistor PCell in nm, relative to its origin at the lower left of the body."""

    kind: str
    w_um: float
    l_um: float
    extent: tuple     # x0, y0, x1, y1 of every layer
    body: tuple       # the PolyRes box
    heads: tuple      # Metal1 pads of the lower and the upper head


@functools.cache
def resistor(kind, w_um, l_um):
    """Draw the resistor PCell once in a scratch layout and read its geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library()
    cell = layout.create_cell(kind, CELL_LIBRARY, parameters(kind, w_um, l_um))
    what = f"PCell {kind} w={w_um} l={l_um}"
    if cell is None:
        raise KitError(f"{what} did not draw")
    body = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["PolyRes"]))).merged().bbox()
    heads = _boxes(cell, layout.layer(*LAYERS["Metal1"]))
    if body.empty() or len(heads) != 2:
        raise KitError(f"{what} has {len(heads)} Metal1 heads")
    extent = cell.bbox()
    return Body(kind, w_um, l_um, (extent.left, extent.bottom, extent.right, extent.top),
                (body.left, body.bottom, body.right, body.top), tuple(sorted(heads, key=lambda box: box[1])))


# ----------------------------------------------------------------------
# laygo2 templates
# ----------------------------------------------------------------------

def _shape(params):
    return device(params["kind"], params["w_um"], params["l_um"], params.get("ng", 1))


def _bbox(params):
    if params["kind"] in RESISTORS:
        extent = resistor(params["kind"], params["w_um"], params["l_um"]).extent
        return np.array([[extent[0], extent[1]], [extent[2], extent[3]]])
    shape = _shape(params)
    return np.array([[shape.activ[0], shape.activ[1]], [shape.activ[2], shape.activ[3]]])


def _pins(params):
    if params["kind"] in RESISTORS:
        heads = resistor(params["kind"], params["w_um"], params["l_um"]).heads
        return {name: Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=["Metal1", "pin"], netname=name)
                for name, box in zip(("A", "B"), heads)}
    shape = _shape(params)
    pins = {}
    for name, box in zip(("S", "D"), shape.metal):
        pins[name] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=["Metal1", "pin"], netname=name)
    gate = shape.gate
    pins["G"] = Pin(xy=[[gate[0], gate[1]], [gate[2], gate[3]]], layer=["GatPoly", "pin"], netname="G")
    return pins


@functools.cache
def template(kind):
    """laygo2 template of a kit transistor or resistor, sized by its parameters."""
    return ParameterizedInstanceTemplate(libname=CELL_LIBRARY, cellname=kind, bbox_func=_bbox, pins_func=_pins)


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def extract(cell):
    """Transistors and nets of a flat cell, found from its drawn layers alone as the kit's LVS deck
    finds them: nmos and pmos with terminals S, G, D and B, nets named by the labels on the metals."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        return l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

    activ, poly, select, well = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    stack = [layer(name) for name in STACK]
    substrate = l2n.make_layer("substrate")
    substrate.insert(cell.bbox().enlarged(1000, 1000))
    substrate = substrate - well

    # Transistors
    n_activ, p_activ = activ - select, activ & select
    n_gate, p_gate = n_activ & poly, p_activ & poly
    n_diffusion = (n_activ - well).interacting(n_gate) - n_gate
    p_diffusion = (p_activ & well).interacting(p_gate) - p_gate
    n_tie, p_tie = (n_activ & well) - poly, (p_activ - well) - poly
    for kind, diffusion, gate, bulk in (("nmos", n_diffusion, n_gate, substrate), ("pmos", p_diffusion, p_gate, well)):
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind), {"SD": diffusion, "G": gate, "P": poly, "W": bulk})

    # Conductors and labels
    for conductor in [poly, well, substrate, n_diffusion, p_diffusion, n_tie, p_tie] + stack:
        l2n.connect(conductor)
    for lower in (poly, n_diffusion, p_diffusion, n_tie, p_tie):
        l2n.connect(lower, stack[0])
    l2n.connect(well, n_tie)
    l2n.connect(substrate, p_tie)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for name, metal in zip(STACK[1::2], stack[1::2]):
        index = layout.find_layer(LAYERS[name][0], LABEL)
        if index is not None:
            l2n.connect(metal, l2n.make_text_layer(index, f"{name} label"))
    l2n.extract_netlist()
    return l2n
