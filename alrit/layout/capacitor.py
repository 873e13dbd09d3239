# ----------------------------------------------------------------------
# capacitor.py  arrays of MOS capacitor units
# ----------------------------------------------------------------------

import math
from typing import NamedTuple

from laygo2.object.database import Design

from . import kit
from .draw import ACT_SPACE, CONT, CONT_SPACE, GATE_TO_PSD, M1_SPACE, POLY_TO_ACTIV, VIA, Drawing, LayoutError
from .route import VIA_APART

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

TIE_WIDTH       = 300               # tie Activ under each rail
TIE_SELECT      = 30                # pSD around a substrate tie, and pSD of a PMOS to a well tie
RAIL            = 130               # half height of the Metal1 rails and gate strips
AROUND_CONT     = 70                # Activ or GatPoly around a contact
GATE_GAP        = 200               # S/D Metal1 to the gate strip, a little over the rule
BAR_OVERLAP     = 20                # gate bar over the ends of the fingers
WELL            = 310               # NWell around Activ, PMOS and ties alike
UNIT_SPACE      = 300               # Activ between neighbouring units
STRAP           = 800               # width of the Metal2 straps of the gate and the rail
STRAP_SPACE     = 400               # strap to the Activ of the units
EDGE            = 120               # metal to the array's edge, over half the spacing
GATE_BAND       = 3000              # Metal2 band over each gate strip, down from its top edge
GATE_TRUNK      = 2400              # Metal2 of the gate strap with its reach over the first column
BAND_VIA_PITCH  = 840               # Via1 from each gate strip up to its band
VIA_END         = VIA // 2 + 60     # via centre to the end of the metal, over the endcap rule
CONTACT_PITCH   = CONT + CONT_SPACE + 10    # kept off the rule, as the vias are
BULK            = {"nmos": "VSS", "pmos": "VDD"}


class Array(NamedTuple):
    design: Design
    width: int
    height: int
    gate: tuple                     # Metal2 strap of the gate net, (x0, y0, x1, y1)
    rail: tuple                     # Metal2 strap of the rail net
    rails: tuple                    # Metal1 rail of each row from the bottom, (x0, y0, x1, y1)
    well: tuple = None              # NWell of a PMOS array
    trunk: tuple = None             # Metal2 of the gate net along the left edge, the strap and beyond
    bands: tuple = ()               # Metal2 band over the gate strip of each row from the bottom


