# ----------------------------------------------------------------------
# rowenc.py  layout of tcim_rowenc on the SG13_dev PCells
# ----------------------------------------------------------------------

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from .. import rowenc as encoder
from . import bitcell, export, kit
from .draw import (ACT_SPACE, CONT, CONT_SPACE, CONT_TO_ACTIV, GATE_TO_PSD, HEIGHT, M1_SPACE, MX_SPACE, NWELL_ENCLOSURE,
                   NWELL_TIE, POLY_PAD, POLY_SPACE, POLY_TO_ACTIV, PSD_SPACE, RAIL, SD_BELOW, SITE, TAP, TAP_PITCH,
                   VIA, VIA_SPACE, WIDE_SPACE, Drawing, LayoutError)

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

TRACK_PITCH     = 420               # Metal2 and Metal3 tracks, and the Metal1 nodes on them
ENDCAP          = 180               # GatPoly beyond Activ in the PCells
BAR             = 130               # GatPoly that joins the fingers of a level device
N_BOTTOM        = SD_BELOW          # lowest NMOS Activ
P_TOP           = HEIGHT - TAP - GATE_TO_PSD - 30   # highest PMOS Activ, its pSD clear of the VDD tie
EDGE_M2         = 55                # Metal2 to the right edge, clear of the bitcell's bitline strap
EDGE_M3         = 300               # wide Metal3 to the right edge, clear of the bitcell's bitline landing
TAP_TO_WELL     = NWELL_TIE + 20    # substrate tie to the PMOS block, its pSD clear of the PMOS pSD
LONE_STRIP      = 110               # half width of Metal1 on a shared diffusion that nothing else reaches
BESIDE          = 260               # gate contact to the Activ it serves, its Metal1 clear of the first column
ACROSS_CONTACT  = 255               # gate contact to the Activ behind it, its Metal1 clear of the last column

