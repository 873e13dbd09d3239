# ----------------------------------------------------------------------
# periphery.py  layout of the column periphery under the array
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect

from .. import column
from . import bitcell, place
from .draw import (ACT_SPACE, CONT, CONT_SPACE, GATE_TO_PSD, M1_SPACE, MX_SPACE, NWELL_ENCLOSURE, NWELL_TIE,
                   POLY_PAD, POLY_SPACE, POLY_TO_ACTIV, SITE, TAP_PITCH, VIA, Drawing, LayoutError)
from .place import BAR, Column, Placed, Row, device_shape, orient
from .route import (AREA, CLASH_HISTORY, LANDING, LINE, SPACE, STACK_LANDING, TRACK_PITCH, Router, RouteError,
                    Shape, Shapes, Terminal, around, drawn_errors, fill_area, gap, route, via)

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

TIE             = (30, 330)         # substrate tie Activ along the VSS edge
TIE_SELECT      = (0, 360)
SELECT_END      = 30                # pSD past the tie's ends, where a row stands alone
VSS_RAIL        = (60, 300)         # Metal1 over the tie, narrow enough for the VDD rail of the next row
WELL_TIE        = 300               # width of the well ties at the row ends
CONT_IN_ACTIV   = 70                # Activ around a contact of a tie
WELL_TIE_END    = NWELL_TIE         # well tie to the row end, where the NWell of a standalone row stops
N_END           = ACT_SPACE // 2    # NMOS Activ to the row end
P_END           = WELL_TIE_END + WELL_TIE + ACT_SPACE   # PMOS Activ to the row end, past the well tie
LINE_END        = MX_SPACE // 2 + LINE["Metal4"]        # a crossing line to the row end
SIDE            = MX_SPACE // 2     # Metal4 but the crossing lines to the row's sides, the column's edges
GATE_CONTACT    = (290, 80)         # Metal1 at a gate contact, flat to fit between NMOS and PMOS columns
PSD_OVER_PMOS   = 100               # PMOS Activ to the pSD that runs on to the edge
TOP_SPACE       = 400               # column top to the first row, clear of the array's VSS rail and tie
SUPPLY_STRAP    = 300               # width of the VSS and VDD straps across the foot of the column
SUPPLY_SPACE    = 1500              # foot of the column that holds the two straps
WELL_TIE_REACH  = 19000             # farthest PMOS Activ from a well tie, inside LU.a
STEP            = 10                # placement step, on the kit's 5 nm grid with via centres on it

CROSSING        = ("WE", "PCH_B", "SAE", "VH", "VL")    # nets across the column, edge to edge on Metal4
FROM_TOP        = {"BL": "c0", "BLB": "c4", "RBL": "r2"}  # bitcell columns of the nets from the array
FROM_BOTTOM     = ("DIN", "QH", "QL")                    # nets that leave at the foot of the column

# Partners of the devices of one side of a comparator, by name or by a prefix of two letters; the two
# sides are placed as mirror images about the centre column, which holds CENTRE. Each NAND or NOR gate
# of the output latch stands on the side of the node that sets it, so that only the Q pair crosses the
# axis.
MIRROR          = {"M1": "M2", "M3": "M4", "M5": "M6", "R1": "R2", "R3": "R4", "IA": "IB", "NA": "NB"}
CENTRE          = "MT"


@dataclass(frozen=True)
class Floor:
    """Columns as (NMOS, PMOS) names: those before the mirrored block, one side of the block from its
    outer end to the centre, and the centre column."""

    columns: tuple = ()
    half: tuple = ()
    centre: tuple = None


def partner(name):
    return MIRROR.get(name) or MIRROR[name[:2]] + name[2:]


@dataclass
class Plan:
    """Positions of every device and wire of one periphery row, derived from the sizes."""

    cell: column.Cell
    length: int
    row: Row
    columns: list
    grids: dict                                     # laygo2 grids, and the tracks with their metals
    nwell: int                                      # bottom of the NWell
    lines: dict = field(default_factory=dict)       # through net: (track, kind)
    crossing: dict = field(default_factory=dict)    # crossing net: end that its line keeps to, or None
    x: dict = field(default_factory=dict)
    twins: dict = field(default_factory=dict)       # net of the second side: its partner on the first
    mirrored: tuple = ()                            # twins drawn as the image of their partners

    @property
    def slots(self):
        return [int(x) for x in self.grids["m1m2"].vgrid.elements]

    @property
    def tracks(self):
        return self.grids["tracks"]

    @property
    def metals(self):
        return self.grids["metals"]


def row(height):
    """The periphery row: rails, ties and wells within its height, so that rows stack edge to edge with
    the VSS edge of one against the VDD edge of the next. The well stops short of the next row's
    substrate tie, and pSD runs on to the edge to meet the tie's."""
    n_bottom = TIE_SELECT[1] + GATE_TO_PSD
    p_top = height + TIE[0] - NWELL_TIE - NWELL_ENCLOSURE
    return Row(height, n_bottom, p_top, VSS_RAIL, (p_top + M1_SPACE, height + VSS_RAIL[0] - M1_SPACE))


# ----------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------

def _placement(shape):
    """Columns on the placement step, NMOS from the bottom of their row and PMOS up to the top of theirs."""
    return PlacementGrid(name="devices", vgrid=OneDimGrid(name="x", scope=[0, STEP], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, shape.height], elements=[shape.n_bottom, shape.p_top]))


