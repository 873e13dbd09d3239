# ----------------------------------------------------------------------
# place.py  device columns of a row and their placer
# ----------------------------------------------------------------------

import math
from collections import defaultdict
from dataclasses import dataclass

from . import kit
from ..rowenc import Device
from .draw import ACT_SPACE, CONT, M1_SPACE, POLY_PAD, POLY_SPACE, POLY_TO_ACTIV, PSD_SPACE, LayoutError
from .route import AREA, CONTACT_LANDING, TRACK_PITCH, Shape, Terminal, around, gap

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

ENDCAP          = 180               # GatPoly beyond Activ in the PCells
BAR             = 130               # GatPoly that joins the fingers of a level device
LONE_STRIP      = 110               # half width of Metal1 on a shared diffusion that nothing else reaches
RAILS           = {"nmos": ("VSS", "VDD"), "pmos": ("VDD", "VSS")}


@dataclass(frozen=True)
class Row:
    """Heights of a row of NMOS under PMOS: the lowest NMOS Activ, the highest PMOS Activ, and the
    Metal1 of the VSS and VDD rails, each (low, high)."""

    height: int
    n_bottom: int
    p_top: int
    vss: tuple
    vdd: tuple

    @property
    def vss_strap(self):
        return sum(self.vss) // 2

    @property
    def vdd_strap(self):
        return sum(self.vdd) // 2


# ----------------------------------------------------------------------
# Placed transistors
# ----------------------------------------------------------------------

def alternating(device, first, count):
    """Nets of count contact columns of device, source and drain taking turns from first."""
    other = device.drain if first == device.source else device.source
    return [other if index % 2 else first for index in range(count)]


