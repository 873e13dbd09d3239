# ----------------------------------------------------------------------
# stdcells.py  blocks of sg13g2_stdcell gates in rows, routed
# ----------------------------------------------------------------------
# The kit cells keep to Metal1. Each pin is lifted on a short vertical
# Metal2 stub to a Metal3 track of its own row, and a net that spans rows,
# or leaves at the top or the bottom edge, runs on one Metal4 column.
# Metal5 and above stay free for the macro.

import functools
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import stdcell
from ..stdcell import SUPPLIES, CellError
from . import array, bitcell, export, kit
from .draw import HEIGHT, SITE, VIA, LayoutError
from .route import VIA_APART, gap

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

PITCH       = 420               # Metal3 tracks and Metal4 columns
TRACKS      = 9                 # Metal3 tracks in a row
FIRST_TRACK = 210               # lowest track over the row's bottom edge
HALF        = 100               # half width of the Metal2 to Metal4 lines
LAND        = 145               # line past the centre of the via at its end
SPACE       = 210               # Metal2 to Metal4
LEAST       = 720               # shortest line 200 nm wide, for the area rule
SIDE        = 10                # Metal1 around a Via1 on a kit pin
ENDCAP      = 50                # and past it on two opposite sides
M1_SPACE    = 180
M1_EDGE     = 90                # added Metal1 to the cell's side, half the spacing
GRID        = 5

EDGE        = 1920              # fill at each row end, under the supply straps
STRAP       = 150               # half width of the Metal2 supply straps
STRAPS      = {"VSS": 480, "VDD": 1200}    # strap centres from the block's edge
RAIL        = 220               # half height of the Metal1 rails
RAIL_VIA    = 100               # Via1 inside a rail at the block's top or bottom edge
PORT        = 400               # pin shape at a port's end
DRIVEN      = 320               # Metal4 column left of the dummy row, clear of its first bitline
FAR_REACH   = 600               # replica line past the dummy row's right end
STEPS       = 200000            # track search steps in a row before giving up

FILLS       = (8, 4, 2, 1)      # sg13g2_fill_N, N sites wide
REPLICA     = re.compile(r"tcim_bitcell_1x(\d+)")
TIED        = ("WWL0", "LP0", "LN0")
BITLINES    = ("c0", "c4", "r2")  # BL, BLB and RBL in the bitcell's plan

# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------


@dataclass(frozen=True, eq=False)
class Macro:
    """A kit cell from the LEF in nm: its size, {pin: [(layer, box)]}, pin directions and obstructions."""

    name: str
    width: int
    height: int
    pins: dict
    directions: dict
    blocked: tuple


def _nm(word):
    return round(float(word) * 1000)


@functools.cache
def _read_lef(path):
    found, macro, pin, section, layer = {}, None, None, None, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = {"name": words[1], "size": None, "pins": {}, "directions": {}, "blocked": []}
            found[words[1]] = macro
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macro["size"] = (_nm(words[1]), _nm(words[3]))
        elif words[0] == "PIN":
            pin, section = words[1], "pin"
            macro["pins"][pin] = []
        elif words[0] == "DIRECTION" and section == "pin":
            macro["directions"][pin] = words[1]
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON") and section:
            numbers = [_nm(word) for word in words[1:] if word not in ("MASK", "ITERATE")]
            box = (min(numbers[0::2]), min(numbers[1::2]), max(numbers[0::2]), max(numbers[1::2]))

            # A polygon's box may hold no metal, so it only keeps added Metal1 away
            if section == "pin" and words[0] == "RECT":
                macro["pins"][pin].append((layer, box))
            else:
                macro["blocked"].append((layer, box))
        elif words[0] == "END" and words[1:] == [macro["name"]]:
            macro, section = None, None
        elif words[0] == "END" and section == "pin" and words[1:] == [pin]:
            section = None
    return {name: Macro(name, *entry["size"], entry["pins"], entry["directions"], tuple(entry["blocked"]))
            for name, entry in found.items() if entry["size"]}


def macros():
    """Every kit cell of the LEF by name."""
    path = stdcell.kit_lef()
    if not Path(path).is_file():
        raise CellError(f"{path} not found; the sg13g2_stdcell LEF is missing")
    return _read_lef(str(path))