def _contacts(low, high):
    """Centres of a row of contacts inside low..high, at the contact pitch and centred."""
    count = max(1, (high - low - CONT) // CONTACT_PITCH + 1)
    first = (low + high) // 2 - (count - 1) * CONTACT_PITCH // 2
    return [first + index * CONTACT_PITCH for index in range(count)]


def _grid(count, width, height, columns):
    if columns is None:
        columns = max(1, round(math.sqrt(count * height / width)))
    columns = min(columns, count)
    rows = math.ceil(count / columns)
    return math.ceil(count / rows), rows


def array(name, kind, size, count, gate_net, rail_net, columns=None):
    """count MOS capacitor units of kind "nmos" or "pmos" and size (w_um, l_um, ng) as an Array, in nm
    from its lower left. The gates join gate_net on a Metal2 strap at the left, and source, drain and bulk
    join rail_net (VSS for NMOS, the well's VDD for PMOS) on a Metal2 strap at the right; both straps are
    pinned. The gate strip of each row is doubled by a wide Metal2 band that runs into a trunk along
    the gate strap, to keep a fast charge on the gate net close to every unit. Each row of units stands on a tie under its Metal1 rail. columns sets the units in a row,
    else the array is about square. Raises LayoutError for a kind, count or rail that can't be drawn."""
    if kind not in BULK:
        raise LayoutError(f"{name}: no capacitor unit of kind {kind!r}, only {' or '.join(BULK)}")
    if count < 1:
        raise LayoutError(f"{name}: an array needs one unit or more, not {count}")
    if columns is not None and columns < 1:
        raise LayoutError(f"{name}: {columns} units in a row")
    if rail_net != BULK[kind]:
        raise LayoutError(f"{name}: the bulk of {kind} units is {BULK[kind]}, so their rail can't be {rail_net}")
    if gate_net == rail_net:
        raise LayoutError(f"{name}: gate and rail are both {gate_net}")
    shape = kit.device(kind, size.w_um, size.l_um, size.ng)
    activ_width, activ_height = shape.activ[2] - shape.activ[0], shape.height

    # Heights above the Activ bottom of each unit
    if kind == "pmos":
        tie_top = -max(ACT_SPACE, shape.activ[1] - shape.select[1] + TIE_SELECT)
    else:
        tie_top = -max(ACT_SPACE, GATE_TO_PSD + TIE_SELECT)
    tie_bottom = tie_top - TIE_WIDTH
    rail_y = (tie_top + tie_bottom) // 2
    endcap = max(gate[3] for gate in shape.gates) - shape.activ[3]
    gate_y = activ_height + GATE_GAP + RAIL
    bar_low = max(activ_height + POLY_TO_ACTIV,
                  min(activ_height + endcap - BAR_OVERLAP, gate_y - CONT // 2 - AROUND_CONT))
    bar_high = gate_y + CONT // 2 + AROUND_CONT
    pitch_y = math.ceil((gate_y + RAIL + M1_SPACE - (rail_y - RAIL)) / 10) * 10
    pitch_x = activ_width + UNIT_SPACE
    columns, rows = _grid(count, pitch_x, pitch_y, columns)

    # Array frame
    left = EDGE + STRAP + STRAP_SPACE
    right = left + columns * pitch_x - UNIT_SPACE
    bottom = max(-tie_bottom + WELL, EDGE - rail_y + RAIL)
    top = bottom + (rows - 1) * pitch_y + max(bar_high, activ_height + WELL)
    width, height = right + STRAP_SPACE + STRAP + EDGE, top + EDGE
    low, high = bottom + rail_y - RAIL, bottom + (rows - 1) * pitch_y + gate_y + RAIL
    gate_strap = (EDGE, low, EDGE + STRAP, high)
    rail_strap = (right + STRAP_SPACE, low, right + STRAP_SPACE + STRAP, high)
    trunk = (EDGE, low, EDGE + GATE_TRUNK, high)

    rails = tuple((left, y - RAIL, rail_strap[2], y + RAIL)
                  for y in (bottom + row * pitch_y + rail_y for row in range(rows)))
    well = (left - WELL, bottom + tie_bottom - WELL, right + WELL, top) if kind == "pmos" else None
    bands = tuple((gate_strap[0], y + RAIL - GATE_BAND, right, y + RAIL)
                  for y in (bottom + row * pitch_y + gate_y for row in range(rows)))
    out = Drawing(name)
    out.rect("prBoundary", 0, 0, width, height)
    if well:
        out.rect("NWell", *well)
    out.rect("Metal2", *trunk)

    for row in range(rows):
        y = bottom + row * pitch_y

        # Tie and rail
        out.rect("Activ", left, y + tie_bottom, right, y + tie_top)
        if kind == "nmos":
            out.rect("pSD", left - TIE_SELECT, y + tie_bottom - TIE_SELECT, right + TIE_SELECT,
                     y + tie_top + TIE_SELECT)
        for x in _contacts(left + AROUND_CONT, right - AROUND_CONT):
            out.centred("Cont", x, y + rail_y, CONT // 2, CONT // 2)
        out.rect("Metal1", *rails[row])

        # Gate strip and its band
        out.rect("Metal1", gate_strap[0], y + gate_y - RAIL, right, y + gate_y + RAIL)
        out.rect("Metal2", *bands[row])
        for x in range(gate_strap[0] + VIA_END, right - VIA_END + 1, BAND_VIA_PITCH):
            out.centred("Via1", x, y + gate_y, VIA // 2, VIA // 2)

        # Units
        for column in range(min(columns, count - row * columns)):
            x = left + column * pitch_x
            out.device(f"C{row * columns + column}", shape, x + shape.contacts[0] - shape.activ[0],
                       y - shape.activ[1] + shape.middle)
            for box in shape.metal:
                out.rect("Metal1", x + box[0] - shape.activ[0], y + rail_y, x + box[2] - shape.activ[0],
                         y + box[1] - shape.activ[1] + CONT)
            gates = [(x + gate[0] - shape.activ[0], x + gate[2] - shape.activ[0]) for gate in shape.gates]
            out.rect("GatPoly", gates[0][0], y + bar_low, gates[-1][1], y + bar_high)
            for low_x, high_x in gates:
                for contact in _contacts(low_x + AROUND_CONT, high_x - AROUND_CONT):
                    out.centred("Cont", contact, y + gate_y, CONT // 2, CONT // 2)

        # Rail strap
        middle = (rail_strap[0] + rail_strap[2]) // 2
        for x in (middle - (VIA + VIA_APART) // 2, middle + (VIA + VIA_APART) // 2):
            out.centred("Via1", x, y + rail_y, VIA // 2, VIA // 2)

    out.pin("Metal2", gate_net, *gate_strap)
    out.pin("Metal2", rail_net, *rail_strap)
    return Array(out.design, width, height, gate_strap, rail_strap, rails, well, trunk, bands)
