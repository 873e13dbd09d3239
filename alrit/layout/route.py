# ----------------------------------------------------------------------
# route.py  shapes, spacing checks and the maze router
# ----------------------------------------------------------------------

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from . import export, kit
from .draw import (ACT_SPACE, CONT_SPACE, CONT_TO_ACTIV, M1_SPACE, MX_SPACE, POLY_SPACE, POLY_TO_ACTIV, PSD_SPACE,
                   VIA, VIA_SPACE, WIDE_SPACE)

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

TRACK_PITCH     = 420               # Metal2 and Metal3 tracks, and the Metal1 nodes on them

# Half widths of lines and half sizes of via landings
LINE            = {"Metal1": 80, "Metal2": 100, "Metal3": 100, "Metal4": 100}
LANDING         = {"Metal1": (145, 105), "Metal2": (145, 100), "Metal3": (145, 100), "Metal4": (100, 145)}
CONTACT_LANDING = (180, 125)        # Metal1 at a lone gate contact, large enough for the area rule
STACK_LANDING   = (360, 100)        # Metal2 and Metal3 in a via stack, long enough for the area rule
AREA            = {"Metal1": 90000, "Metal2": 144000, "Metal3": 144000, "Metal4": 144000}

# Magic merges vias no farther apart than the rule into one cut, as if a whole row were a single via
# at one end, so vias keep 10 nm more than the rule, even in rows of one net.
VIA_APART       = VIA_SPACE + 10
VIA_PITCH       = VIA + VIA_APART
SPACE           = {"Metal1": M1_SPACE, "Metal2": MX_SPACE, "Metal3": MX_SPACE, "Metal4": MX_SPACE,
                   "GatPoly": POLY_SPACE, "Cont": CONT_SPACE, "Via1": VIA_APART, "Via2": VIA_APART,
                   "Via3": VIA_APART}
CUTS            = ("Cont", "Via1", "Via2", "Via3")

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


def around(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def diagonal(a, b):
    """True where two boxes are apart both across and up and down, so that only their corners face."""
    return (b[0] > a[2] or a[0] > b[2]) and (b[1] > a[3] or a[1] > b[3])


def gap(a, b):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = b[0] - a[2] if b[0] > a[2] else a[0] - b[2] if a[0] > b[2] else 0
    dy = b[1] - a[3] if b[1] > a[3] else a[1] - b[3] if a[1] > b[3] else 0
    return math.hypot(dx, dy) if dx and dy else dx + dy


def via(level, x, y, lower=None, upper=None, net=None):
    """A via with its two landings as shapes."""
    lower = lower or LANDING[f"Metal{level}"]
    upper = upper or LANDING[f"Metal{level + 1}"]
    return [Shape(f"Via{level}", around(x, y, VIA // 2, VIA // 2), net),
            Shape(f"Metal{level}", around(x, y, *lower), net),
            Shape(f"Metal{level + 1}", around(x, y, *upper), net)]


def via_rows(low, high):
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
                if gap(shape.box, other.box) >= max(rule, other.space):
                    continue
                if other.net != shape.net:
                    found.add(other.net)
                elif other.box != shape.box and (cut or diagonal(shape.box, other.box)):
                    return None
        return found

    def clear(self, layer, box, reach):
        return all(gap(box, other.box) >= reach for other in self.near(layer, box, reach))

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

def crowded(steps):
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
                while 0 <= other < len(self.tracks) and metal not in self.metals[other] and metal != 1:
                    other += step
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
                yield (slot, track, other), 2.0, via(level, x, y, *self.STACKED.get(level, (None, None)), net=net)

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
        self.used.setdefault(net, []).append((place, shapes))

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
                crowding = crowded(steps)
                if crowding is None:
                    break
                banned.add(crowding)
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
# Routing
# ----------------------------------------------------------------------

def fill_area(router, fixed):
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
    # Only drawn shapes ask for fill. The keep-outs past a row's ends are cut into slivers where
    # two lines leave close together, and filling those would draw floating metal outside the row.
    for net in set(drawn_by) | {shape.net for shape in fixed if shape.net and shape.drawn}:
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
                where = pair.bbox()
                if not take(net, (where.left, where.bottom, where.right, where.top), metal):
                    raise RouteError(f"{net}: a {metal} gap of {pair.distance()} nm at ({where.center().x / 1000}, "
                                     f"{where.center().y / 1000}) um that another net keeps from being filled")


def route(nets, slots, tracks, metals, fixed, router=None, first=(), fill=True):
    """Join nets ({net: terminals}) on the slots and tracks around the fixed shapes, the nets of first
    and then the widest first, and meet the area rule unless fill is False; the router, a plain Router
    where None, holds what it drew."""
    def span(net):
        xs = [slots[node[0]] for terminal in nets[net] for node in terminal.nodes]
        return max(xs) - min(xs)

    order = sorted((net for net, terminals in nets.items()
                    if len(terminals) > 1 or not terminals[0].joined), key=span, reverse=True)
    order = [net for net in first if net in order] + [net for net in order if net not in first]
    router = router or Router(Shapes(fixed), slots, tracks, metals)

    # Every round tears up every net. Tearing up only the nets that clashed left two nets of the
    # crowded decode trading one place.
    for _ in range(ROUTE_ROUNDS):
        for net in order:
            router.connect(net, nets[net])
        clashing = router.clashes()
        if not clashing:
            if fill:
                fill_area(router, fixed)
            return router
        router.present *= SHARING_GROWTH
    raise RouteError(f"{', '.join(sorted(clashing))} still clash")


# ----------------------------------------------------------------------
# Spacing of the drawn cell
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


def drawn_errors(design):
    """The design drawn as a cell, with the layout that holds it, and the cell's spacing errors."""
    layout = export.new_layout()
    cell = export.to_cell(design, layout)
    return layout, cell, spacing_errors(cell)