def kit_layout():
    path = stdcell.kit_gds()
    if not Path(path).is_file():
        raise CellError(f"{path} not found; the sg13g2_stdcell GDS is missing")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def _check_macro(macro, layout):
    """Raise CellError unless the kit cell keeps to Metal1 in its LEF and its GDS, as the routing over it assumes."""
    shapes = [shape for shapes in macro.pins.values() for shape in shapes] + list(macro.blocked)
    above = sorted({layer for layer, _ in shapes if layer != "Metal1"})
    cell = layout.cell(macro.name)
    if cell is None:
        raise CellError(f"{stdcell.kit_gds()} has no cell {macro.name}")
    upper = {number for name, (number, _) in kit.LAYERS.items() if name.startswith(("Metal", "Via"))}
    upper.discard(kit.LAYERS["Metal1"][0])
    drawn = sorted({layout.get_info(index).layer for index in layout.layer_indexes()
                    if layout.get_info(index).layer in upper and not cell.bbox_per_layer(index).empty()})
    if above or drawn:
        raise CellError(f"{macro.name} uses {', '.join(above) or f'GDS layers {drawn}'}; only kit cells of Metal1 "
                        "can lie under the routing")


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclass
class Placed:
    gate: stdcell.Gate
    cell: str
    row: int
    x: int
    width: int

    @property
    def mirrored(self):
        return self.row % 2 == 1

    def box(self, box):
        """A box of the cell in the block's coordinates."""
        x0, y0, x1, y1 = box
        if self.mirrored:
            top = (self.row + 1) * HEIGHT
            return (self.x + x0, top - y1, self.x + x1, top - y0)
        return (self.x + x0, self.row * HEIGHT + y0, self.x + x1, self.row * HEIGHT + y1)

    def trans(self):
        if self.mirrored:
            return db.Trans(db.Trans.M0, self.x, (self.row + 1) * HEIGHT)
        return db.Trans(self.x, self.row * HEIGHT)


@dataclass
class Drawn:
    """A drawn block: its size in nm, {port: (layer, box)} of its labels, {(gate, pin): Via1 centre}, its gates
    and its fill."""

    name: str
    width: int
    height: int
    ports: dict
    pins: dict
    placed: list
    fills: list


def _fills(width):
    """Fill cells, widest first, that make up width."""
    found = []
    for sites in FILLS:
        while width >= sites * SITE:
            found.append(f"sg13g2_fill_{sites}")
            width -= sites * SITE
    if width:
        raise LayoutError(f"a gap of {width} nm is no whole number of sites")
    return found


