# ----------------------------------------------------------------------
# draw.py  rule values and drawing helpers of every cell
# ----------------------------------------------------------------------

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect

from . import kit

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

HEIGHT = 3780
SITE = 480                  # sg13g2_stdcell site width
RAIL = 220                  # half width of the Metal1 rails
TAP = 150                   # half height of the tap Activ under each rail
TAP_PITCH = 480
CONT = 160
CONT_SPACE = 180
VIA = 190
VIA_SPACE = 220
POLY_PAD = 300              # GatPoly around a contact
ACT_SPACE = 210
POLY_SPACE = 180
POLY_TO_ACTIV = 70
M1_SPACE = 180
MX_SPACE = 210              # Metal2 to Metal4
WIDE_SPACE = 240            # Metal2 to Metal4 beside a line wider than 0.39 um
CONT_TO_ACTIV = 140         # contact on GatPoly to Activ
GATE_TO_PSD = 300           # pSD to an NFET gate, and around a PFET gate
PSD_SPACE = 310
NWELL_ENCLOSURE = 310
NWELL_TIE = 240
SD_BELOW = 480              # lowest Activ of the bottom row, clear of the tap's pSD
PAD = (145, 160)            # Metal1 under a lone Via1, half sizes meeting the area rule
STRAP = (100, 145)          # Metal2 of a vertical strap at a via


class LayoutError(Exception):
    """Sizes that a cell's row can't hold."""


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.design = Design(name=name, libname="alrit")
        self.count = 0
        self.grid = PlacementGrid(name="nm", vgrid=OneDimGrid(name="x", scope=[0, 1], elements=[0]),
                                  hgrid=OneDimGrid(name="y", scope=[0, 1], elements=[0]))

    def rect(self, layer, x0, y0, x1, y1):
        self.design.append(Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "drawing"]))

    def centred(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.count += 1
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=f"{net}_{self.count}"))

    def via(self, level, x, y, lower=(145, 105), upper=(145, 100)):
        """A via between Metal(level) and Metal(level + 1) with its two landings, given as half sizes."""
        self.centred(f"Via{level}", x, y, VIA // 2, VIA // 2)
        self.centred(f"Metal{level}", x, y, *lower)
        self.centred(f"Metal{level + 1}", x, y, *upper)

    def strap(self, layer, x, low, high, half=100, least=720):
        """A vertical wire from low to high, lengthened upwards to meet the area rule."""
        self.rect(layer, x - half, low, x + half, max(high, low + least))

    def gate_contact(self, x, y):
        self.centred("GatPoly", x, y, POLY_PAD // 2, POLY_PAD // 2)
        self.centred("Cont", x, y, CONT // 2, CONT // 2)
        self.centred("Metal1", x, y, CONT // 2 + 50, CONT // 2)

    def device(self, name, shape, contact_x, centre_y):
        """Place a kit PCell so that its source contact column sits at contact_x."""
        origin = [contact_x - shape.contacts[0], centre_y - shape.middle]
        params = {"kind": shape.kind, "w_um": shape.w_um, "l_um": shape.l_um}
        if shape.ng > 1:
            params["ng"] = shape.ng
        instance = kit.template(shape.kind).generate(name=name, params=params)
        self.grid.place(instance, origin)
        self.design.append(instance)
        return origin