@dataclass
class Placed:
    """A transistor placed with its left contact column at x and its Activ bottom at bottom."""

    device: Device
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
        return alternating(self.device, self.left or self.device.source, self.shape.ng + 1)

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
            # Narrow PCells end their gates short of the usual endcap
            low = min(self.nmos.top + ENDCAP, max(gate[3] for gate in self.nmos.gates))
            high = max(self.pmos.bottom - ENDCAP, min(gate[1] for gate in self.pmos.gates))
            return [Shape("GatPoly", (min(gate[0] for gate in gates), low, max(gate[2] for gate in gates), high),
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


# ----------------------------------------------------------------------
# Placer
# ----------------------------------------------------------------------

def device_shape(device, sizes):
    size = sizes[device.size]
    return kit.device(device.kind, size.w_um, size.l_um, size.ng)


def kept_apart(left, right, shared):
    """True where the two columns as placed keep the Activ, GatPoly and GatPoly to Activ spacings,
    but in the rows of shared, where their diffusions are one."""
    for row, (one, other) in enumerate(zip(left.rows, right.rows)):
        if one and other and row not in shared and gap(one.activ, other.activ) < ACT_SPACE:
            return False
    for near, far in ((left, right), (right, left)):
        for row, device in enumerate(far.rows):
            if device and any(gap(box, device.activ) < POLY_TO_ACTIV
                              for box in near.poly(row if row in shared else None)):
                return False
    return all(gap(one, other) >= POLY_SPACE for one in left.poly() for other in right.poly())


def pitch(left, right, nets_left, nets_right):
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
        if kept_apart(left, right, {row for row, extent in meeting.items() if extent == pitch}):
            return pitch
    return None


def orient(columns):
    """Choose the left net of every transistor: nets that a column's NMOS and PMOS share on one side or
    in one contact column, nets that meet the next column on the facing sides, best in one diffusion,
    and signal nets on as few contact columns as can be."""
    def options(column):
        found = []
        for device in (column.nmos, column.pmos):
            lefts = device and (device.device.source, device.device.drain)
            found.append([tuple(alternating(device.device, left, device.shape.ng + 1)) for left in lefts]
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
        return points + (4 if pitch(left, right, choice_left, choice_right) else 0)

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
    return [pitch(left, right, one, other)
            for left, right, one, other in zip(columns, columns[1:], choices, choices[1:])] + [None]


def columns(devices, sizes, row, join=True):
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
        shapes = [device_shape(device, sizes) if device else None for device in (low, high)]
        present = [shape for shape in shapes if shape]
        column = Column(0, shared=shared, reach=max(shape.activ[2] - shape.contacts[0] for shape in present))
        if low is not None:
            column.nmos = Placed(low, shapes[0], 0, row.n_bottom)
        if high is not None:
            column.pmos = Placed(high, shapes[1], 0, row.p_top - shapes[1].height)
        columns.append(column)
    pitches = orient(columns)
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


# ----------------------------------------------------------------------
# Shapes and terminals of the devices
# ----------------------------------------------------------------------

def device_shapes(columns, row):
    """The logic transistors as shapes, their straps to the rails, the poly of shared gates, and Metal1
    widened to the area rule on diffusions that two transistors share and nothing else reaches."""
    found = []
    places = defaultdict(set)
    gates = {device.device.gate for column in columns for device in (column.nmos, column.pmos) if device}
    for column in columns:
        for device in (column.nmos, column.pmos):
            if device is not None:
                for x, net in zip(device.columns, device.nets):
                    places[net].add((x, device.device.kind))
    for net, where in places.items():
        if len(where) == 1 and net not in gates and net not in RAILS["nmos"]:
            x, kind = next(iter(where))
            low, high = (row.vss[1] + M1_SPACE, row.vdd[0] - M1_SPACE)
            tall = math.ceil(AREA["Metal1"] / (2 * LONE_STRIP) / 10) * 10
            box = (x - LONE_STRIP, low, x + LONE_STRIP, low + tall) if kind == "nmos" else \
                (x - LONE_STRIP, high - tall, x + LONE_STRIP, high)
            found.append(Shape("Metal1", box, net))
    for column in columns:
        for device in (column.nmos, column.pmos):
            if device is None:
                continue
            rail, wrong = RAILS[device.device.kind]
            found += device.shapes(device.nets)

            # Narrow PCells hold their contact Metal1 back from the ends of Activ
            inset = min(box[1] for box in device.shape.metal) - device.shape.activ[1]
            for x, net in zip(device.columns, device.nets):
                if net == wrong:
                    raise LayoutError(f"{device.device.name} has a {device.device.kind} terminal on {wrong}")
                if net == rail:
                    low, high = (row.vss_strap, device.bottom + inset) if device.device.kind == "nmos" else \
                        (device.top - inset, row.vdd_strap)
                    found.append(Shape("Metal1", (x - 80, low, x + 80, high), net))
        found += column.gate_lines()

    # pSD between close PMOS
    pmos = [column.pmos for column in columns if column.pmos]
    for left, right in zip(pmos, pmos[1:]):
        one, other = left.select, right.select
        if 0 < other[0] - one[2] < PSD_SPACE:
            found.append(Shape("pSD", (one[2], max(one[1], other[1]), other[0], min(one[3], other[3]))))
    return found


def slots(columns, extra=()):
    """Slots of the router: every contact column, gate and gap of the columns, and extra."""
    found = set(extra)
    for column in columns:
        for device in column.devices:
            found.update(device.columns)
            found.add(device.gate_x)
        if column.gap is not None:
            found.add(column.gap)
    return sorted(found)


def gate_terminal(net, gate, low, high, line, slots, tracks, metals, name, landing=CONTACT_LANDING):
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
            shapes = [Shape("Cont", around(x, y, CONT // 2, CONT // 2), net),
                      Shape("Metal1", around(x, y, *landing), net),
                      Shape("GatPoly", (min(x - POLY_PAD // 2, gate[0]), y - POLY_PAD // 2,
                                        max(x + POLY_PAD // 2, gate[2]), y + POLY_PAD // 2), net)]
            if line > 0:
                shapes.append(Shape("GatPoly", (gate[0], gate[3], gate[2], y), net))
            elif line < 0:
                shapes.append(Shape("GatPoly", (gate[0], y, gate[2], gate[1]), net))
            cost = abs(x - centre) / 1000 + (abs(y - low) if line >= 0 else abs(high - y)) / TRACK_PITCH
            nodes[(slot, track, 1)] = (cost, shapes)
    return Terminal(nodes, name=name)


def device_terminals(columns, slots, tracks, metals, row, landing=CONTACT_LANDING):
    """Terminals of every contact column and gate of the devices on the row, by net; landing is the
    Metal1 at a gate contact."""
    index = {x: slot for slot, x in enumerate(slots)}
    nets = defaultdict(list)
    for column in columns:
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
            nets[low.device.gate].append(gate_terminal(
                low.device.gate, gate, low.top + POLY_TO_ACTIV, high.bottom - POLY_TO_ACTIV, 0,
                slots, tracks, metals, f"gate of {low.device.name}", landing))
        else:
            for device, line in ((column.nmos, 1), (column.pmos, -1)):
                if device is not None:
                    low, high = (device.top + POLY_TO_ACTIV, row.height) if line > 0 else \
                        (0, device.bottom - POLY_TO_ACTIV)
                    nets[device.device.gate].append(gate_terminal(
                        device.device.gate, device.gates[0], low, high, line, slots, tracks, metals,
                        f"gate of {device.device.name}", landing))
    return nets


# ----------------------------------------------------------------------
# Drawing against the table
# ----------------------------------------------------------------------

def _owner(where, x, y):
    for name, device in where.items():
        if any(gate[0] <= x <= gate[2] and gate[1] <= y <= gate[3] for gate in device.gates):
            return name
    return None


def _fingers(circuit, where, sizes, table, problems):
    """The drawn transistors by the table device whose place they take, kinds and sizes checked."""
    fingers = defaultdict(list)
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


def _claims(fingers, table, ports=()):
    """{drawn net: {table net: terminals that put it there}}, each finger's source and drain turned to
    agree with the nets that gates, bodies, port labels and the fingers turned before already gave."""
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

    # A pass device between two ports has nothing else to turn it by
    for _, _, *pair in sides:
        for drawn in pair:
            for label in drawn.split(","):
                if label in ports:
                    claims[drawn][label][f"label {label}"] = True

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


def check(cell, where, sizes, devices, ports):
    """Raise LayoutError where the transistors drawn in cell or the nets that join them differ from
    devices and sizes; where holds the placed transistors by name. The nets come from the drawn layers
    alone, not from the router's record."""
    table = {device.name: device for device in devices}
    extracted = kit.extract(cell)
    circuit = extracted.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LayoutError(f"the extraction of {cell.name} gave no circuit to hold against the table")
    problems = []
    claims = _claims(_fingers(circuit, where, sizes, table, problems), table, ports)

    # Ports, shorts and opens
    for drawn, nets in claims.items():
        for label in drawn.split(","):
            if label in ports:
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
    for port in ports:
        if not any(f"label {port}" in terminals for nets in claims.values() for terminals in nets.values()):
            problems.append(f"port {port} has no label on the nets of the devices")
    if problems:
        more = f"; and {len(problems) - 6} more" if len(problems) > 6 else ""
        raise LayoutError(f"{cell.name} as drawn differs from its table: {'; '.join(problems[:6])}{more}")