# Half widths of lines and half sizes of via landings
LINE            = {"Metal1": 80, "Metal2": 100, "Metal3": 100, "Metal4": 100}
LANDING         = {"Metal1": (145, 105), "Metal2": (145, 100), "Metal3": (145, 100), "Metal4": (100, 145)}
CONTACT_LANDING = (180, 125)        # Metal1 at a lone gate contact, large enough for the area rule
STACK_LANDING   = (360, 100)        # Metal2 and Metal3 in a via stack, long enough for the area rule
GATE_LANDING    = (145, 160)        # Metal1 at a contact of a level gate
STRAP_LANDING   = (CONT // 2 + 50, CONT // 2)   # Metal1 at a contact that a Metal1 strap leaves
AREA            = {"Metal1": 90000, "Metal2": 144000, "Metal3": 144000, "Metal4": 144000}

# Magic merges vias no farther apart than the rule into one cut, as if a whole row were a single via
# at one end, so vias keep 10 nm more than the rule, even in rows of one net.
VIA_APART       = VIA_SPACE + 10
VIA_PITCH       = VIA + VIA_APART
SPACE           = {"Metal1": M1_SPACE, "Metal2": MX_SPACE, "Metal3": MX_SPACE, "Metal4": MX_SPACE,
                   "GatPoly": POLY_SPACE, "Cont": CONT_SPACE, "Via1": VIA_APART, "Via2": VIA_APART,
                   "Via3": VIA_APART}
CUTS            = ("Cont", "Via1", "Via2", "Via3")

LEVEL_SIZES     = ("level_vdd", "level_mid", "level_vss")
ROUTE_ROUNDS    = 24
SHARING_GROWTH  = 1.5               # rise per round of the price of sharing room with another net
CLASH_HISTORY   = 0.5               # lasting price that a place takes on each round it clashes


@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str = None
    drawn: bool = True
    space: int = 0          # spacing that this shape asks of others, beyond the layer's rule


def _around(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _diagonal(a, b):
    """True where two boxes are apart both across and up and down, so that only their corners face."""
    return (b[0] > a[2] or a[0] > b[2]) and (b[1] > a[3] or a[1] > b[3])


def _gap(a, b):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = b[0] - a[2] if b[0] > a[2] else a[0] - b[2] if a[0] > b[2] else 0
    dy = b[1] - a[3] if b[1] > a[3] else a[1] - b[3] if a[1] > b[3] else 0
    return math.hypot(dx, dy) if dx and dy else dx + dy


def _via(level, x, y, lower=None, upper=None, net=None):
    """A via with its two landings as shapes."""
    lower = lower or LANDING[f"Metal{level}"]
    upper = upper or LANDING[f"Metal{level + 1}"]
    return [Shape(f"Via{level}", _around(x, y, VIA // 2, VIA // 2), net),
            Shape(f"Metal{level}", _around(x, y, *lower), net),
            Shape(f"Metal{level + 1}", _around(x, y, *upper), net)]


def _via_rows(low, high):
    """Centres of the vias that fit in [low, high] at the via pitch, centred."""
    count = (high - low - VIA) // VIA_PITCH + 1
    if count < 1:
        return []
    start = ((low + high) // 2 - (count - 1) * VIA_PITCH // 2) // 10 * 10
    return [start + index * VIA_PITCH for index in range(count)]


# ----------------------------------------------------------------------
# Shapes and spacing
# ----------------------------------------------------------------------

class Shapes:
    """Rectangles of the cell by layer with their nets, and the spacing checks of the router."""

    BUCKET = 1000

    def __init__(self, shapes=()):
        self.layers = defaultdict(lambda: defaultdict(list))
        for shape in shapes:
            self.add(shape)

    def _buckets(self, box, reach=0):
        columns = range((box[0] - reach) // self.BUCKET, (box[2] + reach) // self.BUCKET + 1)
        rows = range((box[1] - reach) // self.BUCKET, (box[3] + reach) // self.BUCKET + 1)
        return [(column, row) for column in columns for row in rows]

    def add(self, shape):
        for bucket in self._buckets(shape.box):
            self.layers[shape.layer][bucket].append(shape)

    def near(self, layer, box, reach):
        table = self.layers.get(layer, {})
        buckets = self._buckets(box, reach)
        if len(buckets) == 1:
            return table.get(buckets[0], ())
        found = {}
        for bucket in buckets:
            for shape in table.get(bucket, ()):
                found[id(shape)] = shape
        return found.values()

    def fits(self, shape):
        """True where shape keeps its spacing to every shape of its layer on another net, and cuts to all cuts."""
        return self.clashes([shape]) == set()

    def remove(self, net):
        for table in self.layers.values():
            for bucket, shapes in table.items():
                table[bucket] = [shape for shape in shapes if shape.net != net]

    def clashes(self, shapes):
        """Nets whose shapes are too close to any of shapes, or None where one of shapes crowds a shape
        of its own net in a way that no fill joins: a cut near another cut, or metal corner to corner."""
        found = set()
        for shape in shapes:
            rule = max(SPACE.get(shape.layer, 0), shape.space)
            cut = shape.layer in CUTS
            for other in self.near(shape.layer, shape.box, max(rule, WIDE_SPACE)):
                if _gap(shape.box, other.box) >= max(rule, other.space):
                    continue
                if other.net != shape.net:
                    found.add(other.net)
                elif other.box != shape.box and (cut or _diagonal(shape.box, other.box)):
                    return None
        return found

    def clear(self, layer, box, reach):
        return all(_gap(box, other.box) >= reach for other in self.near(layer, box, reach))

    def all_fit(self, shapes):
        for shape in shapes:
            if not self.fits(shape):
                return False
            if shape.layer == "GatPoly" and not self.clear("Activ", shape.box, POLY_TO_ACTIV):
                return False
            if shape.layer == "Cont" and not self.clear("Activ", shape.box, CONT_TO_ACTIV):
                return False
        return True


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

def _crowded(steps):
    """The place of the first of steps that crowds an earlier one of the same net, or None."""
    earlier = Shapes()
    for place, shapes in steps:
        if earlier.clashes(shapes) is None:
            return place
        for shape in shapes:
            earlier.add(shape)
    return None


@dataclass
class Terminal:
    """Nodes where a net may join a device or a port: all joined already, or one of them to be chosen."""

    nodes: dict             # node: (cost, shapes drawn when the node is chosen)
    joined: bool = False
    name: str = ""
    spine: dict = field(default_factory=dict)   # node: further nodes that its shapes join, once chosen


class RouteError(Exception):
    """A net that the router could not join."""


class Router:
    """Maze router on slots (Metal1 and Metal4 running up and down) and tracks (Metal2 and Metal3 across).

    Nets are routed again and again while they clash, each time at a higher price for sharing room with
    another net, until none clash. A place that clashed before costs more, and sharing it far more."""

    UP = {1: 1.5, 2: 3.0, 4: 1.2}       # cost of a track step on the metals that run up and down
    ACROSS = {1: 2.5, 2: 1.0, 3: 1.3}   # cost of a track pitch on the metals that run across
    # Via3 often sits on a Via2 with no Metal3 wire between them, so its Metal3 landing meets the area
    # rule alone, and so does the Metal2 landing of a Via2 that stands on a Via1. A long Metal3 landing
    # on every Via2 as well took the Metal3 tracks that the narrow decode needs.
    STACKED = {2: (STACK_LANDING, None), 3: (STACK_LANDING, None)}

    def __init__(self, fixed, slots, tracks, metals):
        self.fixed = fixed
        self.routed = Shapes()
        self.slots = slots
        self.tracks = tracks
        self.metals = metals            # track index: metals that may run on it
        self.used = {}                  # net: (place, shapes) of every step and choice it made
        self.history = defaultdict(float)
        self.present = 1.0
        self.free = {}

    @property
    def drawn(self):
        return {net: [shape for _, shapes in used for shape in shapes] for net, used in self.used.items()}

    def _moves(self, node, net):
        slot, track, metal = node
        x, y = self.slots[slot], self.tracks[track]
        layer, half = f"Metal{metal}", LINE[f"Metal{metal}"]
        if metal in self.UP:
            for step in (-1, 1):
                other = track + step
                if 0 <= other < len(self.tracks) and metal in self.metals[other]:
                    y2 = self.tracks[other]
                    box = (x - half, min(y, y2) - half, x + half, max(y, y2) + half)
                    yield (slot, other, metal), self.UP[metal], [Shape(layer, box, net)]
        if metal in self.ACROSS:
            for step in (-1, 1):
                other = slot + step
                if 0 <= other < len(self.slots):
                    x2 = self.slots[other]
                    cost = abs(x2 - x) / TRACK_PITCH * self.ACROSS[metal]
                    box = (min(x, x2) - half, y - half, max(x, x2) + half, y + half)
                    yield (other, track, metal), cost, [Shape(layer, box, net)]
        for other in (metal - 1, metal + 1):
            if other in self.metals[track] and metal in self.metals[track]:
                level = min(metal, other)
                yield (slot, track, other), 2.0, _via(level, x, y, *self.STACKED.get(level, (None, None)), net=net)

    def _price(self, net, place, shapes):
        """Extra cost of drawing shapes for net at place, or None where they can't be drawn."""
        free = self.free.get((net, place))
        if free is None:
            free = self.free[(net, place)] = self.fixed.all_fit(shapes)
        if not free:
            return None
        others = self.routed.clashes(shapes)
        if others is None:
            return None
        return self.history[place] + (1 + self.history[place]) * self.present * len(others)

    def _estimate(self, targets):
        """A lower bound of the cost from a node to the nearest target, for the A* search."""
        ends = {(self.slots[slot], track) for slot, track, _ in targets}
        across, up = min(self.ACROSS.values()) / TRACK_PITCH, min(self.UP.values())
        known = {}

        def estimate(node):
            key = node[:2]
            if key not in known:
                x = self.slots[key[0]]
                known[key] = min(abs(x - end_x) * across + abs(key[1] - end_track) * up for end_x, end_track in ends)
            return known[key]
        return estimate

    def _search(self, net, sources, targets, banned):
        """Cheapest path from a source node to a target node, as (target, source, path of (place, shapes)),
        through none of the places in banned."""
        estimate = self._estimate(targets)
        distance = dict(sources)
        before = {}
        heap = [(cost + estimate(node), index, node) for index, (node, cost) in enumerate(sources.items())]
        heapq.heapify(heap)
        done = set()
        counter = len(heap)
        while heap:
            _, _, node = heapq.heappop(heap)
            if node[0] == "end":
                target = node[1]
                path = []
                while target in before:
                    previous, place, shapes = before[target]
                    path.append((place, shapes))
                    target = previous
                path.reverse()
                return node[1], target, path
            if node in done:
                continue
            done.add(node)
            cost = distance[node]
            if node in targets:
                heapq.heappush(heap, (cost + targets[node], counter, ("end", node)))
                counter += 1
            for after, step, shapes in self._moves(node, net):
                if after in done:
                    continue
                place = (node, after) if node < after else (after, node)
                price = None if place in banned else self._price(net, place, shapes)
                if price is None:
                    continue
                total = cost + step + price
                if total < distance.get(after, math.inf):
                    distance[after] = total
                    before[after] = (node, place, shapes)
                    heapq.heappush(heap, (total + estimate(after), counter, after))
                    counter += 1
        return None

    def take(self, net, place, shapes):
        for shape in shapes:
            self.routed.add(shape)
        self.used[net].append((place, shapes))

    def _apart(self, net, shapes):
        """True where the poly among shapes, merged with the poly of its own net, keeps the poly spacing."""
        poly = [shape.box for shape in shapes if shape.layer == "GatPoly"]
        if not poly:
            return True
        reach = (min(box[0] for box in poly), min(box[1] for box in poly),
                 max(box[2] for box in poly), max(box[3] for box in poly))
        own = [other.box for store in (self.fixed, self.routed)
               for other in store.near("GatPoly", reach, POLY_SPACE) if other.net == net]
        merged = db.Region([db.Box(*box) for box in poly + own]).merged()
        for pair in merged.space_check(POLY_SPACE).each():
            found = pair.bbox()
            if any(found.overlaps(db.Box(*box).enlarged(1, 1)) for box in poly):
                return False
        return True

    def _offers(self, net, terminal):
        """Nodes of a terminal with the cost of taking each, where its shapes can be drawn."""
        found = {}
        for node, (cost, shapes) in terminal.nodes.items():
            price = self._price(net, ("pick", node), shapes)
            if price is not None and self._apart(net, shapes):
                found[node] = cost + price
        return found

    def connect(self, net, terminals):
        """Join every terminal of net, growing a tree from the first; a net routed before is torn up."""
        if net in self.used:
            self.routed.remove(net)
        self.used[net] = []
        terminals = sorted(terminals, key=lambda terminal: not terminal.joined)
        start, pending = terminals[0], list(terminals[1:])
        tree = {node: 0.0 for node in start.nodes} if start.joined else self._offers(net, start)
        open_start = not start.joined
        if not tree:
            raise RouteError(f"{net}: no room at {start.name}")
        while pending:
            targets, owner = {}, {}
            for terminal in pending:
                for node, cost in self._offers(net, terminal).items():
                    if cost < targets.get(node, math.inf):
                        targets[node], owner[node] = cost, terminal
            if not targets:
                raise RouteError(f"{net}: no room at {pending[0].name}")

            # A path is priced step by step against what was drawn before it, so two of its own steps
            # can crowd each other: the later one's place is barred and the path searched again.
            banned = set()
            while True:
                found = self._search(net, tree, {node: cost for node, cost in targets.items()
                                                 if ("pick", node) not in banned}, banned)
                if found is None:
                    raise RouteError(f"{net}: no path to {', '.join(terminal.name for terminal in pending)}")
                end, begin, path = found
                steps = [(("pick", begin), start.nodes[begin][1])] if open_start else []
                steps += path
                if not owner[end].joined:
                    steps.append((("pick", end), owner[end].nodes[end][1]))
                crowded = _crowded(steps)
                if crowded is None:
                    break
                banned.add(crowded)
            if open_start:
                self.take(net, ("pick", begin), start.nodes[begin][1])
                tree = {node: 0.0 for node in [begin] + start.spine.get(begin, [])}
                open_start = False
            for place, shapes in path:
                self.take(net, place, shapes)
                for node in place:
                    tree[node] = 0.0
            reached = owner[end]
            if reached.joined:
                tree.update({node: 0.0 for node in reached.nodes})
            else:
                self.take(net, ("pick", end), reached.nodes[end][1])
                tree.update({node: 0.0 for node in [end] + reached.spine.get(end, [])})
            pending.remove(reached)
        if open_start:
            begin = min(tree.items(), key=lambda item: item[1])[0]
            self.take(net, ("pick", begin), start.nodes[begin][1])

    def clashes(self):
        """Nets whose shapes clash with another's; the places of the clashes get dearer."""
        found = set()
        for net, used in self.used.items():
            for place, shapes in used:
                others = self.routed.clashes(shapes)
                if others is None or others:
                    found.add(net)
                    found.update(others or ())
                    self.history[place] += CLASH_HISTORY
        return found


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def _alternating(device, first, count):
    """Nets of count contact columns of device, source and drain taking turns from first."""
    other = device.drain if first == device.source else device.source
    return [other if index % 2 else first for index in range(count)]


@dataclass
class Placed:
    """A transistor placed with its left contact column at x and its Activ bottom at bottom."""

    device: encoder.Device
    shape: kit.Device
    x: int
    bottom: int
    left: str = None        # net of the left contact column, the source where None

    @property
    def top(self):
        return self.bottom + self.shape.height

    @property
    def nets(self):
        """Net of every contact column from the left."""
        return _alternating(self.device, self.left or self.device.source, self.shape.ng + 1)

    @property
    def origin(self):
        return self.x - self.shape.contacts[0], self.bottom - self.shape.activ[1]

    @property
    def columns(self):
        return [self.x + column - self.shape.contacts[0] for column in self.shape.contacts]

    @property
    def gates(self):
        x0, y0 = self.origin
        return [(x0 + gate[0], y0 + gate[1], x0 + gate[2], y0 + gate[3]) for gate in self.shape.gates]

    @property
    def activ(self):
        x0, y0 = self.origin
        return (x0 + self.shape.activ[0], y0 + self.shape.activ[1], x0 + self.shape.activ[2], y0 + self.shape.activ[3])

    @property
    def select(self):
        x0, y0 = self.origin
        box = self.shape.select
        return box and (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])

    @property
    def gate_x(self):
        gate = self.gates[0]
        return (gate[0] + gate[2]) // 2

    def draw(self, out):
        out.device(self.device.name, self.shape, self.x, self.bottom + self.shape.middle)

    def shapes(self, strips):
        """The PCell's Activ, gates and contact columns as shapes; strips gives the net of each column."""
        found = [Shape("Activ", self.activ, drawn=False)]
        found += [Shape("GatPoly", gate, self.device.gate, drawn=False) for gate in self.gates]
        for column, net in zip(self.columns, strips):
            found.append(Shape("Metal1", (column - 80, self.bottom, column + 80, self.top), net, drawn=False))
        return found


@dataclass
class Column:
    x: int
    nmos: Placed = None
    pmos: Placed = None
    shared: bool = False
    reach: int = 0          # from the left contact column to the right end of Activ
    gap: int = None         # slot between this column and the next, where they share no diffusion

    @property
    def rows(self):
        return (self.nmos, self.pmos)

    @property
    def devices(self):
        return [device for device in self.rows if device is not None]

    def place(self, x):
        self.x = x
        for device in self.devices:
            device.x = x

    def gate_lines(self):
        """GatPoly beyond the PCells: the line of a shared gate, or the bar joining the fingers of one."""
        if self.shared:
            gates = self.nmos.gates + self.pmos.gates
            return [Shape("GatPoly", (min(gate[0] for gate in gates), self.nmos.top + ENDCAP,
                                      max(gate[2] for gate in gates), self.pmos.bottom - ENDCAP),
                          self.nmos.device.gate)]
        found = []
        for device in self.devices:
            if device.shape.ng > 1:
                low = device.top + POLY_TO_ACTIV if device.device.kind == "nmos" else \
                    device.bottom - POLY_TO_ACTIV - BAR
                found.append(Shape("GatPoly", (device.gates[0][0], low, device.gates[-1][2], low + BAR),
                                   device.device.gate))
        return found

    def poly(self, without=None):
        """Boxes of all GatPoly of the column, but the gates of the row without."""
        gates = [gate for row, device in enumerate(self.rows) if device and row != without for gate in device.gates]
        return [shape.box for shape in self.gate_lines()] + gates


@dataclass
class Plan:
    """Positions of every device and wire of the encoder, derived from the sizes and the bitcell's tracks."""

    width: int
    tracks: list
    metals: list
    columns: list
    level: dict
    x: dict = field(default_factory=dict)
    y: dict = field(default_factory=dict)


def _shape(device, sizes):
    size = sizes[device.size]
    return kit.device(device.kind, size.w_um, size.l_um, size.ng)


def _level_devices(devices):
    """The six level devices by (kind of level, row line)."""
    found = {}
    for device in devices:
        if device.size in LEVEL_SIZES:
            found[(device.size, device.drain)] = device
    wanted = [(size, line) for size in LEVEL_SIZES for line in ("LP", "LN")]
    if sorted(found) != sorted(wanted):
        raise LayoutError(f"the level devices do not drive LP and LN once from each of {', '.join(LEVEL_SIZES)}")
    middle = (found[("level_mid", "LP")], found[("level_mid", "LN")])
    if middle[0].gate != middle[1].gate or middle[0].source != middle[1].source:
        raise LayoutError(f"{middle[0].name} and {middle[1].name} must share gate and source to be stacked")
    return found


def _kept_apart(left, right, shared):
    """True where the two columns as placed keep the Activ, GatPoly and GatPoly to Activ spacings,
    but in the rows of shared, where their diffusions are one."""
    for row, (one, other) in enumerate(zip(left.rows, right.rows)):
        if one and other and row not in shared and _gap(one.activ, other.activ) < ACT_SPACE:
            return False
    for near, far in ((left, right), (right, left)):
        for row, device in enumerate(far.rows):
            if device and any(_gap(box, device.activ) < POLY_TO_ACTIV
                              for box in near.poly(row if row in shared else None)):
                return False
    return all(_gap(one, other) >= POLY_SPACE for one in left.poly() for other in right.poly())


def _pitch(left, right, nets_left, nets_right):
    """Shortest distance from the left column's first contact column to the right one's at which the
    two share a diffusion in one row or both, the other row kept apart, or None where they can't; the
    columns are moved to try. Both need transistors in the same rows, so that no row of a third column
    reaches past."""
    rows = list(zip(left.rows, right.rows, nets_left, nets_right))
    if any((one is None) != (other is None) for one, other, _, _ in rows):
        return None
    meeting = {row: one.shape.extent for row, (one, other, mine, theirs) in enumerate(rows)
               if one and mine[-1] == theirs[0] and one.shape.height == other.shape.height}
    for pitch in sorted(set(meeting.values())):
        left.place(0)
        right.place(pitch)
        if _kept_apart(left, right, {row for row, extent in meeting.items() if extent == pitch}):
            return pitch
    return None


def _orient(columns):
    """Choose the left net of every transistor: nets that a column's NMOS and PMOS share on one side or
    in one contact column, nets that meet the next column on the facing sides, best in one diffusion,
    and signal nets on as few contact columns as can be."""
    def options(column):
        found = []
        for device in (column.nmos, column.pmos):
            lefts = device and (device.device.source, device.device.drain)
            found.append([tuple(_alternating(device.device, left, device.shape.ng + 1)) for left in lefts]
                         if device else [None])
        return [(nmos, pmos) for nmos in found[0] for pmos in found[1]]

    def inside(column, choice):
        signals = [[net for net in nets if net not in ("VSS", "VDD")] for nets in choice if nets]
        points = -sum(len(nets) - len(set(nets)) for nets in signals)
        (nmos, pmos), (low, high) = choice, (column.nmos, column.pmos)
        if not nmos or not pmos:
            return points
        offsets = [[x - device.shape.contacts[0] for x in device.shape.contacts] for device in (low, high)]
        below = dict(zip(offsets[0], nmos))
        points += sum(2 for x, net in zip(offsets[1], pmos) if below.get(x) == net and net not in ("VSS", "VDD"))
        return points + sum(2 for side in (0, -1) if offsets[0][side] != offsets[1][side]
                            and nmos[side] == pmos[side] and nmos[side] not in ("VSS", "VDD"))

    def between(left, right, choice_left, choice_right):
        points = sum(3 for one, other in zip(choice_left, choice_right)
                     if one and other and one[-1] == other[0] and one[-1] not in ("VSS", "VDD"))
        return points + (4 if _pitch(left, right, choice_left, choice_right) else 0)

    best = {choice: (inside(columns[0], choice), [choice]) for choice in options(columns[0])}
    for previous, column in zip(columns, columns[1:]):
        best = {choice: max((score + between(previous, column, last, choice) + inside(column, choice),
                             path + [choice])
                            for last, (score, path) in best.items())
                for choice in options(column)}
    choices = max(best.values())[1]
    for column, choice in zip(columns, choices):
        for device, nets in zip((column.nmos, column.pmos), choice):
            if device is not None:
                device.left = nets[0]
    return [_pitch(left, right, one, other)
            for left, right, one, other in zip(columns, columns[1:], choices, choices[1:])] + [None]


def _columns(devices, sizes, join=True):
    """Logic transistors paired into columns: NMOS under PMOS, one poly line where they share a gate;
    neighbouring columns share a diffusion in one row or both where the nets allow."""
    order = {device.name: index for index, device in enumerate(devices)}
    pmos = [device for device in devices if device.kind == "pmos"]
    pairs = []
    for device in (device for device in devices if device.kind == "nmos"):
        match = next((other for other in pmos if other.gate == device.gate), None)
        if match is not None:
            pmos.remove(match)
        pairs.append((device, match, match is not None))
    pairs += [(None, device, False) for device in pmos]
    pairs.sort(key=lambda pair: min(order[device.name] for device in pair[:2] if device is not None))

    columns = []
    for low, high, shared in pairs:
        shapes = [_shape(device, sizes) if device else None for device in (low, high)]
        present = [shape for shape in shapes if shape]
        column = Column(0, shared=shared, reach=max(shape.activ[2] - shape.contacts[0] for shape in present))
        if low is not None:
            column.nmos = Placed(low, shapes[0], 0, N_BOTTOM)
        if high is not None:
            column.pmos = Placed(high, shapes[1], 0, P_TOP - shapes[1].height)
        columns.append(column)
    pitches = _orient(columns)
    if not join:
        pitches = [None] * len(columns)

    x = None
    for index, column in enumerate(columns):
        start = max(device.shape.contacts[0] - device.shape.activ[0] for device in column.devices)
        if x is None:
            x = ACT_SPACE // 2 + start
        elif pitches[index - 1]:
            x = previous.x + pitches[index - 1]
        else:
            x = previous.x + previous.reach + ACT_SPACE + start
        column.place(x)
        column.gap = None if pitches[index] else x + column.reach + ACT_SPACE // 2
        previous = column
    return columns


def _tracks(cell):
    """Track heights from the bitcell's LP line, with the metals allowed on each. Metal3 keeps off the
    word line tracks only: on the LP and LN tracks the level blocks' own Metal3 keeps the router away."""
    keep_out = [cell[key] for key in ("rwl", "wwl")]
    tracks, metals = [], []
    for index in range(-4, 12):
        y = cell["lp"] + index * TRACK_PITCH
        if y - LINE["Metal2"] < MX_SPACE // 2 or y + LINE["Metal2"] > HEIGHT - MX_SPACE // 2:
            continue
        allowed = {2, 4}
        if y - LANDING["Metal1"][1] >= RAIL + M1_SPACE and y + LANDING["Metal1"][1] <= HEIGHT - RAIL - M1_SPACE:
            allowed.add(1)
        if all(abs(y - track) >= 2 * LINE["Metal3"] + MX_SPACE for track in keep_out):
            allowed.add(3)
        tracks.append(y)
        metals.append(allowed)
    return tracks, metals


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def plan(sizes, cell_sizes, join=True):
    """Place the logic columns and the level blocks; sizes of the encoder, cell_sizes of the bitcell.
    join lets neighbouring logic columns share a diffusion."""
    cell = bitcell.plan(cell_sizes).y
    tracks, metals = _tracks(cell)
    devices = encoder.DEVICES
    level_devices = _level_devices(devices)
    logic = [device for device in devices if device.size not in LEVEL_SIZES]
    columns = _columns(logic, sizes, join)
    x, y = {}, {}
    for key in ("ln", "lp", "rwl", "wwl"):
        y[key] = cell[key]

    # Logic well, and the NMOS kept clear of it
    pmos = [column.pmos for column in columns if column.pmos]
    nmos = [column.nmos for column in columns if column.nmos]
    y["nwell"] = min(device.bottom for device in pmos) - NWELL_ENCLOSURE
    for device in nmos:
        if device.top + NWELL_ENCLOSURE > y["nwell"]:
            raise LayoutError(f"{device.device.name} ({device.device.size}) is too wide for the NMOS row: "
                              f"{device.top + NWELL_ENCLOSURE - y['nwell']} nm short")

    # Wires of the level blocks, set by the tracks they run between
    y["gps"] = tracks[0]
    y["gm"] = max(track for track, allowed in zip(tracks, metals) if 3 in allowed and track < cell["rwl"])
    y["gns"] = tracks[-1]
    y["lp_m2"] = (y["gps"] + LINE["Metal2"] + WIDE_SPACE, y["gm"] - LINE["Metal2"] - WIDE_SPACE)
    y["lp_m3"] = (cell["ln"] + LINE["Metal3"] + WIDE_SPACE, y["lp_m2"][1])
    y["lp_tall"] = cell["rwl"] - LINE["Metal3"] - WIDE_SPACE
    y["vmid_m3"] = (y["gm"] - LINE["Metal3"], y["lp_tall"])
    y["ln_bus"] = (y["gm"] + LINE["Metal2"] + WIDE_SPACE, y["gns"] - LINE["Metal2"] - WIDE_SPACE)
    y["ln_m2"] = (MX_SPACE // 2, cell["ln"] + 150)

    # Level rows: PMOS stacked with a gap for two gate nets, NMOS stacked on one gate, NMOS side by side
    shapes = {key: _shape(device, sizes) for key, device in level_devices.items()}
    vdd, mid, vss = (shapes[(size, "LP")] for size in LEVEL_SIZES)
    y["lpd"] = RAIL + M1_SPACE
    y["lnd"] = y["lpd"] + vdd.height + 2 * ENDCAP + POLY_SPACE
    y["lpm"] = N_BOTTOM
    y["lnm"] = y["lpm"] + mid.height + 2 * POLY_TO_ACTIV + BAR
    y["s_row"] = N_BOTTOM
    y["gpu_bar"] = (y["lpd"] - POLY_TO_ACTIV - BAR, y["lpd"] - POLY_TO_ACTIV)
    y["gnu_bar"] = (y["lnd"] + vdd.height + POLY_TO_ACTIV, y["lnd"] + vdd.height + POLY_TO_ACTIV + BAR)
    y["gm_bar"] = (y["lpm"] + mid.height + POLY_TO_ACTIV, y["lnm"] - POLY_TO_ACTIV)
    y["gps_bar"] = (y["s_row"] - POLY_TO_ACTIV - BAR, y["s_row"] - POLY_TO_ACTIV)
    y["gns_bar"] = (y["s_row"] + vss.height + POLY_TO_ACTIV, y["s_row"] + vss.height + POLY_TO_ACTIV + BAR)
    top = HEIGHT - RAIL - M1_SPACE
    contacts = [track for track, allowed in zip(tracks, metals) if 1 in allowed and track + GATE_LANDING[1] <= top]
    _fits_level(level_devices, sizes, (
        (("level_vdd", "LN"), 2, sum(y["gnu_bar"]) // 2, contacts[-1]),
        (("level_mid", "LN"), 2, y["lnm"] + mid.height, top),
        (("level_vss", "LN"), 1, y["gns_bar"][1] + POLY_PAD, y["gns"] - LANDING["Metal1"][1] - M1_SPACE),
    ))
    y["gpu"] = tracks[2]
    y["gps_exit"] = tracks[1]
    y["gnu"] = min(track for track in contacts if track >= sum(y["gnu_bar"]) // 2)
    y["gps_contact"] = RAIL + M1_SPACE + GATE_LANDING[1]

    # Via rows on the level strips
    y["lp_vias"] = _via_rows(max(y["lpd"], y["lp_m2"][0] + 5), min(y["lpd"] + vdd.height, y["lp_m2"][1] - 5))
    y["lpm_vias"] = _via_rows(max(y["lpm"], y["lp_m2"][0] + 5), min(y["lpm"] + mid.height, y["lp_m2"][1] - 5))
    y["lnd_vias"] = _via_rows(max(y["lnd"], y["ln_bus"][0] + 5), min(y["lnd"] + vdd.height, y["ln_bus"][1] - 5))
    y["lnm_vias"] = _via_rows(max(y["lnm"], y["ln_bus"][0] + 5), min(y["lnm"] + mid.height, y["ln_bus"][1] - 5))
    y["s_vias"] = _via_rows(max(y["s_row"], y["lp_m3"][0] + 5),
                            min(y["s_row"] + vss.height, y["ln_bus"][0] - MX_SPACE - LINE["Metal2"]))
    y["lp_via2"] = _via_rows(max(y["lp_m2"][0], y["lp_m3"][0]) + 5, min(y["lp_m2"][1], y["lp_m3"][1]) - 5)
    y["vmid_via3"] = _via_rows(y["vmid_m3"][0] + 5, y["vmid_m3"][1] - 5)
    for key in ("lp_vias", "lpm_vias", "lnd_vias", "lnm_vias", "s_vias", "lp_via2", "vmid_via3"):
        if not y[key]:
            raise LayoutError(f"the level devices leave no room for the {key.replace('_', ' ')}")

    # Interface slot right of the logic, where the contacts of the PMOS block's gates sit in its well
    logic_right = max(device.activ[2] for device in nmos + pmos)
    x["interface"] = logic_right + NWELL_ENCLOSURE + NWELL_ENCLOSURE - BESIDE
    x["lpd"] = x["interface"] + BESIDE
    level = {}
    level["lpd"] = Placed(level_devices[("level_vdd", "LP")], vdd, x["lpd"] + vdd.contacts[0], y["lpd"])
    level["lnd"] = Placed(level_devices[("level_vdd", "LN")], vdd, x["lpd"] + vdd.contacts[0], y["lnd"])
    x["nwell"] = (x["lpd"] - NWELL_ENCLOSURE, level["lpd"].activ[2] + NWELL_ENCLOSURE)

    # Middle block clear of the well, its GM contact farther out for its Metal2 to clear the VMID strip
    x["lpm"] = x["nwell"][1] + NWELL_ENCLOSURE
    x["gm"] = x["lpm"] - BESIDE - 100
    level["lpm"] = Placed(level_devices[("level_mid", "LP")], mid, x["lpm"] + mid.contacts[0], y["lpm"])
    level["lnm"] = Placed(level_devices[("level_mid", "LN")], mid, x["lpm"] + mid.contacts[0], y["lnm"])

    # VSS row, a gate contact before each device
    x["lps"] = level["lpm"].activ[2] + BESIDE + ACROSS_CONTACT
    x["gps"] = x["lps"] - BESIDE
    level["lps"] = Placed(level_devices[("level_vss", "LP")], vss, x["lps"] + vss.contacts[0], y["s_row"])
    x["lns"] = level["lps"].activ[2] + BESIDE + ACROSS_CONTACT
    x["gns"] = x["lns"] - BESIDE
    level["lns"] = Placed(level_devices[("level_vss", "LN")], vss, x["lns"] + vss.contacts[0], y["s_row"])
    width = math.ceil((level["lns"].activ[2] + ACT_SPACE // 2) / SITE) * SITE
    return Plan(width, tracks, metals, columns, level, x, y)


def _fits_level(devices, sizes, limits):
    """Raise LayoutError, naming the device and the ng it needs, where its fingers run past the row.

    limits holds (device, rows of fingers stacked, height reached, height allowed)."""
    for key, rows, reach, limit in limits:
        if reach <= limit:
            continue
        device, size = devices[key], sizes[devices[key].size]
        finger = size.finger_um * 1000 - math.ceil((reach - limit) / rows)
        need = ""
        if finger >= 150:
            count = math.ceil(size.w_um * 1000 / finger)
            while round(size.w_um * 1000) % (count * 10):
                count += 1
            need = f"; ng = {count} or more would fit"
        raise LayoutError(f"{device.name} ({device.size}): fingers of {size.finger_um:.3f} um do not fit "
                          f"in a {HEIGHT / 1000} um row, {reach - limit} nm short{need}")


# ----------------------------------------------------------------------
# Level blocks
# ----------------------------------------------------------------------

def _strips(device):
    """Contact columns of a multi-finger level device with their nets, source first."""
    return list(zip(device.columns, device.nets))


def _bar(device, low, high, x_from):
    """GatPoly joining every finger of device between heights low and high, from x_from."""
    last = device.gates[-1]
    return Shape("GatPoly", (x_from - POLY_PAD // 2, low, last[2], high), device.device.gate)


def _gate_contact(x, y, net, metal=CONTACT_LANDING):
    return [Shape("GatPoly", _around(x, y, POLY_PAD // 2, POLY_PAD // 2), net),
            Shape("Cont", _around(x, y, CONT // 2, CONT // 2), net),
            Shape("Metal1", _around(x, y, *metal), net)]


def _level_shapes(p):
    """Everything of the level blocks but the transistors: bridges, vias, plates, gate bars and contacts."""
    x, y, level = p.x, p.y, p.level
    lpd, lnd, lpm, lnm, lps, lns = (level[key] for key in ("lpd", "lnd", "lpm", "lnm", "lps", "lns"))
    lp, ln, vmid = lpd.device.drain, lnd.device.drain, lpm.device.source
    found = []
    add = found.append

    def strap(column, low, high, net):
        add(Shape("Metal1", (column - 80, low, column + 80, high), net))

    def vias(column, rows, net):
        add(Shape("Metal1", (column - 105, rows[0] - 145, column + 105, rows[-1] + 145), net))
        for row in rows:
            add(Shape("Via1", _around(column, row, VIA // 2, VIA // 2), net))

    def row(level, low, high, y_row, net):
        for column in range(low, high + 1, VIA_PITCH):
            add(Shape(f"Via{level}", _around(column, y_row, VIA // 2, VIA // 2), net))

    # PMOS block: sources bridged to the VDD rail, LP down to the plates, LN up to the bus
    for column, net in _strips(lpd):
        if net == lpd.device.source:
            strap(column, lpd.top, lnd.bottom, net)
            strap(column, lnd.top, HEIGHT, net)
        else:
            vias(column, y["lp_vias"], lp)
            vias(column, y["lnd_vias"], ln)
    add(_bar(lpd, *y["gpu_bar"], x["interface"]))
    add(Shape("GatPoly", (x["interface"] - POLY_PAD // 2, y["gpu_bar"][0], x["interface"] + POLY_PAD // 2,
                          y["gpu"] + POLY_PAD // 2), lpd.device.gate))
    found += _gate_contact(x["interface"], y["gpu"], lpd.device.gate, GATE_LANDING)
    add(_bar(lnd, *y["gnu_bar"], x["interface"]))
    found += _gate_contact(x["interface"], y["gnu"], lnd.device.gate, GATE_LANDING)
    add(Shape("NWell", (x["nwell"][0], -TAP - NWELL_TIE, x["nwell"][1], HEIGHT + TAP + NWELL_TIE)))

    # Middle block: sources bridged across the shared gate bar and taken up to the VMID plate
    sources = [column for column, net in _strips(lpm) if net == vmid]
    for column, net in _strips(lpm):
        if net == vmid:
            strap(column, lpm.top, lnm.bottom, net)
            vias(column, [y["gm"]], net)
        else:
            vias(column, y["lpm_vias"], lp)
            vias(column, y["lnm_vias"], ln)
    add(Shape("Metal2", (sources[0] - 145, y["gm"] - 100, sources[-1] + 145, y["gm"] + 100), vmid))
    row(2, sources[0], sources[-1], y["gm"], vmid)
    add(Shape("Metal3", (sources[0] - 145, y["vmid_m3"][0], sources[-1] + 145, y["vmid_m3"][1]), vmid,
              space=WIDE_SPACE))
    for y_row in y["vmid_via3"]:
        row(3, sources[0], sources[-1], y_row, vmid)
    add(Shape("Metal4", (sources[0] - 145, 0, sources[-1] + 145, HEIGHT), vmid))
    add(_bar(lpm, *y["gm_bar"], x["gm"]))
    gm_contact = sum(y["gm_bar"]) // 2
    found += _gate_contact(x["gm"], gm_contact, lpm.device.gate, STRAP_LANDING)
    strap(x["gm"], y["gm"], gm_contact, lpm.device.gate)
    found += _via(1, x["gm"], y["gm"], net=lpm.device.gate)
    add(Shape("Metal2", (x["interface"] - 145, y["gm"] - 100, x["gm"] + 145, y["gm"] + 100), lpm.device.gate))

    # VSS row: sources down to the rail, LP stacks up to the tall plate, LN straps from the bus to the pin track
    for device in (lps, lns):
        for column, net in _strips(device):
            if net == device.device.source:
                strap(column, 0, device.bottom, net)
            elif net == lp:
                vias(column, y["s_vias"], net)
                add(Shape("Metal2", (column - 145, y["s_vias"][0] - 100, column + 145, y["s_vias"][-1] + 100), net))
                for y_row in y["s_vias"]:
                    add(Shape("Via2", _around(column, y_row, VIA // 2, VIA // 2), net))
            else:
                vias(column, y["s_vias"], net)
                add(Shape("Metal2", (column - 145, y["ln_m2"][0], column + 145, y["ln_bus"][1]), net))
    add(_bar(lps, *y["gps_bar"], x["gps"]))
    add(Shape("GatPoly", (x["gps"] - POLY_PAD // 2, y["gps_bar"][0], x["gps"] + POLY_PAD // 2,
                          y["gps_contact"] + POLY_PAD // 2), lps.device.gate))
    found += _gate_contact(x["gps"], y["gps_contact"], lps.device.gate, GATE_LANDING)
    found += _via(1, x["gps"], y["gps_contact"], GATE_LANDING, net=lps.device.gate)
    add(Shape("Metal2", (x["gps"] - 100, y["gps"] - 100, x["gps"] + 100, y["gps_contact"] + 100), lps.device.gate))
    add(Shape("Metal2", (x["interface"] - 145, y["gps"] - 100, x["gps"] + 100, y["gps"] + 100), lps.device.gate))
    add(Shape("Metal2", (x["interface"] - 100, y["gps"] - 100, x["interface"] + 100, y["gps_exit"] + 100),
              lps.device.gate))
    add(_bar(lns, *y["gns_bar"], x["gns"]))
    gns_contact = sum(y["gns_bar"]) // 2
    found += _gate_contact(x["gns"], gns_contact, lns.device.gate, STRAP_LANDING)
    strap(x["gns"], gns_contact, y["gns"], lns.device.gate)
    found += _via(1, x["gns"], y["gns"], net=lns.device.gate)
    add(Shape("Metal2", (x["interface"] - 145, y["gns"] - 100, x["gns"] + 145, y["gns"] + 100), lns.device.gate))

    # LP plates on Metal2 and Metal3, narrowed to the pin track at the right edge
    lp_columns = [column for column, net in _strips(lpd) + _strips(lpm) if net == lp]
    add(Shape("Metal2", (lp_columns[0] - 145, y["lp_m2"][0], lp_columns[-1] + 145, y["lp_m2"][1]), lp,
              space=WIDE_SPACE))
    for y_row in y["lp_via2"]:
        row(2, lp_columns[0], lp_columns[-1], y_row, lp)
    right = p.width - EDGE_M3
    add(Shape("Metal3", (lp_columns[0] - 145, y["lp_m3"][0], right, y["lp_m3"][1]), lp, space=WIDE_SPACE))
    add(Shape("Metal3", (sources[-1] + 145 + WIDE_SPACE, y["lp_m3"][0], right, y["lp_tall"]), lp, space=WIDE_SPACE))
    add(Shape("Metal3", (right - 400, y["lp"] - 100, p.width, y["lp"] + 100), lp))

    # LN bus over the upper rows, down the VSS row to the pin track
    ln_columns = [column for column, net in _strips(lnd) + _strips(lns) if net == ln]
    add(Shape("Metal2", (ln_columns[0] - 145, y["ln_bus"][0], ln_columns[-1] + 145, y["ln_bus"][1]), ln,
              space=WIDE_SPACE))
    first = min(column for column, net in _strips(lns) if net == ln)
    add(Shape("Metal2", (first - 145, y["ln_m2"][0], p.width - EDGE_M2, y["ln_m2"][1]), ln))
    row(2, first, p.width - EDGE_M2 - 145, y["ln"], ln)
    add(Shape("Metal3", (first - 145, y["ln"] - 100, p.width, y["ln"] + 100), ln))
    return found


# ----------------------------------------------------------------------
# Logic columns, taps and rails
# ----------------------------------------------------------------------

RAILS = {"nmos": ("VSS", "VDD"), "pmos": ("VDD", "VSS")}
EDGE_PORTS = ("SEL",)
STACK_PORTS = ("A", "B")


def _logic_shapes(p):
    """The logic transistors as shapes, their straps to the rails, the poly of shared gates, and Metal1
    widened to the area rule on diffusions that two transistors share and nothing else reaches."""
    found = []
    places = defaultdict(set)
    gates = {device.device.gate for column in p.columns for device in (column.nmos, column.pmos) if device}
    for column in p.columns:
        for device in (column.nmos, column.pmos):
            if device is not None:
                for x, net in zip(device.columns, device.nets):
                    places[net].add((x, device.device.kind))
    for net, where in places.items():
        if len(where) == 1 and net not in gates and net not in RAILS["nmos"]:
            x, kind = next(iter(where))
            low, high = (RAIL + M1_SPACE, HEIGHT - RAIL - M1_SPACE)
            tall = math.ceil(AREA["Metal1"] / (2 * LONE_STRIP) / 10) * 10
            box = (x - LONE_STRIP, low, x + LONE_STRIP, low + tall) if kind == "nmos" else \
                (x - LONE_STRIP, high - tall, x + LONE_STRIP, high)
            found.append(Shape("Metal1", box, net))
    for column in p.columns:
        for device in (column.nmos, column.pmos):
            if device is None:
                continue
            rail, wrong = RAILS[device.device.kind]
            found += device.shapes(device.nets)
            for x, net in zip(device.columns, device.nets):
                if net == wrong:
                    raise LayoutError(f"{device.device.name} has a {device.device.kind} terminal on {wrong}")
                if net == rail:
                    low, high = (0, device.bottom) if device.device.kind == "nmos" else (device.top, HEIGHT)
                    found.append(Shape("Metal1", (x - 80, low, x + 80, high), net))
        found += column.gate_lines()

    # pSD between close PMOS
    pmos = [column.pmos for column in p.columns if column.pmos]
    for left, right in zip(pmos, pmos[1:]):
        one, other = left.select, right.select
        if 0 < other[0] - one[2] < PSD_SPACE:
            found.append(Shape("pSD", (one[2], max(one[1], other[1]), other[0], min(one[3], other[3]))))
    return found


def _taps(p):
    """Substrate and well ties under the rails, the logic well, and the rails."""
    found = []
    width, (well_left, well_right) = p.width, p.x["nwell"]
    for low, high, y, net in ((0, well_left - TAP_TO_WELL, 0, "VSS"), (well_right + TAP_TO_WELL, width, 0, "VSS"),
                              (0, well_right - NWELL_TIE, HEIGHT, "VDD")):
        found.append(Shape("Activ", (low, y - TAP, high, y + TAP), net))
        if net == "VSS":
            found.append(Shape("pSD", (low - 70, y - TAP - 30, high + 70, y + TAP + 30), net))
        for x in range(SITE // 2, width, TAP_PITCH):
            if low + TAP <= x <= high - TAP:
                found.append(Shape("Cont", _around(x, y, CONT // 2, CONT // 2), net))
    found.append(Shape("NWell", (-NWELL_TIE, p.y["nwell"], well_left, HEIGHT + TAP + NWELL_TIE)))
    found.append(Shape("Metal1", (0, -RAIL, width, RAIL), "VSS"))
    found.append(Shape("Metal1", (0, HEIGHT - RAIL, width, HEIGHT + RAIL), "VDD"))
    return found


def _slots(p):
    found = {p.x["interface"]}
    for column in p.columns:
        for device in (column.nmos, column.pmos):
            if device is not None:
                found.update(device.columns)
                found.add(device.gate_x)
        if column.gap is not None:
            found.add(column.gap)
    return sorted(found)


def _gate_terminal(net, gate, low, high, line, slots, tracks, metals, name):
    """Contacts on a gate between heights low and high, on its own slot or jogged to a slot beside it.

    line is the stretch of poly from the device's endcap that a contact above (+1) or below (-1) needs
    drawn up to it, or 0 where the poly already runs the whole way."""
    centre = (gate[0] + gate[2]) // 2
    nodes = {}
    for slot, x in enumerate(slots):
        if not gate[0] - 520 <= x <= gate[2] + 520:
            continue
        for track, (y, allowed) in enumerate(zip(tracks, metals)):
            if 1 not in allowed or y - POLY_PAD // 2 < low or y + POLY_PAD // 2 > high:
                continue
            shapes = [Shape("Cont", _around(x, y, CONT // 2, CONT // 2), net),
                      Shape("Metal1", _around(x, y, *CONTACT_LANDING), net),
                      Shape("GatPoly", (min(x - POLY_PAD // 2, gate[0]), y - POLY_PAD // 2,
                                        max(x + POLY_PAD // 2, gate[2]), y + POLY_PAD // 2), net)]
            if line > 0:
                shapes.append(Shape("GatPoly", (gate[0], gate[3], gate[2], y), net))
            elif line < 0:
                shapes.append(Shape("GatPoly", (gate[0], y, gate[2], gate[1]), net))
            cost = abs(x - centre) / 1000 + (abs(y - low) if line >= 0 else abs(high - y)) / TRACK_PITCH
            nodes[(slot, track, 1)] = (cost, shapes)
    return Terminal(nodes, name=name)


def _terminals(p, slots):
    """Every net that the router joins, with its terminals."""
    index = {x: slot for slot, x in enumerate(slots)}
    tracks, metals = p.tracks, p.metals
    nets = defaultdict(list)
    for column in p.columns:
        for device in (column.nmos, column.pmos):
            if device is None:
                continue
            rail = RAILS[device.device.kind][0]
            for side, (x, net) in enumerate(zip(device.columns, device.nets)):
                if net == rail:
                    continue
                nodes = {(index[x], track, 1): (0, []) for track, y in enumerate(tracks)
                         if 1 in metals[track] and device.bottom <= y <= device.top}
                if not nodes:
                    raise LayoutError(f"{device.device.name} is too narrow to reach a track")
                nets[net].append(Terminal(nodes, joined=True, name=f"contact {side} of {device.device.name}"))
        if column.shared:
            low, high = column.nmos, column.pmos
            gate = (min(low.gates[0][0], high.gates[0][0]), low.gates[0][1],
                    max(low.gates[0][2], high.gates[0][2]), high.gates[0][3])
            nets[low.device.gate].append(_gate_terminal(
                low.device.gate, gate, low.top + POLY_TO_ACTIV, high.bottom - POLY_TO_ACTIV, 0,
                slots, tracks, metals, f"gate of {low.device.name}"))
        else:
            for device, line in ((column.nmos, 1), (column.pmos, -1)):
                if device is not None:
                    low, high = (device.top + POLY_TO_ACTIV, HEIGHT) if line > 0 else (0, device.bottom - POLY_TO_ACTIV)
                    nets[device.device.gate].append(_gate_terminal(
                        device.device.gate, device.gates[0], low, high, line, slots, tracks, metals,
                        f"gate of {device.device.name}"))

    # Ports at the left edge and on Metal4, and the gates of the level devices
    for net in EDGE_PORTS:
        nodes = {(0, track, 2): (0, [Shape("Metal2", (0, y - 100, slots[0], y + 100), net)])
                 for track, y in enumerate(tracks) if 2 in metals[track]}
        nets[net].append(Terminal(nodes, name=f"{net} at the left edge"))
    gaps = {column.gap for column in p.columns}
    for net in STACK_PORTS:
        nodes = {}
        for slot, x in enumerate(slots[:-1]):
            if x not in gaps:
                continue
            for track, y in enumerate(tracks):
                if 3 in metals[track]:
                    shapes = _via(2, x, y, STACK_LANDING, STACK_LANDING, net) + _via(3, x, y, STACK_LANDING, net=net)
                    shapes.append(Shape("Metal4", (x - 100, 0, x + 100, HEIGHT), net))
                    nodes[(slot, track, 2)] = (0, shapes)
        spine = {node: [(node[0], track, 4) for track in range(len(tracks))] for node in nodes}
        nets[net].append(Terminal(nodes, name=f"{net} on Metal4", spine=spine))
    level, last = p.level, len(slots) - 1
    track = {y: index for index, y in enumerate(tracks)}
    for device, y, metal in ((level["lpd"], p.y["gpu"], 1), (level["lnd"], p.y["gnu"], 1),
                             (level["lpm"], p.y["gm"], 2), (level["lps"], p.y["gps_exit"], 2),
                             (level["lns"], p.y["gns"], 2)):
        nets[device.device.gate].append(Terminal({(last, track[y], metal): (0, [])}, joined=True,
                                                 name=f"gate of {device.device.name}"))
    for net in nets:
        if net in (p.level["lpm"].device.source, p.level["lpd"].device.drain, p.level["lnd"].device.drain):
            raise LayoutError(f"a logic device is on {net}, which only the level devices may drive")
    return nets


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def _fill_area(router, fixed):
    """Lengthen pieces of routed metal below the area rule along their own direction, and fill the
    notches and gaps that the router left between shapes of one net."""
    everything = Shapes(fixed)
    for shapes in router.drawn.values():
        for shape in shapes:
            everything.add(shape)

    def take(net, box, layer):
        shape = Shape(layer, box, net)
        if not everything.fits(shape):
            return False
        everything.add(shape)
        router.take(net, ("fill", layer, box), [shape])
        return True

    drawn_by = router.drawn
    for net in set(drawn_by) | {shape.net for shape in fixed if shape.net}:
        drawn = drawn_by.get(net, [])
        for metal, area in AREA.items():
            own = db.Region([db.Box(*shape.box) for shape in drawn if shape.layer == metal])
            anchors = db.Region([db.Box(*shape.box) for shape in fixed if shape.layer == metal and shape.net == net])
            for polygon in (own + anchors).merged().each():
                if polygon.area() >= area:
                    continue
                box = polygon.bbox()
                half = LINE[metal]
                upright = metal in ("Metal1", "Metal4")
                more = math.ceil((area - polygon.area()) / (2 * half) / 10) * 10 + 10
                middle = box.center()
                if upright:
                    options = [(middle.x - half, box.top - half, middle.x + half, box.top + more),
                               (middle.x - half, box.bottom - more, middle.x + half, box.bottom + half),
                               (middle.x - half, box.bottom - more // 2, middle.x + half, box.top + more // 2)]
                else:
                    options = [(box.right - half, middle.y - half, box.right + more, middle.y + half),
                               (box.left - more, middle.y - half, box.left + half, middle.y + half),
                               (box.left - more // 2, middle.y - half, box.right + more // 2, middle.y + half)]
                if not any(take(net, option, metal) for option in options):
                    raise RouteError(f"{net}: no room to meet the {metal} area rule near {box}")

    # Notches and gaps within one net, filled where no other net is near. A gap that can't be filled
    # is a spacing error of the drawing, so it fails the route rather than stay. Corner to corner
    # gaps are not filled but kept out by the router.
    for net, drawn in router.drawn.items():
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            own = db.Region([db.Box(*shape.box) for shape in drawn if shape.layer == metal])
            if own.is_empty():
                continue
            anchors = db.Region([db.Box(*shape.box) for shape in fixed if shape.layer == metal and shape.net == net])
            merged = (own + anchors).merged()
            for pair in merged.space_check(SPACE[metal], False, db.Metrics.Projection).each():
                gap = pair.bbox()
                if not take(net, (gap.left, gap.bottom, gap.right, gap.top), metal):
                    raise RouteError(f"{net}: a {metal} gap of {pair.distance()} nm at ({gap.center().x / 1000}, "
                                     f"{gap.center().y / 1000}) um that another net keeps from being filled")


def _route(p, fixed):
    slots = _slots(p)
    nets = _terminals(p, slots)

    def span(net):
        xs = [slots[node[0]] for terminal in nets[net] for node in terminal.nodes]
        return max(xs) - min(xs)

    order = sorted((net for net, terminals in nets.items()
                    if len(terminals) > 1 or not terminals[0].joined), key=span, reverse=True)
    router = Router(Shapes(fixed), slots, p.tracks, p.metals)

    # Every round tears up every net. Tearing up only the nets that clashed left two nets of the
    # crowded decode trading one place.
    for _ in range(ROUTE_ROUNDS):
        for net in order:
            router.connect(net, nets[net])
        clashing = router.clashes()
        if not clashing:
            _fill_area(router, fixed)
            return router
        router.present *= SHARING_GROWTH
    raise RouteError(f"{', '.join(sorted(clashing))} still clash")


# ----------------------------------------------------------------------
# Drawing against the table and the rules
# ----------------------------------------------------------------------

# Rules that the drawn cell is held to as a whole, whatever the router thought of each shape: least
# width, least space, and the space beside a line wider than the given width over more than WIDE_RUN
SPACING = {
    "Activ":   (0, ACT_SPACE, None),
    "pSD":     (0, PSD_SPACE, None),
    "GatPoly": (0, POLY_SPACE, None),
    "Cont":    (0, CONT_SPACE, None),
    "Metal1":  (2 * LINE["Metal1"], M1_SPACE, (300, 220)),
    "Via1":    (0, VIA_SPACE, None),
    "Metal2":  (2 * LINE["Metal2"], MX_SPACE, (390, WIDE_SPACE)),
    "Via2":    (0, VIA_SPACE, None),
    "Metal3":  (2 * LINE["Metal3"], MX_SPACE, (390, WIDE_SPACE)),
    "Via3":    (0, VIA_SPACE, None),
    "Metal4":  (2 * LINE["Metal4"], MX_SPACE, (390, WIDE_SPACE)),
}
WIDE_RUN = 1000


def spacing_errors(cell):
    """Where the drawn layers of cell break a rule of SPACING, each as text with its place."""
    layout = cell.layout()
    found = []
    for layer, (width, space, wide) in SPACING.items():
        index = layout.find_layer(*kit.LAYERS[layer])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        checks = [(f"closer than {space} nm", region.space_check(space, False, db.Metrics.Euclidian))]
        if width:
            checks.append((f"narrower than {width} nm", region.width_check(width, False, db.Metrics.Euclidian)))
        if wide:
            above, beside = wide
            lines = region.sized(-(above // 2)).sized(above // 2)
            checks.append((f"closer than {beside} nm to a line wider than {above} nm", region.separation_check(
                lines, beside, False, db.Metrics.Projection, None, WIDE_RUN + 1, None)))
        for rule, pairs in checks:
            for pair in pairs.each():
                centre = pair.bbox().center()
                error = f"{layer} {rule} at ({centre.x / 1000}, {centre.y / 1000}) um"
                if error not in found:
                    found.append(error)
    return found


def placed(p):
    """Every transistor of the plan by its name in the table."""
    logic = [device for column in p.columns for device in (column.nmos, column.pmos) if device]
    return {device.device.name: device for device in logic + list(p.level.values())}


def _owner(where, x, y):
    for name, device in where.items():
        if any(gate[0] <= x <= gate[2] and gate[1] <= y <= gate[3] for gate in device.gates):
            return name
    return None


def _fingers(circuit, p, sizes, table, problems):
    """The drawn transistors by the table device whose place they take, kinds and sizes checked."""
    where, fingers = placed(p), defaultdict(list)
    for drawn in circuit.each_device():
        x, y = round(drawn.trans.disp.x * 1000), round(drawn.trans.disp.y * 1000)
        name = _owner(where, x, y)
        if name not in table:
            problems.append(f"a {drawn.device_class().name} at ({x / 1000}, {y / 1000}) um that the table lacks")
            continue
        fingers[name].append(drawn)
    for name, device in table.items():
        size = sizes[device.size]
        if len(fingers[name]) != size.ng:
            problems.append(f"{name} has {len(fingers[name])} of its {size.ng} fingers")
        for drawn in fingers[name]:
            kind, width, length = drawn.device_class().name, drawn.parameter("W"), drawn.parameter("L")
            if kind != device.kind or abs(width - size.finger_um) > 1e-3 or abs(length - size.l_um) > 1e-3:
                problems.append(f"{name} has a {kind} finger of {width:.3f}/{length:.3f} um, not a "
                                f"{device.kind} of {size.finger_um:.3f}/{size.l_um:.3f} um")
    return fingers


def _claims(fingers, table):
    """{drawn net: {table net: terminals that put it there}}, each finger's source and drain turned to
    agree with the nets that gates, bodies and the fingers turned before already gave."""
    claims = defaultdict(lambda: defaultdict(dict))

    def net(drawn, terminal, name):
        found = drawn.net_for_terminal(drawn.device_class().terminal_id(terminal))
        return found.expanded_name() if found else f"no net at {terminal} of {name}"

    sides = []
    for name, found in fingers.items():
        device = table[name]
        for drawn in found:
            claims[net(drawn, "G", name)][device.gate][f"gate of {name}"] = True
            claims[net(drawn, "B", name)][device.bulk][f"body of {name}"] = True
            sides.append((name, device, net(drawn, "S", name), net(drawn, "D", name)))

    def lean(side):
        _, device, first, second = side
        given = (claims.get(first, {}), claims.get(second, {}))
        straight = (device.source in given[0]) + (device.drain in given[1])
        crossed = (device.drain in given[0]) + (device.source in given[1])
        return straight - crossed

    while sides:
        side = max(sides, key=lambda side: abs(lean(side)))
        sides.remove(side)
        name, device, first, second = side
        if lean(side) < 0:
            first, second = second, first
        claims[first][device.source][f"source of {name}"] = True
        claims[second][device.drain][f"drain of {name}"] = True
    return claims


def check(cell, p, sizes):
    """Raise LayoutError where the transistors drawn in cell or the nets that join them differ from
    DEVICES and sizes. The nets come from the drawn layers alone, not from the router's record."""
    table = {device.name: device for device in encoder.DEVICES}
    extracted = kit.extract(cell)
    circuit = extracted.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LayoutError(f"the extraction of {cell.name} gave no circuit to hold against the table")
    problems = []
    claims = _claims(_fingers(circuit, p, sizes, table, problems), table)

    # Ports, shorts and opens
    for drawn, nets in claims.items():
        for label in drawn.split(","):
            if label in encoder.PORTS:
                nets[label][f"label {label}"] = True
    drawn_as = defaultdict(list)
    for drawn, nets in claims.items():
        if len(nets) > 1:
            problems.append("one drawn net joins " + " and ".join(f"{net} ({', '.join(list(nets[net])[:2])})"
                                                                   for net in sorted(nets)))
        for net in nets:
            drawn_as[net].append(drawn)
    for net, drawn in sorted(drawn_as.items()):
        if len(drawn) > 1:
            pieces = " | ".join(", ".join(list(claims[piece][net])[:2]) for piece in drawn)
            problems.append(f"{net} is drawn as {len(drawn)} nets ({pieces})")
    for port in encoder.PORTS:
        if not any(f"label {port}" in terminals for nets in claims.values() for terminals in nets.values()):
            problems.append(f"port {port} has no label on the nets of the devices")
    if problems:
        more = f"; and {len(problems) - 6} more" if len(problems) > 6 else ""
        raise LayoutError(f"{cell.name} as drawn differs from its table: {'; '.join(problems[:6])}{more}")


# ----------------------------------------------------------------------
# tcim_rowenc
# ----------------------------------------------------------------------

def _assemble(p, fixed, router):
    """The routed plan as a laygo2 design with its ports; p.x and p.y take the places of the ports."""
    width, y = p.width, p.y
    pins = [("Metal1", "VSS", (0, -RAIL, width, RAIL)), ("Metal1", "VDD", (0, HEIGHT - RAIL, width, HEIGHT + RAIL))]
    for net, track in ((p.level["lpd"].device.drain, y["lp"]), (p.level["lnd"].device.drain, y["ln"])):
        pins.append(("Metal3", net, (width - 400, track - 100, width, track + 100)))
    vmid = p.level["lpm"].device.source
    plate = next(shape.box for shape in fixed if shape.layer == "Metal4" and shape.net == vmid)
    pins.append(("Metal4", vmid, plate))
    p.x["vmid"] = (plate[0], plate[2])
    for net in STACK_PORTS:
        line = max((shape for shape in router.drawn[net] if shape.layer == "Metal4"),
                   key=lambda shape: shape.box[3] - shape.box[1])
        pins.append(("Metal4", net, line.box))
        p.x[net] = (line.box[0] + line.box[2]) // 2
    for net in EDGE_PORTS:
        edge = next(shape for shape in router.drawn[net] if shape.layer == "Metal2" and shape.box[0] == 0)
        pins.append(("Metal2", net, edge.box))
        p.y[net] = (edge.box[1] + edge.box[3]) // 2
    pinned = {(layer, box) for layer, _, box in pins}

    out = Drawing("tcim_rowenc")
    out.rect("prBoundary", 0, 0, width, HEIGHT)
    for device in placed(p).values():
        device.draw(out)
    for shape in fixed + [shape for drawn in router.drawn.values() for shape in drawn]:
        if shape.drawn and (shape.layer, shape.box) not in pinned:
            out.rect(shape.layer, *shape.box)
    for layer, net, box in pins:
        out.pin(layer, net, *box)
    return out.design


def draw(sizes, cell_sizes):
    """The encoder as a laygo2 design, and its plan; cell_sizes are the bitcell's, for its tracks.
    Raises LayoutError rather than return a drawing whose devices or nets differ from the table, or
    whose layers break a rule of SPACING."""
    # Shared diffusions make the logic narrower but its routing denser; where it can't be routed
    # or breaks a spacing, the columns are drawn apart.
    failures = []
    for join in (True, False):
        p = plan(sizes, cell_sizes, join)
        fixed = _logic_shapes(p) + _level_shapes(p) + _taps(p)
        for device in p.level.values():
            fixed += device.shapes([net for _, net in _strips(device)])
        try:
            design = _assemble(p, fixed, _route(p, fixed))
        except RouteError as error:
            failures.append(str(error))
            continue
        scratch = export.new_layout()
        cell = export.to_cell(design, scratch)
        errors = spacing_errors(cell)
        if errors:
            failures.append("; ".join(errors[:3]))
            continue
        check(cell, p, sizes)
        return design, p
    raise LayoutError(f"the encoder logic could not be drawn: {' | '.join(failures)}")