def _tracks(shape):
    """Tracks at the via pitch for every metal, and Metal1 nodes halfway between them for the gate
    contacts between NMOS and PMOS. The highest Metal1 node sits as close to the VDD rail as the rail
    allows, so that the narrowest PMOS reaches one."""
    full = (shape.vdd[0] - M1_SPACE - LANDING["Metal1"][1]) // STEP * STEP % TRACK_PITCH
    grid = OneDimGrid(name="tracks", scope=[0, TRACK_PITCH], elements=sorted([full, (full + TRACK_PITCH // 2)
                                                                              % TRACK_PITCH]))
    tracks, metals = [], []
    low, high = shape.vss[1] + M1_SPACE, shape.vdd[0] - M1_SPACE
    for index in range(0, 2 * shape.height // TRACK_PITCH + 2):
        y = int(grid[index][0])
        allowed = {2, 3, 4} if y % TRACK_PITCH == full else set()
        if y - LINE["Metal2"] < MX_SPACE // 2 or y + LINE["Metal2"] > shape.height - MX_SPACE // 2:
            allowed.clear()
        if y - LANDING["Metal1"][1] >= low and y + LANDING["Metal1"][1] <= high:
            allowed.add(1)
        if allowed:
            tracks.append(y)
            metals.append(allowed)
    return grid, tracks, metals


def _grids(slots, length, shape):
    """laygo2 routing grids of the row: Metal1 up and Metal2 across, Metal4 up and Metal3 across."""
    track_grid, tracks, metals = _tracks(shape)
    slot_grid = OneDimGrid(name="slots", scope=[0, length], elements=slots)
    count = len(slots)
    grids = {"tracks": tracks, "metals": metals}
    for name, up, across in (("m1m2", "Metal1", "Metal2"), ("m4m3", "Metal4", "Metal3")):
        grids[name] = RoutingGrid(
            name=name, vgrid=slot_grid, hgrid=track_grid,
            vwidth=CircularMapping([2 * LINE[up]] * count), hwidth=CircularMapping([2 * LINE[across]]),
            vextension=CircularMapping([LANDING[up][1]] * count), hextension=CircularMapping([LANDING[across][0]]),
            vlayer=CircularMapping([[up, "drawing"]] * count, dtype=object),
            hlayer=CircularMapping([[across, "drawing"]], dtype=object),
            pin_vlayer=CircularMapping([[up, "pin"]] * count, dtype=object),
            pin_hlayer=CircularMapping([[across, "pin"]], dtype=object),
            viamap=CircularMappingArray(elements=np.array([[None]] * count, dtype=object), dtype=object))
    grids["placement"] = _placement(shape)
    return grids


def through_tracks(height, cell_sizes):
    """Track of every net that runs along the column: the array's nets on the tracks nearest their
    bitcell columns, the nets of the foot on the free tracks nearest the middle."""
    _, tracks, metals = _tracks(row(height))
    x = bitcell.plan(cell_sizes).x
    found = {}
    tracks = [track for track, allowed in zip(tracks, metals) if 3 in allowed]
    for net, key in FROM_TOP.items():
        free = [track for track in tracks if track not in found.values()]
        found[net] = min(free, key=lambda track: abs(track - x[key]))
    for net in FROM_BOTTOM:
        free = [track for track in tracks if track not in found.values()]
        found[net] = min(free, key=lambda track: abs(track - height // 2))
    return found


def _lines(cell):
    """Through nets of the cell's row in the column: {net: kind}, kind one of "own" (the full length,
    joined below and above), "top" (from the top end to the net's devices), "bottom" (from its devices
    to the bottom end) and "pass" (drawn by the column, kept free here)."""
    order = [each.name for each in column.COLUMN_ORDER]
    users = {net: [each.name for each in column.COLUMN_ORDER if net in each.ports] for net in (*FROM_TOP, *FROM_BOTTOM)}
    found = {}
    at = order.index(cell.name)
    for net, names in users.items():
        if not names:
            continue
        first, last = order.index(names[0]), order.index(names[-1])
        if net in FROM_TOP and at <= last:
            found[net] = "pass" if net not in cell.ports else "top" if at == last else "own"
        elif net in FROM_BOTTOM and at >= first:
            found[net] = "pass" if net not in cell.ports else "bottom" if at == first else "own"
    return found


def _crossing(cell):
    """Crossing nets of the cell, with the end that a line shared with the neighbouring row keeps to."""
    order = [each.name for each in column.COLUMN_ORDER]
    found = {}
    for net in CROSSING:
        if net not in cell.ports:
            continue
        names = [each.name for each in column.COLUMN_ORDER if net in each.ports]
        at = names.index(cell.name)
        if len(names) > 2 or order.index(names[-1]) - order.index(names[0]) != len(names) - 1:
            raise LayoutError(f"{net} is in rows {', '.join(names)}, which do not abut in pairs to join it")
        found[net] = None if len(names) == 1 else "end" if at == 0 else "start"
    return found


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def _column(devices, pair, sizes, shape):
    low, high = (devices[name] if name else None for name in pair)
    found = Column(0, shared=bool(low and high and low.gate == high.gate))
    bottom, top = (int(y) for y in _placement(shape).hgrid.elements)
    if low is not None:
        found.nmos = Placed(low, device_shape(low, sizes), 0, bottom)
    if high is not None:
        size = device_shape(high, sizes)
        found.pmos = Placed(high, size, 0, top - size.height)
    found.reach = max(device.shape.activ[2] - device.shape.contacts[0] for device in found.devices)
    return found


def _contact_fits(device, y):
    """True where the poly of a gate contact at height y keeps off the device's Activ, and meets the bar
    that joins its fingers or keeps the poly spacing to it."""
    reach = y - POLY_PAD // 2 - device.top if device.device.kind == "nmos" else device.bottom - y - POLY_PAD // 2
    if reach < POLY_TO_ACTIV:
        return False
    return device.shape.ng == 1 or reach <= POLY_TO_ACTIV + BAR or reach >= POLY_TO_ACTIV + BAR + POLY_SPACE


def _split(devices, pair, sizes, shape):
    """The pair as one column, or as an NMOS column and a PMOS column where their gates differ and the
    gap between them holds no two gate contacts one above the other on the Metal1 tracks."""
    found = _column(devices, pair, sizes, shape)
    if found.shared or len(found.devices) < 2:
        return [found]
    _, tracks, metals = _tracks(shape)
    low = [y for y, allowed in zip(tracks, metals) if 1 in allowed and _contact_fits(found.nmos, y)]
    high = [y for y, allowed in zip(tracks, metals) if 1 in allowed and _contact_fits(found.pmos, y)]
    if any(upper - lower >= POLY_PAD + POLY_SPACE for lower in low for upper in high):
        return [found]
    return [_column(devices, (pair[0], None), sizes, shape), _column(devices, (None, pair[1]), sizes, shape)]


def _pairs(devices, order):
    """NMOS under PMOS of the same gate in one column, then NMOS and PMOS of the same drain, the rest
    alone; in the order of the table."""
    nmos = [device for device in devices if device.kind == "nmos"]
    pmos = [device for device in devices if device.kind == "pmos"]
    pairs = []
    for joins in (lambda low, high: low.gate == high.gate, lambda low, high: low.drain == high.drain):
        for low in list(nmos):
            high = next((device for device in pmos if joins(low, device)), None)
            if high is not None:
                nmos.remove(low)
                pmos.remove(high)
                pairs.append((low.name, high.name))
    pairs += [(device.name, None) for device in nmos] + [(None, device.name) for device in pmos]
    return sorted(pairs, key=lambda pair: min(order[name] for name in pair if name))


def _side(name, names):
    """"first" for a device whose partner is in names, "second" for that partner, else "alone"."""
    if (name in MIRROR or name[:2] in MIRROR) and partner(name) in names:
        return "first"
    if any(partner(each) == name for each in names if each in MIRROR or each[:2] in MIRROR):
        return "second"
    return "alone"


def _floor(cell):
    """The floor plan of the cell from its table: one side of each pair, from the outer end in, and the
    centre column, mirrored; the devices without a partner before them."""
    names = [device.name for device in cell.devices]
    order = {name: index for index, name in enumerate(names)}
    sides = {name: _side(name, names) for name in names}
    first = [device for device in cell.devices if sides[device.name] == "first"]
    alone = [device for device in cell.devices if sides[device.name] == "alone"]
    centre = [device for device in alone if device.name == CENTRE] if first else []
    if first and not centre:
        raise LayoutError(f"{cell.name} pairs its devices but has no {CENTRE} to mirror them about")
    for device in centre:
        alone.remove(device)
    floor = Floor(tuple(_pairs(alone, order)), tuple(reversed(_pairs(first, order))),
                  _pairs(centre, order)[0] if centre else None)
    placed = [name for pair in floor.columns + floor.half + ((floor.centre,) if floor.centre else ())
              for name in pair if name] + [partner(name) for pair in floor.half for name in pair if name]
    if sorted(placed) != sorted(names):
        raise LayoutError(f"the floor plan of {cell.name} does not place every device of its table once")
    return floor


def _mirror_nets(devices, floor):
    mirror = {}
    for pair in floor.half:
        for name in pair:
            if name:
                one, other = devices[name], devices[partner(name)]
                mirror.update({one.drain: other.drain, one.source: other.source, one.gate: other.gate})
    return mirror


def _twins(cell):
    """Nets of the second side whose devices all lie on that side, each with its partner on the first."""
    devices = {device.name: device for device in cell.devices}
    mirror = _mirror_nets(devices, _floor(cell))
    sides = {}
    for device in cell.devices:
        side = _side(device.name, list(devices))
        for net in (device.drain, device.gate, device.source):
            sides.setdefault(net, set()).add(side)
    return {mirror[net]: net for net in mirror if mirror[net] != net and net not in cell.ports and
            sides[net] == {"first"} and sides.get(mirror[net]) == {"second"}}


def _place(cell, sizes, shape, join=True):
    """Columns of the cell placed along the row, the mirrored side set from its partners; the row length."""
    devices = {device.name: device for device in cell.devices}
    floor = _floor(cell)
    ahead = [each for pair in floor.columns + floor.half for each in _split(devices, pair, sizes, shape)]
    before = sum(len(_split(devices, pair, sizes, shape)) for pair in floor.columns)
    if floor.centre:
        ahead += _split(devices, floor.centre, sizes, shape)
    pitches = orient(ahead)[:-1]
    # The image of the column beside the centre meets the centre's other end, so it shares a diffusion
    # only with a centre device whose ends are on one net
    if floor.half and any(device.nets[0] != device.nets[-1] for device in ahead[-1].devices):
        pitches[-1] = None
    if not join:
        pitches = [None] * len(pitches)

    # The columns before the mirror line, from the left
    steps = _placement(shape).vgrid
    x = None
    for index, current in enumerate(ahead):
        if x is None:
            x = max((N_END if device.device.kind == "nmos" else P_END) + device.shape.contacts[0] -
                    device.shape.activ[0] for device in current.devices)
        elif pitches[index - 1]:
            x = previous.x + pitches[index - 1]
        else:
            x = previous.x + previous.reach + ACT_SPACE + max(device.shape.contacts[0] - device.shape.activ[0]
                                                              for device in current.devices)
        x = int(steps[steps >= x][0])
        current.place(x)
        previous = current
    columns = list(ahead)

    # The mirror image about the centre column's middle, each device right-aligned as its partner is left
    twice = None
    if floor.half:
        centre = ahead[-1]
        twice = 2 * centre.x + max(device.shape.extent for device in centre.devices)
        mirror = _mirror_nets(devices, floor)
        for source in reversed(ahead[before:-1]):
            pair = [partner(device.device.name) if device else None for device in source.rows]
            image = _column(devices, pair, sizes, shape)
            for original, device in zip(source.rows, image.rows):
                if device is not None:
                    device.x = twice - original.x - original.shape.extent
                    device.left = mirror.get(original.nets[-1], original.nets[-1])
            image.x = min(device.x for device in image.devices)
            columns.append(image)

    # Gaps between columns that share no diffusion, halfway between their Activ
    for left, right in zip(columns, columns[1:]):
        if not any(one and other and one.columns[-1] == other.columns[0] for one, other in zip(left.rows, right.rows)):
            edge = max(device.activ[2] for device in left.devices)
            start = min(device.activ[0] for device in right.devices)
            left.gap = (edge + start) // 2 // STEP * STEP
    last = columns[-1]
    length = max(device.activ[2] + (N_END if device.device.kind == "nmos" else P_END) for device in last.devices)
    return columns, math.ceil(length / STEP) * STEP, twice


def _fits(cell, sizes, columns, shape):
    """Raise LayoutError, naming the device and the ng that would fit, where the NMOS and PMOS of the row
    do not fit across it with the well between them, or a lone PMOS row clear of the substrate tie."""
    nmos = max((each.nmos for each in columns if each.nmos), key=lambda device: device.shape.height, default=None)
    pmos = max((each.pmos for each in columns if each.pmos), key=lambda device: device.shape.height, default=None)
    if nmos and pmos:
        short = nmos.shape.height + pmos.shape.height - (shape.p_top - shape.n_bottom - 2 * NWELL_ENCLOSURE)
        device = nmos if nmos.shape.height >= pmos.shape.height else pmos
    elif pmos:
        short = pmos.shape.height - (shape.p_top - TIE[1] - NWELL_TIE - NWELL_ENCLOSURE)
        device = pmos
    else:
        short = nmos.shape.height - (shape.vdd[0] - M1_SPACE - shape.n_bottom)
        device = nmos
    if short <= 0:
        return
    size = sizes[device.device.size]
    finger = size.finger_um * 1000 - short
    need = ""
    if finger >= 150:
        count = math.ceil(size.w_um * 1000 / finger)
        while round(size.w_um * 1000) % (count * 10):
            count += 1
        need = f"; ng = {count} or more would fit"
    raise LayoutError(f"{device.device.name} ({device.device.size}): fingers of {size.finger_um:.3f} um do not fit "
                      f"in a {shape.height / 1000} um row of {cell.name}, {short} nm short{need}")


def plan(cell, sizes, height, through, join=True, lines=None, crossing=None):
    """Place the devices of one periphery cell; sizes are its table's, through the tracks of the column's
    through nets. A row outside the column gives its own lines ({net: kind}) and crossing nets ({net: end})."""
    shape = row(height)
    columns, length, twice = _place(cell, sizes, shape, join)
    _fits(cell, sizes, columns, shape)
    pmos = [each.pmos for each in columns if each.pmos]
    nwell = min((device.bottom for device in pmos), default=shape.p_top) - NWELL_ENCLOSURE
    ties = (WELL_TIE_END + WELL_TIE // 2, length - WELL_TIE_END - WELL_TIE // 2)
    for device in pmos:
        if min(device.activ[0] - ties[0], ties[1] - device.activ[2]) > WELL_TIE_REACH:
            raise LayoutError(f"{device.device.name} is farther than {WELL_TIE_REACH / 1000} um from a well tie")
    slots = place.slots(columns, ties)
    p = Plan(cell, length, shape, columns, _grids(slots, length, shape), nwell)
    p.x["ties"] = ties
    p.x["twice"] = twice
    p.twins = _twins(cell) if twice else {}
    p.lines = {net: (through[net], kind) for net, kind in (_lines(cell) if lines is None else lines).items()}
    p.crossing = _crossing(cell) if crossing is None else dict(crossing)
    return p


# ----------------------------------------------------------------------
# Fixed shapes and terminals
# ----------------------------------------------------------------------

def _ties(p):
    """The substrate tie and VSS rail along the bottom edge, the well and its ties at both ends, and the
    VDD rail along the top."""
    length, shape = p.length, p.row
    found = [Shape("Activ", (0, TIE[0], length, TIE[1]), "VSS"),
             Shape("pSD", (-SELECT_END, TIE_SELECT[0], length + SELECT_END, TIE_SELECT[1])),
             Shape("Metal1", (0, shape.vss[0], length, shape.vss[1]), "VSS"),
             Shape("Metal1", (0, shape.vdd[0], length, shape.vdd[1]), "VDD")]
    middle = sum(TIE) // 2
    for x in range(SITE // 2, length - CONT // 2 - CONT_IN_ACTIV + 1, TAP_PITCH):
        found.append(Shape("Cont", around(x, middle, CONT // 2, CONT // 2), "VSS"))
    top = shape.p_top + NWELL_ENCLOSURE
    found.append(Shape("NWell", (0, p.nwell, length, top)))
    found.append(Shape("pSD", (0, shape.p_top + PSD_OVER_PMOS, length, shape.height)))
    low, high = p.nwell + NWELL_TIE, top - NWELL_TIE
    count = (high - low - CONT - 2 * CONT_IN_ACTIV) // (CONT + CONT_SPACE) + 1
    if count < 1:
        raise LayoutError(f"the well of {p.cell.name} is too narrow for its ties")
    for x in p.x["ties"]:
        found.append(Shape("Activ", (x - WELL_TIE // 2, low, x + WELL_TIE // 2, high), "VDD"))
        first = (low + high) // 2 - (count - 1) * (CONT + CONT_SPACE) // 2
        for index in range(count):
            found.append(Shape("Cont", around(x, first + index * (CONT + CONT_SPACE), CONT // 2, CONT // 2), "VDD"))
        found.append(Shape("Metal1", (x - LINE["Metal1"], first - CONT // 2 - 50, x + LINE["Metal1"], shape.vdd[1]),
                           "VDD"))
    return found


def _ends(p):
    """Keep-outs beyond both ends of the row, so that what the router draws keeps half the spacing
    to the row end and the rows abut; Metal3 opens where a through net leaves the row. Metal4 keeps
    half its spacing to both sides as well, which are the column's edges: only the crossing lines
    reach them, and they are drawn on to the sides after routing."""
    found = []
    low, high = -p.row.height, 2 * p.row.height
    for bottom, top in ((low, -SIDE), (p.row.height + SIDE, high)):
        found.append(Shape("Metal4", (-p.row.height, bottom, p.length + p.row.height, top), "end", drawn=False))
    for layer in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"):
        half = SPACE[layer] // 2
        cuts = [(low, high)]
        if layer == "Metal3":
            reach = LINE[layer] + SPACE[layer] + half
            for y, kind in sorted(p.lines.values()):
                if kind in ("top", "bottom"):
                    cuts[-1:] = [(cuts[-1][0], y - reach), (y + reach, high)]
        for bottom, top in cuts:
            found += [Shape(layer, (-p.row.height, bottom, -half, top), "end", drawn=False),
                      Shape(layer, (p.length + half, bottom, p.length + p.row.height, top), "end", drawn=False)]
    return found


def _line_terminals(p, nets, fixed):
    """Through nets on their Metal3 tracks: drawn whole where they pass on to both ends, drawn from the
    chosen node to their end where they end here, and kept free where the column draws them."""
    slots, tracks, length = p.slots, p.tracks, p.length
    half = LINE["Metal3"]
    for net, (y, kind) in p.lines.items():
        track = tracks.index(y)
        if kind == "pass":
            fixed.append(Shape("Metal3", (0, y - half, length, y + half), net, drawn=False))
            p.metals[track].discard(3)
            continue
        if kind == "own":
            fixed.append(Shape("Metal3", (0, y - half, length, y + half), net))
            nodes = {(slot, track, 3): (0, []) for slot in range(len(slots))}
            nets[net].append(Terminal(nodes, joined=True, name=f"{net} along the row"))
            continue
        nodes = {}
        for slot, x in enumerate(slots):
            box = (0, y - half, x, y + half) if kind == "top" else (x, y - half, length, y + half)
            nodes[(slot, track, 3)] = ((box[2] - box[0]) / TRACK_PITCH * Router.ACROSS[3], [Shape("Metal3", box, net)])
        nets[net].append(Terminal(nodes, name=f"{net} to the {kind} end"))


def _crossing_terminals(p, nets):
    """Crossing nets on Metal4 across the whole row, each on a via stack from a Metal2 track; a net shared
    with the neighbouring row keeps to the two slots at that end and runs on towards it on Metal4. The
    lines stop short of the sides while routed, and the line is the Metal4 landing of its vias."""
    slots, tracks, metals, height, length = p.slots, p.tracks, p.metals, p.row.height, p.length
    eligible = [slot for slot, x in enumerate(slots) if LINE_END <= x - LINE["Metal4"] and
                x + LINE["Metal4"] <= length - LINE_END]
    ends = {"start": eligible[:2], "end": eligible[-2:]}
    reserved = {slot for end in p.crossing.values() if end for slot in ends[end]}
    full = [y for y, allowed in zip(tracks, metals) if 4 in allowed]
    stub = full[len(full) // 2]
    p.x["stub"] = stub
    for net, end in p.crossing.items():
        nodes = {}
        for slot in ends[end] if end else [slot for slot in eligible if slot not in reserved]:
            x = slots[slot]
            line = [Shape("Metal4", (x - LINE["Metal4"], SIDE, x + LINE["Metal4"], height - SIDE), net)]
            if end:
                reach = (x, stub - LINE["Metal4"], length - MX_SPACE // 2, stub + LINE["Metal4"]) if end == "end" \
                    else (MX_SPACE // 2, stub - LINE["Metal4"], x, stub + LINE["Metal4"])
                line.append(Shape("Metal4", reach, net))
            for track, y in enumerate(tracks):
                if 3 in metals[track]:
                    shapes = via(2, x, y, STACK_LANDING, STACK_LANDING, net) + \
                        [shape for shape in via(3, x, y, STACK_LANDING, net=net) if shape.layer != "Metal4"]
                    nodes[(slot, track, 2)] = (0, shapes + line)
        spine = {node: [(node[0], track, 4) for track in range(len(tracks)) if 4 in metals[track]] for node in nodes}
        nets[net].append(Terminal(nodes, name=f"{net} on Metal4", spine=spine))


def _terminals(p, fixed):
    nets = place.device_terminals(p.columns, p.slots, p.tracks, p.metals, p.row, GATE_CONTACT)
    _line_terminals(p, nets, fixed)
    _crossing_terminals(p, nets)
    for port in p.cell.ports:
        if port not in ("VDD", "VSS") and port not in nets:
            raise LayoutError(f"{p.cell.name}: port {port} reaches no device")
    return nets


# ----------------------------------------------------------------------
# Row wiring
# ----------------------------------------------------------------------

class RowRouter(Router):
    """The router of a periphery row. A Via3 too near a side of the row for the Metal4 landing that runs
    along its line takes the landing turned across, so that the Metal4 keeps clear of the side."""

    def __init__(self, fixed, p):
        super().__init__(Shapes(fixed), p.slots, p.tracks, p.metals)
        self.height = p.row.height

    def _moves(self, node, net):
        long, short = LANDING["Metal4"][1], LANDING["Metal4"][0]
        for after, cost, shapes in super()._moves(node, net):
            y = self.tracks[node[1]]
            if {node[2], after[2]} == {3, 4} and not SIDE + long <= y <= self.height - SIDE - long:
                x = self.slots[node[0]]
                shapes = [Shape("Metal4", around(x, y, long, short), net) if shape.layer == "Metal4" else shape
                          for shape in shapes]
            yield after, cost, shapes


# ----------------------------------------------------------------------
# Mirrored wiring
# ----------------------------------------------------------------------

class MirroredRouter(RowRouter):
    """A router that draws a net of the second side as the mirror image of its partner's wiring, right
    after the partner and where the image fits the fixed shapes, so that both sides of the comparator
    carry the same wires."""

    def __init__(self, fixed, p):
        super().__init__(fixed, p)
        self.twins, self.twice = p.twins, p.x["twice"]
        self.second = {first: second for second, first in p.twins.items()}
        self.mirrored, self.drawn_now = set(), set()

    def image(self, net, shapes):
        return [Shape(shape.layer, (self.twice - shape.box[2], shape.box[1], self.twice - shape.box[0], shape.box[3]),
                      net, shape.drawn, shape.space) for shape in shapes]

    def connect(self, net, terminals):
        if net in self.drawn_now:
            self.drawn_now.discard(net)
            return
        super().connect(net, terminals)
        twin = self.second.get(net)
        if twin is None:
            return
        if twin in self.used:
            self.routed.remove(twin)
        steps = [(("mirror", place), self.image(twin, shapes)) for place, shapes in self.used[net]]
        shapes = [shape for _, found in steps for shape in found]
        # The image may share room with other nets, as any route may; they give way in the next rounds
        if self.fixed.all_fit(shapes) and self.routed.clashes(shapes) is not None:
            self.used[twin] = []
            for place, found in steps:
                self.take(twin, place, found)
            self.mirrored.add(twin)
            self.drawn_now.add(twin)
        else:
            self.mirrored.discard(twin)
            self.used.pop(twin, None)

    def mirror_fills(self):
        """Replace the area fills of every mirrored net by the image of its partner's."""
        for net in self.mirrored:
            kept = [(place, shapes) for place, shapes in self.used[net] if place[0] != "fill"]
            fills = [(("mirror", place), self.image(net, shapes)) for place, shapes in self.used[self.twins[net]]
                     if place[0] == "fill"]
            self.used[net] = kept + fills


# ----------------------------------------------------------------------
# Symmetric wiring
# ----------------------------------------------------------------------

WINDOW          = 800               # half width about the axis where the cross-coupled pairs change sides


@dataclass
class Symmetry:
    """The mirror of one comparator: its axis, nets with their images, and the pairs that cross."""

    twice: int                      # twice the axis
    length: int
    slots: dict                     # slot: its image
    nets: dict                      # net: the net of its image
    crossing: tuple = ()            # (net, partner) that change sides within the window
    edge: int = 0                   # last slot left of the window
    axis: int = None                # slot on the axis
    centre: list = field(default_factory=list)     # (net, terminal) of the centre column off the axis
    ports: list = field(default_factory=list)      # tracks of the crossing pairs' ports at the window
    neighbours: bool = True                         # each pair's two ports on neighbouring port tracks

    def box(self, box, layer):
        """The image of box, kept half a spacing inside the row's ends; a line that leaves the row at
        one end leaves it at the other."""
        low, high = self.twice - box[2], self.twice - box[0]
        if layer in SPACE and layer.startswith("Metal"):
            half = SPACE[layer] // 2
            if low < half < high:
                low = half
            if high > self.length - half > low:
                high = self.length - half
            if layer == "Metal3" and box[0] in (half, self.twice - self.length):
                high = self.length
        return low, box[1], high, box[3]

    def imaged(self, shape):
        return self.twice - shape.box[0] <= self.length

    def image(self, net, shapes):
        other = self.nets[net]
        return [Shape(shape.layer, self.box(shape.box, shape.layer), other, shape.drawn, shape.space)
                for shape in shapes if self.imaged(shape)]

    def node(self, node):
        slot = self.slots.get(node[0])
        return None if slot is None else (slot, *node[1:])


def symmetry(p, neighbours=True):
    """The mirror of the comparator's block, or None for a row without one; neighbours keeps the ports of
    each crossing pair on neighbouring tracks."""
    twice = p.x["twice"]
    if not twice:
        return None
    devices = {device.name: device for device in p.cell.devices}
    nets = {net: other for net, other in _mirror_nets(devices, _floor(p.cell)).items()
            if net == other or net not in p.cell.ports or other not in p.cell.ports}
    nets.update({other: net for net, other in nets.items()})
    slots = {slot: p.slots.index(twice - x) for slot, x in enumerate(p.slots) if twice - x in p.slots}
    edge = max(slot for slot, x in enumerate(p.slots) if 2 * x <= twice - 2 * WINDOW and slot in slots)
    axis = next((slot for slot, x in enumerate(p.slots) if 2 * x == twice), None)
    return Symmetry(twice, p.length, slots, nets, edge=edge, axis=axis, neighbours=neighbours)


def _half(symmetry, nets, p):
    """Terminals of the left half: each net's own there, and the images of its partner's on the right.
    A pair whose nets reach both sides also meets at the window's edge, each on a Metal2 track."""
    axis = symmetry.twice / 2
    symmetry.crossing = tuple((net, other) for net, other in symmetry.nets.items()
                              if net < other and not _one_side(nets, net, p))
    crossing = {net for pair in symmetry.crossing for net in pair}
    centre = {f"{kind} of {name}" for name in _centre_devices(p)
              for kind in ("gate", "contact 0", "contact 1", "contact 2")}
    found = {}
    for net, terminals in nets.items():
        if net not in symmetry.nets:
            found[net] = terminals
            continue
        other = symmetry.nets[net]
        # The centre gate takes its contact on the axis, so that the clock reaches it alike from both sides
        terminals = [_on_axis(terminal, symmetry, p) if terminal.name in centre and terminal.name.startswith("gate")
                     else terminal for terminal in terminals]
        # The centre device has one finger, its drain beside the axis: the net runs along a track through
        # the axis, and the drain joins it later
        aside = [terminal for terminal in terminals if terminal.name in centre and
                 any(p.slots[node[0]] * 2 != symmetry.twice for node in terminal.nodes)]
        through = symmetry.axis is not None and Terminal(
            {(symmetry.axis, track, 2): (0, []) for track, allowed in enumerate(p.metals) if 2 in allowed},
            name=f"{net} through the axis")
        if aside:
            if other != net or not through:
                raise RouteError(f"{net} reaches the centre column beside the axis")
            symmetry.centre += [(net, terminal) for terminal in aside]
            terminals = [terminal for terminal in terminals if terminal not in aside] + [through]
        # A net of its own image on both sides, but on no device of the axis, meets its image on the axis
        elif other == net and through and not _one_side(nets, net, p) and not any(
                all(2 * p.slots[node[0]] == symmetry.twice for node in terminal.nodes) for terminal in terminals):
            terminals = terminals + [through]
        reach = p.slots[symmetry.edge] + LANDING["Metal2"][0] if net in crossing else axis if other != net else None
        half, seen = [], set()
        for source, image in ((terminals, False), (terminals if other == net else nets.get(other, []), True)):
            for terminal in source:
                nodes, spine = {}, {}
                for node, (cost, shapes) in terminal.nodes.items():
                    x = p.slots[node[0]]
                    if image and x > axis and all(symmetry.imaged(shape) for shape in shapes):
                        target = symmetry.node(node)
                        if target is not None:
                            nodes[target] = (cost, symmetry.image(other, shapes))
                            spine[target] = [symmetry.node(each) for each in terminal.spine.get(node, [])
                                             if symmetry.node(each) is not None]
                    elif not image and x <= axis and (reach is None or all(shape.box[2] <= reach for shape in shapes)):
                        nodes[node] = (cost, shapes)
                        if node in terminal.spine:
                            spine[node] = terminal.spine[node]
                # A gate on the axis, or a rail, is its own image
                if nodes and not seen & set(nodes):
                    seen.update(nodes)
                    half.append(Terminal(nodes, terminal.joined, terminal.name, spine))
        if half:
            found[net] = half
    # Ports on tracks that leave Metal3 free for the other net of the pair to pass over
    lines = {y for y, _ in p.lines.values()}
    symmetry.ports = [track for track, allowed in enumerate(p.metals) if {2, 3} <= allowed and
                      p.tracks[track] not in lines]
    for net in crossing:
        ports = {(symmetry.edge, track, 2): (0, []) for track in symmetry.ports}
        found[net].append(Terminal(ports, name=f"{net} at the window"))
    return found


def _on_axis(terminal, symmetry, p):
    nodes = {node: each for node, each in terminal.nodes.items() if 2 * p.slots[node[0]] == symmetry.twice}
    return Terminal(nodes, terminal.joined, terminal.name, terminal.spine) if nodes else terminal


def _centre_devices(p):
    return [name for name in _floor(p.cell).centre or () if name]


def _one_side(nets, net, p):
    """True where every terminal of net lies on one side of the axis."""
    sides = {2 * p.slots[node[0]] < p.x["twice"] for terminal in nets[net] for node in terminal.nodes}
    return len(sides) == 1


class SymmetricRouter(RowRouter):
    """A router that draws, with every step of a net of the comparator's block, its mirror image for the
    net's partner, so that both sides carry the same wires. The pairs that cross keep out of the window
    about the axis, where a second pass joins each net to its image."""

    def __init__(self, fixed, p, symmetry):
        super().__init__(fixed, p)
        self.symmetry = symmetry
        self.images = {}
        self.image_free = {}
        self.alone = {}                 # net: its shapes that have no image
        self.reach = {net: p.slots[symmetry.edge] + LANDING["Metal2"][0] for pair in symmetry.crossing
                      for net in pair}
        # Lines that run the whole row pass over both nets of a pair alike
        self.lines = {y: net for net, (y, kind) in p.lines.items() if kind in ("top", "bottom")}

    @property
    def drawn(self):
        found = super().drawn
        for net, used in self.images.items():
            found.setdefault(self.symmetry.nets[net], []).extend(shape for _, shapes in used for shape in shapes)
        return found

    def _image(self, net, shapes):
        return self.symmetry.image(net, shapes) if net in self.symmetry.nets else []

    def _price(self, net, place, shapes):
        reach = self.reach.get(net)
        if reach is not None and any(shape.box[2] > reach for shape in shapes):
            return None
        # Pair nets keep off Metal2 under the lines that pass only one net of each pair
        other = self.symmetry.nets.get(net, net)
        if other != net and place[0] != "pick" and any(
                shape.layer == "Metal2" and self.lines.get((shape.box[1] + shape.box[3]) // 2, net) not in (net, other)
                for shape in shapes):
            return None
        if net in self.reach and place[0] == "pick" and not self._beside_partner(net, place[1]):
            return None
        price = super()._price(net, place, shapes)
        image = self._image(net, shapes)
        if price is None or not image:
            return price
        free = self.image_free.get((net, place))
        if free is None:
            free = self.image_free[(net, place)] = self.fixed.all_fit(image) and (
                self.symmetry.nets[net] == net or Shapes(shapes).clashes(image) == set())
        others = self.routed.clashes(image)
        if not free or others is None:
            return None
        return price + (1 + self.history[place]) * self.present * len(others)

    def _beside_partner(self, net, node):
        """False for a port at the window that is not on the next port track to the partner's, where
        the crossing would have to pass other ports or the nets through the axis between them."""
        if not self.symmetry.neighbours or node[0] != self.symmetry.edge or node[2] != 2:
            return True
        ports = self.ports(self.symmetry.nets[net])
        if not ports:
            return True
        low, high = sorted((ports[0][1], node[1]))
        between = [track for track in self.symmetry.ports if low < track < high]
        return high > low and not between and self.tracks[high] - self.tracks[low] <= 2 * TRACK_PITCH

    def ports(self, net):
        return [place[1] for place, _ in self.used.get(net, ()) if place[0] == "pick" and
                place[1][0] == self.symmetry.edge and place[1][2] == 2]

    def _within(self, net, shapes):
        return any(other.layer == shape.layer and gap(other.box, shape.box) <= SPACE[shape.layer]
                   for shape in shapes for other in self.alone.get(net, ()))

    def _drop(self, shapes):
        gone = {id(shape) for shape in shapes}
        for table in self.routed.layers.values():
            for bucket, found in table.items():
                table[bucket] = [shape for shape in found if id(shape) not in gone]

    def take(self, net, place, shapes):
        self.used.setdefault(net, [])
        super().take(net, place, shapes)
        image = self._image(net, shapes)
        if not image:
            return
        # A fill of the wires that join a pair within the window has no partner on the other side
        if place[0] == "fill" and (self._within(net, shapes) or not self.fixed.all_fit(image) or
                                   self.routed.clashes(image) != set()):
            return
        for shape in image:
            self.routed.add(shape)
        self.images.setdefault(net, []).append((("image", place), image))

    def connect(self, net, terminals):
        self._drop([shape for _, shapes in self.images.pop(net, []) for shape in shapes])
        super().connect(net, terminals)
        other = self.symmetry.nets.get(net)
        if other is not None and other != net:
            for _, shapes in self.images.get(other, []):
                for shape in shapes:
                    self.routed.add(shape)

    def clashes(self):
        found = super().clashes()
        for net, used in self.images.items():
            for place, shapes in used:
                others = self.routed.clashes(shapes)
                if others is None or others:
                    found.add(self.symmetry.nets[net])
                    found.add(net)
                    found.update(others or ())
                    self.history[place[1]] += CLASH_HISTORY
        return found

    def join(self, p, fixed):
        """Join each net of a crossing pair to its image within the window, on the plain router."""
        nets = {}
        for pair in self.symmetry.crossing:
            ports = {net: self.ports(net)[0] for net in pair}
            for net, other in (pair, reversed(pair)):
                nets[net] = [Terminal({ports[net]: (0, [])}, joined=True, name=f"{net} left of the window"),
                             Terminal({self.symmetry.node(ports[other]): (0, [])}, joined=True,
                                      name=f"{net} right of the window")]
        for net, terminal in self.symmetry.centre:
            axis = next(place[1] for place, _ in self.used[net] if place[0] == "pick" and
                        place[1][0] == self.symmetry.axis and place[1][2] == 2)
            nets[net] = [terminal, Terminal({axis: (0, [])}, joined=True, name=f"{net} on the axis")]
        if not nets:
            return
        drawn = [shape for shapes in self.drawn.values() for shape in shapes]
        plain = route(nets, p.slots, p.tracks, p.metals, fixed + drawn, RowRouter(fixed + drawn, p), fill=False)
        for net, used in plain.used.items():
            for place, shapes in used:
                Router.take(self, net, ("window", place), shapes)
                self.alone.setdefault(net, []).extend(shapes)


# ----------------------------------------------------------------------
# Periphery rows
# ----------------------------------------------------------------------

def _to_sides(p, drawn):
    """The routed shapes with the crossing lines, and their images, drawn on to both sides of the row."""
    height = p.row.height

    def line(each):
        return each.layer == "Metal4" and (each.box[1], each.box[3]) == (SIDE, height - SIDE)
    return {net: [replace(each, box=(each.box[0], 0, each.box[2], height)) if net in p.crossing and line(each)
                  else each for each in shapes] for net, shapes in drawn.items()}


def _assemble(p, fixed, router):
    """The routed row as a laygo2 design with its ports; p.x takes the places of the crossing lines."""
    length, shape = p.length, p.row
    drawn = _to_sides(p, router.drawn)
    pins = [("Metal1", "VSS", (0, shape.vss[0], length, shape.vss[1])),
            ("Metal1", "VDD", (0, shape.vdd[0], length, shape.vdd[1]))]
    for net in p.crossing:
        line = next(each for each in drawn[net] if each.layer == "Metal4" and each.box[1] == 0 and
                    each.box[3] == shape.height)
        pins.append(("Metal4", net, line.box))
        p.x[net] = (line.box[0] + line.box[2]) // 2
    for net, (y, kind) in p.lines.items():
        if kind == "own":
            pins.append(("Metal3", net, (0, y - LINE["Metal3"], length, y + LINE["Metal3"])))
        elif kind != "pass":
            edge = 0 if kind == "top" else length
            line = next(each for each in drawn[net] if each.layer == "Metal3" and
                        edge in (each.box[0], each.box[2]) and each.box[1] == y - LINE["Metal3"])
            pins.append(("Metal3", net, line.box))
    pinned = {(layer, box) for layer, _, box in pins}

    out = Drawing(p.cell.name)
    out.rect("prBoundary", 0, 0, length, shape.height)
    for device in placed(p).values():
        device.draw(out)
    for each in fixed + [each for shapes in drawn.values() for each in shapes]:
        if each.drawn and (each.layer, each.box) not in pinned:
            out.rect(each.layer, *each.box)
    for layer, net, box in pins:
        out.pin(layer, net, *box)
    return out.design


def placed(p):
    return {device.device.name: device for each in p.columns for device in each.devices}


def check(cell, p, sizes):
    """Raise LayoutError where the drawn transistors or their nets differ from the cell's table. A port
    that no device reaches, as VSS of the precharge, has only its rail to show."""
    reached = {net for device in p.cell.devices for net in (*device.nets, device.bulk)}
    place.check(cell, placed(p), sizes, p.cell.devices, [port for port in p.cell.ports if port in reached])


def draw_row(cell, sizes, height, through, lines=None, crossing=None):
    """One periphery cell as a laygo2 design, and its plan; sizes are the cell's table. Raises LayoutError
    rather than return a drawing whose devices or nets differ from the table, or that breaks a spacing."""
    failures = []
    for join, mode in ((True, "symmetric"), (True, "symmetric, any ports"), (True, "mirrored"), (True, "plain"),
                       (False, "plain")):
        p = plan(cell, sizes, height, through, join, lines, crossing)
        fixed = place.device_shapes(p.columns, p.row) + _ties(p) + _ends(p)
        mirror = symmetry(p, mode == "symmetric") if mode.startswith("symmetric") else None
        if mode.startswith("symmetric") and mirror is None:
            continue
        try:
            nets = _terminals(p, fixed)
            if mirror:
                nets = _half(mirror, nets, p)
                router = route(nets, p.slots, p.tracks, p.metals, fixed, SymmetricRouter(fixed, p, mirror), fill=False)
                router.join(p, fixed)
                fill_area(router, fixed)
                p.mirrored = tuple(sorted(mirror.nets[net] for net in router.images))
            else:
                mirrored = mode == "mirrored"
                router = MirroredRouter(fixed, p) if mirrored and p.twins else RowRouter(fixed, p)
                router = route(nets, p.slots, p.tracks, p.metals, fixed, router,
                               [net for pair in p.twins.items() for net in reversed(pair)] if mirrored else ())
                if mirrored and p.twins:
                    router.mirror_fills()
                p.mirrored = tuple(sorted(getattr(router, "mirrored", ())))
            design = _assemble(p, fixed, router)
        except RouteError as error:
            failures.append(str(error))
            continue
        scratch, drawn, errors = drawn_errors(design)
        if errors:
            failures.append("; ".join(errors[:3]))
            continue
        check(drawn, p, sizes)
        return design, p
    raise LayoutError(f"{cell.name} could not be drawn: {' | '.join(failures)}")


# ----------------------------------------------------------------------
# tcim_column
# ----------------------------------------------------------------------

SHARED = ("WE", "PCH_B", "SAE", "VH", "VL", "VDD", "VSS")


def _column_into(design, plans, through, cell, x0=0, suffix="", first=True):
    """Place the rows of one column under the array column whose bitcell plan is cell, with the wires of
    the column itself; plans holds the plan of every row by name. Pins of the nets of the column carry
    suffix, and only the first column of a design pins the shared nets."""
    width = cell.width
    height = TOP_SPACE + SUPPLY_SPACE + sum(p.length for p in plans.values())
    shape = next(iter(plans.values())).row

    def rect(layer, box):
        design.append(Rect(xy=[[x0 + box[0], box[1]], [x0 + box[2], box[3]]], layer=[layer, "drawing"]))

    def pin(layer, net, box):
        if net in SHARED and not first:
            rect(layer, box)
            return
        name = net if net in SHARED else net + suffix
        design.append(Pin(xy=[[x0 + box[0], box[1]], [x0 + box[2], box[3]]], layer=[layer, "pin"], netname=name,
                          name=f"{name}_{len(design.pins)}"))

    # Rows from the top, each turned so that its start faces the array and its VSS edge the left
    top, starts = height - TOP_SPACE, {}
    for name, p in plans.items():
        design.append(Instance(xy=[x0, top], libname="alrit", cellname=name, name=f"X{name[5:]}{suffix}",
                               transform="R270"))
        starts[name] = top
        top -= p.length

    # Nets of the array: Metal4 pins on the bitcell's columns, down onto their tracks
    least = math.ceil(AREA["Metal4"] / TOP_SPACE / STEP) * STEP + STEP
    middle = height - TOP_SPACE // 2
    for net, key in FROM_TOP.items():
        x, track = cell.x[key], through[net]
        low, high = min(x, track) - LINE["Metal4"], max(x, track) + LINE["Metal4"]
        if high - low < least:
            centre = (low + high) // 2 // STEP * STEP
            low, high = centre - least // 2, centre + least // 2
        shift = max(MX_SPACE // 2 - low, 0) - max(high - width + MX_SPACE // 2, 0)
        rect("Metal4", (low + shift, height - TOP_SPACE, high + shift, height))
        pin("Metal4", net, (x - LINE["Metal4"], height - TOP_SPACE, x + LINE["Metal4"], height))
        rect("Via3", around(track, middle, VIA // 2, VIA // 2))
        rect("Metal3", (track - LINE["Metal3"], height - TOP_SPACE, track + LINE["Metal3"],
                        middle + LANDING["Metal3"][0]))

    # pSD of the tie and over the well runs on to the array's tie; the gap would break the pSD spacing
    for low, high in ((TIE_SELECT[0], TIE_SELECT[1]), (shape.p_top + PSD_OVER_PMOS, shape.height)):
        rect("pSD", (low, height - TOP_SPACE, high, height))

    # Through nets over the rows that keep their tracks free, and out at the foot
    for name, p in plans.items():
        for net, (track, kind) in p.lines.items():
            if kind == "pass":
                rect("Metal3", (track - LINE["Metal3"], starts[name] - p.length, track + LINE["Metal3"], starts[name]))
    for net in FROM_BOTTOM:
        track = through[net]
        pin("Metal3", net, (track - LINE["Metal3"], 0, track + LINE["Metal3"], SUPPLY_SPACE))

    # Crossing nets, pinned on the line of the first row that has each
    for name, p in plans.items():
        for net in p.crossing:
            y = starts[name] - p.x[net]
            if p.crossing[net] != "start":
                pin("Metal4", net, (0, y - LINE["Metal4"], width, y + LINE["Metal4"]))

    # Rails down the column, joined to the supply straps across its foot on upright landings
    reach = STACK_LANDING[0]
    straps = (("VSS", shape.vss, MX_SPACE // 2 + reach), ("VDD", shape.vdd, SUPPLY_SPACE - MX_SPACE // 2 - reach))
    rect("Metal1", (shape.vss[0], 0, shape.vss[1], height))
    rect("Metal1", (shape.vdd[0], straps[1][2] - reach, shape.vdd[1], height - TOP_SPACE))
    for net, rail, y in straps:
        x = sum(rail) // 2
        for level in (1, 2, 3):
            rect(f"Via{level}", around(x, y, VIA // 2, VIA // 2))
        for metal in ("Metal2", "Metal3"):
            rect(metal, around(x, y, LINE[metal], reach))
        pin("Metal4", net, (0, y - SUPPLY_STRAP // 2, width, y + SUPPLY_STRAP // 2))

    # Crossing lines shared by two rows, bridged where the rows meet
    names = list(plans)
    for upper, lower in zip(names, names[1:]):
        for net, end in plans[upper].crossing.items():
            if end == "end" and plans[lower].crossing.get(net) == "start":
                x = plans[upper].x["stub"]
                meet = starts[lower]
                rect("Metal4", (x - LINE["Metal4"], meet - MX_SPACE, x + LINE["Metal4"], meet + MX_SPACE))
    return height


def column_ports(columns=1):
    if columns == 1:
        return list(column.COLUMN_PORTS)
    own = [net for net in column.COLUMN_PORTS if net not in SHARED]
    return [f"{net}{index}" for index in range(columns) for net in own] + \
        [net for net in column.COLUMN_PORTS if net in SHARED]


def _columns_design(name, plans, through, cell, columns):
    design = Design(name=name, libname="alrit")
    for index in range(columns):
        height = _column_into(design, plans, through, cell, index * cell.width, "" if columns == 1 else str(index),
                              index == 0)
    design.append(Rect(xy=[[0, 0], [columns * cell.width, height]], layer=["prBoundary", "drawing"]))
    return design


def rows(sizes, cell_sizes):
    """Every cell of the column periphery as {name: (design, plan)}; sizes are {table: {device: Size}},
    cell_sizes the bitcell's, whose width the rows take as their height."""
    cell = bitcell.plan(cell_sizes)
    through = through_tracks(cell.width, cell_sizes)
    return {each.name: draw_row(each, sizes[each.table], cell.width, through) for each in column.COLUMN_ORDER}


def columns(drawn, cell_sizes):
    """The column and two columns abutted, as {name: (design, parts)}, from the rows as drawn."""
    cell = bitcell.plan(cell_sizes)
    through = through_tracks(cell.width, cell_sizes)
    plans = {name: p for name, (_, p) in drawn.items()}
    parts = [design for design, _ in drawn.values()]
    return {name: (_columns_design(name, plans, through, cell, count), parts)
            for name, count in (("tcim_column", 1), ("tcim_column_2x", 2))}


def draw(sizes, cell_sizes):
    """Every cell of the column periphery, the column and two columns abutted, as {name: (design, parts)}."""
    drawn = rows(sizes, cell_sizes)
    found = {name: (design, []) for name, (design, _) in drawn.items()}
    found.update(columns(drawn, cell_sizes))
    return found