def _place(block, table, replica_width):
    """Gates from the left of each row, spread in whole sites over the widest row, and fill in every gap."""
    kit_rows = [row for row, gates in enumerate(block.rows) if all(gate.cell in table for gate in gates)]
    lengths = {row: sum(table[gate.cell].width for gate in block.rows[row]) for row in kit_rows}
    right = EDGE + max(lengths.values())
    if replica_width:
        right = max(right, EDGE + replica_width + FAR_REACH + PITCH)
    right = -(-right // SITE) * SITE
    placed, fills = [], []

    def fill(row, x, width):
        for name in _fills(width):
            fills.append(Placed(None, name, row, x, table[name].width))
            x += table[name].width
        return x

    for row, gates in enumerate(block.rows):
        if row not in kit_rows:
            if len(gates) != 1:
                raise LayoutError(f"{block.name}: {gates[0].name} ({gates[0].cell}) needs a row of its own")
            placed.append(Placed(gates[0], gates[0].cell, row, EDGE, replica_width))
            continue
        slack = (right - EDGE - lengths[row]) // SITE
        x, used = fill(row, 0, EDGE), 0
        for index, gate in enumerate(gates):
            shift = slack * (2 * index + 1) // (2 * len(gates))
            x, used = fill(row, x, (shift - used) * SITE), shift
            placed.append(Placed(gate, gate.cell, row, x, table[gate.cell].width))
            x += table[gate.cell].width
        fill(row, x, right + EDGE - x)
    return placed, fills, right + EDGE, kit_rows


# ----------------------------------------------------------------------
# Pins and nets
# ----------------------------------------------------------------------

@dataclass
class Terminal:
    gate: str
    pin: str
    row: int
    spots: list         # (x_lo, x_hi, y_lo, y_hi, patch) where a Via1 centre may go


@dataclass
class Net:
    name: str           # the routed piece
    label: str          # the circuit's net
    terminals: list
    side: str = None
    column: int = None  # a Metal4 column fixed beforehand
    reach: tuple = ()   # heights that the column reaches beyond its tracks

    @property
    def rows(self):
        return sorted({terminal.row for terminal in self.terminals})


def _snap(value, up=False):
    return -(-value // GRID) * GRID if up else value // GRID * GRID


def _around(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def _overlap(a, b):
    width, height = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return width * height if width > 0 and height > 0 else 0


@functools.cache
def _via_spots(macro, pin):
    """Where a Via1 centre may go on a kit pin, in the cell's coordinates, as (x_lo, x_hi, y_lo, y_hi, patch).
    patch is Metal1 to add where the pin's own rectangles hold no via, else None."""
    own = [box for layer, box in macro.pins[pin] if layer == "Metal1"]
    found = []
    for x0, y0, x1, y1 in own:
        for along_x, along_y in ((SIDE, ENDCAP), (ENDCAP, SIDE)):
            spot = (_snap(x0 + VIA // 2 + along_x, True), _snap(x1 - VIA // 2 - along_x),
                    _snap(y0 + VIA // 2 + along_y, True), _snap(y1 - VIA // 2 - along_y), None)
            if spot[0] <= spot[1] and spot[2] <= spot[3]:
                found.append(spot)
    return found or _patched(macro, pin, own)


def _patched(macro, pin, own):
    """A Via1 with Metal1 added around it, clear of the cell's other metal and of its sides."""
    others = [box for name, shapes in macro.pins.items() if name != pin for layer, box in shapes if layer == "Metal1"]
    others += [box for layer, box in macro.blocked if layer == "Metal1"]
    best = None
    for x0, y0, x1, y1 in own:
        for x in range(_snap(x0 - LAND), x1 + LAND, 2 * GRID):
            for y in range(_snap(y0 - LAND), y1 + LAND, 2 * GRID):
                for half_x, half_y in ((VIA // 2 + ENDCAP, VIA // 2 + SIDE), (VIA // 2 + SIDE, VIA // 2 + ENDCAP)):
                    patch = _around(x, y, half_x, half_y)
                    overlap = sum(_overlap(patch, box) for box in own)
                    if (patch[0] < M1_EDGE or patch[2] > macro.width - M1_EDGE or 2 * overlap < _area(patch)
                            or any(gap(patch, other) < M1_SPACE for other in others)
                            or any(0 < gap(patch, box) < M1_SPACE for box in own)):
                        continue
                    score = (_area(patch) - overlap, abs(x - (x0 + x1) // 2) + abs(y - (y0 + y1) // 2))
                    if best is None or score < best[0]:
                        best = (score, (x, x, y, y, patch))
    if best is None:
        raise LayoutError(f"pin {pin} of {macro.name} has no place for a Via1")
    return [best[1]]


def _spots(placed, macro, pin):
    found = []
    for x_lo, x_hi, y_lo, y_hi, patch in _via_spots(macro, pin):
        x0, y0, x1, y1 = placed.box((x_lo, y_lo, x_hi, y_hi))
        found.append((x0, x1, y0, y1, patch and placed.box(patch)))
    return found


def _nets(block, placed, table):
    """{name: Net} of every net to route, and the replica's Placed or None."""
    by_gate = {one.gate.name: one for one in placed}
    replica = next((one for one in placed if one.cell not in table), None)
    nets = {}
    for net, pins in block.nets().items():
        if net in SUPPLIES:
            tied = [f"{gate}.{pin}" for gate, pin in pins if replica is None or gate != replica.gate.name]
            if tied:
                raise LayoutError(f"{block.name}: {tied[0]} is tied to {net}; a kit gate takes no supply on a pin")
            continue
        terminals = [Terminal(gate, pin, by_gate[gate].row, _spots(by_gate[gate], table[by_gate[gate].cell], pin))
                     for gate, pin in pins if by_gate[gate] is not replica]
        side = block.sides.get(net)
        if net in block.ports and side not in ("left", "right", "top", "bottom"):
            raise LayoutError(f"{block.name}: port {net} has no side")
        if len(pins) > 1 or side:
            if not terminals:
                raise LayoutError(f"{block.name}: {net} reaches no kit gate")
            nets[net] = Net(net, net, terminals, side)
    return nets, replica


def _replica_nets(block, nets, replica, placed, table, line_y, driven, far):
    """Split the replica's read word line into the piece from its driver to the dummy row's left end and
    the piece from the far end to the gates that sense it."""
    gate = replica.gate
    bitlines = {f"{name}{column}" for column in range(int(REPLICA.fullmatch(gate.cell)[1]))
                for name in ("BL", "BLB", "RBL")}
    if set(gate.pins) != bitlines | set(TIED) | {"RWL0"} or any(gate.pins[pin] != "VSS" for pin in TIED):
        raise LayoutError(f"{block.name}: {gate.name} must tie WWL0, LP0 and LN0 to VSS and RWL0 to its driver")
    if any(len(block.nets()[gate.pins[pin]]) > 1 for pin in bitlines):
        raise LayoutError(f"{block.name}: the bitlines of {gate.name} must stay open")
    line = gate.pins["RWL0"]
    net = nets.pop(line)
    by_gate = {one.gate.name: one for one in placed}
    drivers = [terminal for terminal in net.terminals
               if table[by_gate[terminal.gate].cell].directions.get(terminal.pin) == "OUTPUT"]
    sensed = [terminal for terminal in net.terminals if terminal not in drivers]
    if len(drivers) != 1 or not sensed or net.side:
        raise LayoutError(f"{block.name}: {line} needs one driver, a gate that senses it, and no port")
    if any(terminal.row != replica.row - 1 for terminal in net.terminals):
        raise LayoutError(f"{block.name}: the gates on {line} must lie in the row under {gate.name}")
    nets[line] = Net(line, line, drivers, column=driven, reach=(line_y,))
    nets[f"{line}:far"] = Net(f"{line}:far", line, sensed, column=far, reach=(line_y,))


# ----------------------------------------------------------------------
# Shapes placed so far
# ----------------------------------------------------------------------

class Room:
    """Routing shapes by layer, in buckets of x, each with its net (None for a shape of the replica)."""

    BUCKET = 2000

    def __init__(self):
        self.shapes = {}

    def _buckets(self, layer, box):
        first, last = (box[0] - SPACE) // self.BUCKET, (box[2] + SPACE) // self.BUCKET
        return [(layer, column) for column in range(first, last + 1)]

    def add(self, layer, box, net):
        entry = (box, net)
        for key in self._buckets(layer, box):
            self.shapes.setdefault(key, []).append(entry)
        return layer, entry

    def remove(self, token):
        layer, entry = token
        for key in self._buckets(layer, entry[0]):
            self.shapes[key].remove(entry)

    def near(self, layer, box):
        seen = set()
        for key in self._buckets(layer, box):
            for entry in self.shapes.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    def fits(self, layer, box, net):
        """A cut keeps VIA_APART from every other cut. Metal keeps its spacing from every shape but one of
        its own net that it overlaps in line, which merges into a plain rectangle."""
        for other, owner in self.near(layer, box):
            apart = gap(box, other)
            if layer.startswith("Via"):
                if other != box and apart < VIA_APART:
                    return False
                continue
            if apart >= SPACE:
                continue
            in_line = (other[0], other[2]) == (box[0], box[2]) or (other[1], other[3]) == (box[1], box[3])
            if owner != net or apart > 0 or not in_line:
                return False
        return True


# ----------------------------------------------------------------------
# Tracks in a row
# ----------------------------------------------------------------------

@dataclass
class Piece:
    """The part of a net in one row."""

    net: Net
    row: int
    terminals: list
    columns: list       # Metal4 columns that land in this row
    edge: str = None    # left or right, for a port that leaves in this row


@dataclass
class Chosen:
    piece: Piece
    track: int
    vias: list          # (terminal, x, via y, Metal1 patch)
    line: tuple         # the Metal3 box
    tokens: list        # its shapes in the Room


def _track_y(row, track):
    return row * HEIGHT + FIRST_TRACK + track * PITCH


def _stretch(low, high):
    """[low, high] lengthened about its middle to LEAST."""
    if high - low >= LEAST:
        return low, high
    grow = _snap((LEAST - (high - low) + 1) // 2, True)
    return low - grow, high + grow


def _stubs(x, via_y, track_y):
    """Metal2 boxes that may join a Via1 at via_y to a Via2 at track_y, centred first."""
    low, high = min(via_y, track_y) - LAND, max(via_y, track_y) + LAND
    if high - low >= LEAST:
        return [(x - HALF, low, x + HALF, high)]
    centred = _stretch(low, high)
    return [(x - HALF, centred[0], x + HALF, centred[1]), (x - HALF, low, x + HALF, low + LEAST),
            (x - HALF, high - LEAST, x + HALF, high)]


def _via_xs(spot):
    low, high = spot[0], spot[1]
    middle = _snap((low + high) // 2)
    found = [middle]
    for x in (low, high, _snap((low + middle) // 2), _snap((middle + high) // 2)):
        if x not in found:
            found.append(x)
    return found


class Tracks:
    """Gives every piece of a row a Metal3 track, and each of its pins a Via1 spot and a Metal2 stub."""

    def __init__(self, room, width):
        self.room = room
        self.width = width

    def _take(self, layer, box, net, tokens):
        if not self.room.fits(layer, box, net):
            return False
        tokens.append(self.room.add(layer, box, net))
        return True

    def _release(self, tokens, mark=0):
        while len(tokens) > mark:
            self.room.remove(tokens.pop())

    def _line(self, piece, xs, y):
        low, high = _stretch(0 if piece.edge == "left" else min(xs) - LAND,
                             self.width if piece.edge == "right" else max(xs) + LAND)
        if low < 0:
            low, high = 0, high - low
        if high > self.width:
            low, high = low - (high - self.width), self.width
        return (low, y - HALF, high, y + HALF)

    def _terminal(self, net, terminal, track_y, tokens):
        """(via x, via y, patch) of a stub from the pin to the track, or None."""
        options = []
        for index, spot in enumerate(terminal.spots):
            via_y = min(max(track_y, spot[2]), spot[3])
            for x in _via_xs(spot):
                options.append((abs(via_y - track_y), abs(x - (spot[0] + spot[1]) // 2), index, x, via_y))
        for _, _, index, x, via_y in sorted(options):
            mark = len(tokens)
            if (self._take("Via1", _around(x, via_y, VIA // 2, VIA // 2), net, tokens)
                    and self._take("Via2", _around(x, track_y, VIA // 2, VIA // 2), net, tokens)):
                for stub in _stubs(x, via_y, track_y):
                    if self._take("Metal2", stub, net, tokens):
                        return x, via_y, terminal.spots[index][4]
            self._release(tokens, mark)
        return None

    def place(self, piece, track):
        y = _track_y(piece.row, track)
        name = piece.net.name
        tokens, vias = [], []
        for terminal in piece.terminals:
            found = self._terminal(name, terminal, y, tokens)
            if found is None:
                self._release(tokens)
                return None
            vias.append((terminal, *found))
        line = self._line(piece, [via[1] for via in vias] + piece.columns, y)
        cuts = [_around(x, y, VIA // 2, VIA // 2) for x in piece.columns]
        taken = self._take("Metal3", line, name, tokens) and all(self._take("Via3", cut, name, tokens) for cut in cuts)
        if not taken:
            self._release(tokens)
            return None
        return Chosen(piece, track, vias, line, tokens)

    def row(self, pieces):
        """Depth first over the pieces, ports and the longest first. Raises LayoutError where none fits."""
        def length(piece):
            xs = [x for terminal in piece.terminals for spot in terminal.spots for x in spot[:2]] + piece.columns
            return (piece.edge is not None, max(xs) - min(xs))

        def preferred(piece):
            ys = [(spot[2] + spot[3]) / 2 for terminal in piece.terminals for spot in terminal.spots[:1]]
            middle = sum(ys) / len(ys) if ys else (piece.row + 0.5) * HEIGHT
            return sorted(range(TRACKS), key=lambda track: abs(_track_y(piece.row, track) - middle))

        order = sorted(pieces, key=length, reverse=True)
        chosen, steps = [], [0]

        def search(index):
            if index == len(order):
                return True
            for track in preferred(order[index]):
                steps[0] += 1
                if steps[0] > STEPS:
                    return False
                found = self.place(order[index], track)
                if found is None:
                    continue
                chosen.append(found)
                if search(index + 1):
                    return True
                self._release(chosen.pop().tokens)
            return False

        if not search(0):
            for one in chosen:
                self._release(one.tokens)
            raise LayoutError(f"no tracks found in row {order[0].row} for "
                              f"{', '.join(piece.net.name for piece in order)}")
        return chosen


# ----------------------------------------------------------------------
# Metal4 columns
# ----------------------------------------------------------------------

def _column_rows(net, rows):
    found = set(net.rows) | {y // HEIGHT for y in net.reach}
    if net.side == "bottom":
        found |= set(range(max(found) + 1))
    if net.side == "top":
        found |= set(range(min(found), rows))
    return min(found), max(found)


def _columns(nets, rows, width, blocked):
    """{net: x} of every net that needs a Metal4 column. Columns over the same or neighbouring rows keep a
    pitch apart, because a column may end a via's height past its row, and from the Metal4 lines in
    blocked, {row: [x]}."""
    taken = [(net.column, *_column_rows(net, rows)) for net in nets.values() if net.column is not None]
    found = {net.name: net.column for net in nets.values() if net.column is not None}
    wanted = [net for net in nets.values()
              if net.column is None and (len(net.rows) > 1 or net.side in ("top", "bottom"))]
    wanted.sort(key=lambda net: (_column_rows(net, rows)[0] - _column_rows(net, rows)[1], net.name))
    for net in wanted:
        low, high = _column_rows(net, rows)
        lines = [x for row, xs in blocked.items() if low - 1 <= row <= high + 1 for x in xs]
        xs = sorted((spot[0] + spot[1]) // 2 for terminal in net.terminals for spot in terminal.spots[:1])
        middle = _snap((xs[(len(xs) - 1) // 2] + xs[len(xs) // 2]) // 2)

        def clear(x):
            return (EDGE + HALF <= x <= width - EDGE - HALF
                    and all(abs(x - other) >= PITCH or high + 1 < bottom or low > top + 1
                            for other, bottom, top in taken)
                    and all(abs(x - line) >= PITCH for line in lines))

        x = next((x for step in range(0, width, 4 * GRID) for x in (middle - step, middle + step) if clear(x)), None)
        if x is None:
            raise LayoutError(f"no Metal4 column left for {net.name}")
        found[net.name] = x
        taken.append((x, low, high))
    return found


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _layer(layout, name, purpose="drawing"):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, {"drawing": datatype, "pin": kit.PIN, "label": kit.LABEL}[purpose])


def _replica_cell(layout, sizes, columns):
    """The dummy row from the array generator, flattened into one cell."""
    design, part = array.draw(sizes, 1, columns, driven=True)
    return export.to_cell(design, layout, {part.name: export.to_cell(part, layout)})


def _obstacles(room, layout, cell, trans):
    """The replica's routing layers, which stubs and tracks keep clear of."""
    for name in ("Metal2", "Metal3", "Via1", "Via2", "Via3"):
        region = db.Region(cell.begin_shapes_rec(_layer(layout, name))).merged().transformed(trans)
        for polygon in region.each():
            box = polygon.bbox()
            room.add(name, (box.left, box.bottom, box.right, box.top), None)


def draw(block, sizes=None):
    """The block in a new klayout.db layout, its top cell named after it, and its Drawn record. sizes are the
    bitcell's, needed for a replica row."""
    stdcell.check(block)
    table = macros()
    source = kit_layout()
    for name in sorted({gate.cell for gate in block.gates if gate.cell.startswith("sg13g2_")}
                       | {f"sg13g2_fill_{sites}" for sites in FILLS}):
        if name not in table:
            raise CellError(f"the kit LEF {stdcell.kit_lef()} has no cell {name}")
        _check_macro(table[name], source)
    others = [gate for gate in block.gates if not gate.cell.startswith("sg13g2_")]
    unknown = [gate for gate in others if not REPLICA.fullmatch(gate.cell)]
    if unknown:
        raise CellError(f"{block.name}: gate {unknown[0].name} is a {unknown[0].cell}, which neither the kit nor "
                        "alrit draws in rows")
    if len(others) > 1 or (others and sizes is None):
        raise LayoutError(f"{block.name}: one replica row can be drawn, with the bitcell sizes")

    # Placement
    plan = bitcell.plan(sizes) if others else None
    count = int(REPLICA.fullmatch(others[0].cell)[1]) if others else 0
    placed, fills, width, kit_rows = _place(block, table, count * plan.width if plan else 0)
    height = len(block.rows) * HEIGHT
    nets, replica = _nets(block, placed, table)
    ends = {}
    if replica:
        top = (replica.row + 1) * HEIGHT
        line_y = top - plan.y["rwl"] if replica.mirrored else replica.row * HEIGHT + plan.y["rwl"]
        ends = {"driven": EDGE - DRIVEN, "far": replica.x + replica.width + FAR_REACH, "y": line_y}
        _replica_nets(block, nets, replica, placed, table, line_y, ends["driven"], ends["far"])

    # Kit cells copied in, and the replica drawn
    layout = export.new_layout()
    cell = layout.create_cell(block.name)
    masters = {}
    for name in sorted({one.cell for one in placed + fills if one.cell in table}):
        masters[name] = layout.create_cell(name)
        masters[name].copy_tree(source.cell(name))
    if replica:
        masters[replica.cell] = _replica_cell(layout, sizes, count)
    for one in placed + fills:
        cell.insert(db.CellInstArray(masters[one.cell].cell_index(), one.trans()))

    # Columns, then tracks row by row from the bottom
    blocked = {}
    if replica:
        blocked[replica.row] = [replica.x + column * plan.width + plan.x[key] for column in range(count)
                                for key in BITLINES]
    columns = _columns(nets, len(block.rows), width, blocked)
    room = Room()
    for net, x in STRAPS.items():
        for centre in (x, width - x):
            room.add("Metal2", (centre - STRAP, 0, centre + STRAP, height), net)
    if replica:
        _obstacles(room, layout, masters[replica.cell], replica.trans())
    tracks, chosen = Tracks(room, width), []
    for row in range(len(block.rows)):
        pieces = []
        for net in nets.values():
            here = [terminal for terminal in net.terminals if terminal.row == row]
            edge = net.side if net.side in ("left", "right") and row == min(net.rows) else None
            if here or edge:
                pieces.append(Piece(net, row, here, [columns[net.name]] if net.name in columns else [], edge))
        if pieces:
            chosen += tracks.row(pieces)

    def rect(layer, box):
        cell.shapes(_layer(layout, layer)).insert(db.Box(*box))

    ports = _draw_routes(rect, chosen, nets, columns, width, height)
    ports.update(_draw_straps(rect, len(block.rows), kit_rows, width, height, replica is not None))
    if replica:
        _draw_replica_ends(rect, replica, plan, ends, kit_rows)
    missing = [port for port in block.ports if port not in ports]
    if missing:
        raise LayoutError(f"{block.name}: ports {', '.join(missing)} were not drawn")
    for port in block.ports:
        layer, box = ports[port]
        rect(layer, box)
        cell.shapes(_layer(layout, layer, "pin")).insert(db.Box(*box))
        cell.shapes(_layer(layout, layer, "label")).insert(db.Text(port, db.Trans(db.Box(*box).center())))

    keep = set(cell.called_cells()) | {cell.cell_index()}
    for index in [each.cell_index() for each in layout.each_cell() if each.cell_index() not in keep]:
        layout.delete_cell(index)
    pins = {(via[0].gate, via[0].pin): via[1:3] for one in chosen for via in one.vias}
    return layout, Drawn(block.name, width, height, {port: ports[port] for port in block.ports}, pins, placed, fills)


def _draw_routes(rect, chosen, nets, columns, width, height):
    """Stubs, tracks, columns and their vias; {port: (layer, box)} of the signal ports."""
    ports, landed = {}, {}
    for one in chosen:
        y = _track_y(one.piece.row, one.track)
        rect("Metal3", one.line)
        for layer, (box, _) in one.tokens:
            if layer in ("Metal2", "Via1", "Via2", "Via3"):
                rect(layer, box)
        for _, _, _, patch in one.vias:
            if patch:
                rect("Metal1", patch)
        if one.piece.columns:
            landed.setdefault(one.piece.net.name, []).append(y)
        if one.piece.edge == "left":
            ports[one.piece.net.label] = ("Metal3", (0, one.line[1], PORT, one.line[3]))
        if one.piece.edge == "right":
            ports[one.piece.net.label] = ("Metal3", (width - PORT, one.line[1], width, one.line[3]))

    for name, x in columns.items():
        net = nets[name]
        ys = landed.get(name, []) + list(net.reach)
        low = 0 if net.side == "bottom" else min(ys) - LAND
        high = height if net.side == "top" else max(ys) + LAND
        if net.side == "top":
            low = min(low, high - LEAST)
        else:
            high = max(high, low + LEAST)
        rect("Metal4", (x - HALF, low, x + HALF, high))
        if net.side == "bottom":
            ports[net.label] = ("Metal4", (x - HALF, 0, x + HALF, PORT))
        if net.side == "top":
            ports[net.label] = ("Metal4", (x - HALF, height - PORT, x + HALF, height))
    return ports


def _draw_straps(rect, rows, kit_rows, width, height, replica):
    """Metal2 supply straps at both row ends, with a Via1 on every rail that meets them; their ports."""
    ports = {}
    for net, x in STRAPS.items():
        for centre in (x, width - x):
            rect("Metal2", (centre - STRAP, 0, centre + STRAP, height))
            for level in range(rows + 1):
                railed = level in kit_rows or level - 1 in kit_rows or (replica and centre == x)
                if ("VDD" if level % 2 else "VSS") != net or not railed:
                    continue
                y = level * HEIGHT
                y = y + RAIL_VIA if level == 0 else y - RAIL_VIA if y == height else y
                rect("Via1", _around(centre, y, VIA // 2, VIA // 2))
        ports[net] = ("Metal2", (x - STRAP, 0, x + STRAP, height))
    return ports


def _draw_replica_ends(rect, replica, plan, ends, kit_rows):
    """WWL0, LP0 and LN0 of the dummy row to the left VSS strap, RWL0 to its columns at both ends."""
    top = (replica.row + 1) * HEIGHT

    def at(key):
        return top - plan.y[key] if replica.mirrored else replica.row * HEIGHT + plan.y[key]

    # Tied lines, joined on Metal3 over the strap
    strap, reach = STRAPS["VSS"], replica.x + SITE
    ties = [at(pin[:-1].lower()) for pin in TIED]
    for y in ties:
        rect("Metal3", (strap - LAND, y - HALF, reach, y + HALF))
    rect("Metal3", (strap - STRAP, min(ties) - HALF, strap + STRAP, max(ties) + HALF))
    for y in (min(ties), max(ties)):
        rect("Via2", _around(strap, y, VIA // 2, VIA // 2))

    # The dummy row's VSS rail out to the strap, where no row of gates shares it
    rail = top if replica.mirrored else replica.row * HEIGHT
    if (replica.row + 1 if replica.mirrored else replica.row - 1) not in kit_rows:
        rect("Metal1", (strap - STRAP, rail - RAIL, reach, rail + RAIL))

    # RWL0 at both ends
    y = ends["y"]
    rect("Metal3", (ends["driven"] - LAND, y - HALF, reach, y + HALF))
    rect("Metal3", (replica.x + replica.width - SITE, y - HALF, ends["far"] + LAND, y + HALF))
    for x in (ends["driven"], ends["far"]):
        rect("Via3", _around(x, y, VIA // 2, VIA // 2))


def write_gds(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
