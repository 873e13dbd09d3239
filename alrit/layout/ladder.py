# ----------------------------------------------------------------------
# ladder.py  layout of tcim_ladder
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

from laygo2.object.physical import Instance

from .. import column
from . import capacitor, kit, periphery, place
from .draw import NWELL_ENCLOSURE, VIA, Drawing, LayoutError
from .route import LANDING, LINE, TRACK_PITCH, VIA_APART

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

ROW_HEIGHT      = 3840              # least height of the selector rows, that of the column periphery
RESISTOR_SPACE  = 440               # SalBlock of one unit to the next, over the 420 nm rule
STRING_START    = 500               # first unit past the start of the selector rows
JOG_START       = 700               # selector rows to the lowest jog line
JOG_PITCH       = 520               # jog lines of the taps, Metal3 across
JOG_APART       = 400               # ends of two jog lines on one level
STRING_GAP      = 900               # highest jog line to the heads of the string
STRAP_GAP       = 700               # capacitor arrays to the output straps, and those to the rows
OUTPUT_STRAP    = 600               # height of the VH and VL straps on Metal3
ARRAY_SPACE     = 2000              # between the two capacitor arrays
BLOCK_GAP       = 1200              # between the two sides' rows, over the NWell spacing
EDGE            = 200               # shapes to the cell boundary
SPINE           = 800               # width of the rail straps that leave the arrays
DROP            = 400               # selector rows to the VDD drop of the string
DROP_TO_SPINE   = 400               # VDD drop to the VSS spine, both on Metal2
LINE_END        = 145               # line past the centre of the via at its end
LEAST_LINE      = 760               # shortest Metal3 jog, long enough for the area rule
PIN_LENGTH      = 1000
VIA_END         = VIA // 2 + 60     # via centre to the edge of a plate, over the endcap rule
ARRAY_APART     = 290               # vias in an array of over 3 x 3, kept apart this far one way
FIELD_PITCH     = (VIA + VIA_APART, VIA + ARRAY_APART)

BITS            = re.compile(r"^B([A-Z])(\d+)[PN]$")
SLICE           = re.compile(r"^[DEG]([A-Z])(\d+)[A-Z]*$")


@dataclass
class Selector:
    """One threshold's devices: the bit inverters, the decoder slices by code, and its output."""

    side: str
    bits: list
    slices: dict
    output: str = None
    bus: tuple = ()                 # the code bits and their complements, bit 0 first


@dataclass
class Row:
    name: str
    design: object
    plan: object
    lines: dict                     # bus net: "own" or "pass"
    x: int = 0


# ----------------------------------------------------------------------
# Device groups from the table
# ----------------------------------------------------------------------

def _groups(cell):
    """The foot switch, the selectors by side and the capacitor units by the net of their gates."""
    selectors, foot, caps = {}, [], {}
    for device in cell.devices:
        if device.size == "switch":
            foot.append(device)
        elif device.size.startswith("cap"):
            caps.setdefault(device.gate, []).append(device)
        elif match := BITS.match(device.name):
            selectors.setdefault(match[1], Selector(match[1], [], {})).bits.append(device)
        elif match := SLICE.match(device.name):
            selector = selectors.setdefault(match[1], Selector(match[1], [], {}))
            selector.slices.setdefault(int(match[2]), []).append(device)
        else:
            raise LayoutError(f"{cell.name}: {device.name} belongs to no part of the ladder")
    if len(foot) != 1:
        raise LayoutError(f"{cell.name} has {len(foot)} foot switches, not one")
    for selector in selectors.values():
        inverters = {}
        for device in selector.bits:
            inverters.setdefault(device.gate, device.drain)
        selector.bus = tuple(net for pair in sorted(inverters.items(), key=lambda item: _bit(item[0]))
                             for net in pair)
        outputs = {device.drain for devices in selector.slices.values() for device in devices
                   if device.size.startswith("pass")}
        if len(outputs) != 1:
            raise LayoutError(f"the {selector.side} selector of {cell.name} drives {len(outputs)} outputs")
        selector.output = outputs.pop()
    return foot[0], selectors, caps


def _bit(net):
    return int(re.findall(r"\d+", net)[-1])


def _tap(devices):
    taps = {device.source for device in devices if device.size.startswith("pass")}
    if len(taps) != 1:
        raise LayoutError(f"a decoder slice of {devices[0].name} joins {len(taps)} taps, not one")
    return taps.pop()


# ----------------------------------------------------------------------
# Selector rows
# ----------------------------------------------------------------------

def _height(groups, sizes):
    """The least row height on the track pitch from ROW_HEIGHT up that holds the tallest NMOS and PMOS
    of every row, with the well between them."""
    height = ROW_HEIGHT
    needs = []
    for devices in groups:
        heights = {kind: max((place.device_shape(device, sizes).height for device in devices if device.kind == kind),
                             default=0) for kind in ("nmos", "pmos")}
        needs.append(heights["nmos"] + heights["pmos"] + 2 * NWELL_ENCLOSURE)
    while True:
        shape = periphery.row(height)
        if shape.p_top - shape.n_bottom >= max(needs):
            return height
        height += TRACK_PITCH


def _bus_tracks(count, height):
    """Metal3 tracks of the code lines, kept off the lowest track so that the rows can reach their rails."""
    _, tracks, metals = periphery._tracks(periphery.row(height))
    free = [track for track, allowed in zip(tracks, metals) if 3 in allowed][1:]
    if len(free) < count + 2:
        raise LayoutError(f"a {height / 1000} um row holds {len(free)} code lines, not {count} and room to route")
    return free[:count]


def _row(name, devices, bus, tracks, sizes, crossing, height):
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    lines = {net: "own" if net in nets else "pass" for net in bus}
    ports = tuple(net for net in bus if net in nets) + tuple(crossing) + ("VDD", "VSS")
    part = column.Cell(name, "ladder", ports, tuple(devices))
    design, plan = periphery.draw_row(part, sizes, height, dict(zip(bus, tracks)), lines,
                                      {net: None for net in crossing})
    return Row(name, design, plan, lines)


def _rows(cell, foot, selectors, sizes):
    """The selector rows from left to right: the foot switch with the low side's bit inverters, the low
    side's slices, then the high side's slices and bit inverters."""
    if sorted(selectors) != ["H", "L"]:
        raise LayoutError(f"{cell.name} has selectors {', '.join(sorted(selectors))}, not H and L")
    low, high = selectors["L"], selectors["H"]
    groups = [(f"{cell.name}_bits_l", [foot, *low.bits], low, (foot.drain, foot.gate))]
    for selector in (low, high):
        for code, devices in sorted(selector.slices.items()):
            groups.append((f"{cell.name}_{selector.side.lower()}{code}", devices, selector,
                           (_tap(devices), selector.output)))
    groups.append((f"{cell.name}_bits_h", high.bits, high, ()))
    height = _height([devices for _, devices, _, _ in groups], sizes)
    tracks = _bus_tracks(len(low.bus), height)
    rows = [_row(name, devices, selector.bus, tracks, sizes, crossing, height)
            for name, devices, selector, crossing in groups]
    return rows, height


# ----------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------

def _vias(out, level, x, y, count=1):
    """count vias in a row across x, each with its landings drawn by the lines they join."""
    pitch = VIA + VIA_APART
    for index in range(count):
        out.centred(f"Via{level}", x + (2 * index - count + 1) * pitch // 2, y, VIA // 2, VIA // 2)


def _field(out, level, box):
    """Vias of one level filling box, centred, VIA_END inside its edges."""
    (x0, y0, x1, y1), (pitch_x, pitch_y) = box, FIELD_PITCH
    columns = max(1, (x1 - x0 - 2 * VIA_END) // pitch_x + 1)
    rows = max(1, (y1 - y0 - 2 * VIA_END) // pitch_y + 1)
    first_x = (x0 + x1) // 2 - (columns - 1) * pitch_x // 2
    first_y = (y0 + y1) // 2 - (rows - 1) * pitch_y // 2
    for column in range(columns):
        for row in range(rows):
            out.centred(f"Via{level}", first_x + column * pitch_x, first_y + row * pitch_y, VIA // 2, VIA // 2)


def _vertical(out, layer, x, low, high):
    out.rect(layer, x - LINE[layer], low - LINE_END, x + LINE[layer], high + LINE_END)


def _levels(spans):
    """A jog level for every span (low, high) so that spans on one level stay JOG_APART apart."""
    levels, found = [], {}
    for key, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, ends in enumerate(levels):
            if low - ends >= JOG_APART:
                levels[index] = high
                found[key] = index
                break
        else:
            levels.append(high)
            found[key] = len(levels) - 1
    return found, len(levels)


# ----------------------------------------------------------------------
# tcim_ladder
# ----------------------------------------------------------------------

def _arrays(name, caps, sizes, selectors, rooms):
    """The capacitor array of each output, as wide as its room allows, low side first."""
    found = []
    for side, room in zip(("L", "H"), rooms):
        output = selectors[side].output
        units = caps.get(output, [])
        if not units:
            raise LayoutError(f"{name} has no capacitor units on {output}")
        first = units[0]
        if any((unit.kind, unit.size, unit.drain) != (first.kind, first.size, first.source) for unit in units):
            raise LayoutError(f"the capacitor units on {output} differ in kind, size or rail")
        size = sizes[first.size]
        best = None
        for columns in range(len(units), 0, -1):
            best = capacitor.array(f"{name}_{output.lower()}_caps", first.kind, size, len(units), output,
                                   first.source, columns)
            if best.width <= room:
                break
        if best.width > room:
            raise LayoutError(f"the capacitor array on {output} is {best.width / 1000} um wide, over the "
                              f"{room / 1000} um under its selector")
        found.append(best)
    return found


def draw(cell, string, sizes):
    """tcim_ladder as a laygo2 design with the designs of the rows and arrays that it places."""
    if not string:
        raise LayoutError(f"{cell.name} has no string of resistors")
    try:
        devices = sizes["ladder"]
        unit = {item.size for item in string}
        if len(unit) != 1:
            raise LayoutError(f"the string of {cell.name} mixes units {', '.join(sorted(unit))}")
        unit = sizes["ladder_string"][unit.pop()]
        for device in cell.devices:
            devices[device.size]
    except KeyError as error:
        raise LayoutError(f"{cell.name}: no size {error.args[0]}") from None

    nodes = [string[0].a] + [item.b for item in string]
    if any(item.a != nodes[index] for index, item in enumerate(string)):
        raise LayoutError(f"the string of {cell.name} is not one chain from {nodes[0]}")
    foot, selectors, caps = _groups(cell)
    if foot.drain != nodes[0] or nodes[-1] != "VDD":
        raise LayoutError(f"the string of {cell.name} must run from {foot.drain} to VDD")
    rows, height = _rows(cell, foot, selectors, devices)

    out = Drawing(cell.name)
    parts = [row.design for row in rows]

    # Rows along x, after the VDD spine of the low side's array. The two sides stand apart, so that
    # their code lines on the same tracks do not meet, and only the rails bridge the gap.
    start = EDGE + SPINE + DROP
    x = start
    for row in rows:
        if row.name.endswith("_h0"):
            gap = (x, x + BLOCK_GAP)
            x += BLOCK_GAP
        row.x = x
        x += row.plan.length
    end = x
    drop = end + DROP
    spine = drop + LINE["Metal2"] + DROP_TO_SPINE
    width = spine + SPINE + EDGE

    # Capacitor arrays under the two sides
    rooms = (gap[0] - ARRAY_SPACE // 2, width - gap[1] - ARRAY_SPACE // 2)
    low_caps, high_caps = _arrays(cell.name, caps, sizes["ladder"], selectors, rooms)
    parts += [low_caps.design, high_caps.design]
    bottom = 0
    high_x = width - high_caps.width
    out.design.append(Instance(xy=[low_caps.width, bottom], libname="alrit", cellname=low_caps.design.name,
                               name="XCL", transform="MY"))
    out.design.append(Instance(xy=[high_x, bottom], libname="alrit", cellname=high_caps.design.name,
                               name="XCH", transform="R0"))
    strap_y = bottom + max(low_caps.height, high_caps.height) + STRAP_GAP
    row_y = strap_y + OUTPUT_STRAP + STRAP_GAP
    top_y = row_y + height
    for row in rows:
        out.design.append(Instance(xy=[row.x, row_y], libname="alrit", cellname=row.name, name=f"X{row.name}",
                                   transform="R0"))

    # Code lines over the rows that keep their tracks free
    for row in rows:
        for net, kind in row.lines.items():
            if kind == "pass":
                y = row_y + row.plan.lines[net][0]
                out.rect("Metal3", row.x, y - LINE["Metal3"], row.x + row.plan.length, y + LINE["Metal3"])

    # Rails: VDD from the low array's spine, VSS from the high array's
    shape = rows[0].plan.row
    vdd = (row_y + shape.vdd[0], row_y + shape.vdd[1])
    vss = (row_y + shape.vss[0], row_y + shape.vss[1])
    low_rail = (low_caps.width - low_caps.rail[2], low_caps.width - low_caps.rail[0])
    high_rail = (high_x + high_caps.rail[0], high_x + high_caps.rail[2])
    out.rect("Metal2", low_rail[0], bottom + low_caps.rail[3] - SPINE, low_rail[1], vdd[1])
    out.rect("Metal1", low_rail[0], vdd[0], start, vdd[1])
    _vias(out, 1, sum(low_rail) // 2, sum(vdd) // 2, 2)
    out.rect("Metal2", high_rail[0], bottom + high_caps.rail[3] - SPINE, high_rail[1], vss[1])
    out.rect("Metal1", end, vss[0], high_rail[1], vss[1])
    _vias(out, 1, sum(high_rail) // 2, sum(vss) // 2, 2)
    out.rect("Metal1", end, vdd[0], drop + LANDING["Metal2"][0], vdd[1])
    for rail in (vss, vdd):
        out.rect("Metal1", gap[0], rail[0], gap[1], rail[1])
    out.pin("Metal1", "VDD", low_rail[0], vdd[0], start, vdd[1])
    out.pin("Metal1", "VSS", end, vss[0], high_rail[0], vss[1])

    # Outputs: the slices' lines down to a strap, and the strap down a trunk over the array's gate strap.
    # The pin is placed where the trunk meets the strap, because the comparators' kickback must reach
    # the capacitors without running along the strap.
    for side, array, trunk in (("L", low_caps, (low_caps.width - low_caps.trunk[2],
                                                 low_caps.width - low_caps.trunk[0])),
                               ("H", high_caps, (high_x + high_caps.trunk[0], high_x + high_caps.trunk[2]))):
        output = selectors[side].output
        lines = [row.x + row.plan.x[output] for row in rows if output in row.plan.crossing]
        low, high = min(lines + [trunk[0]]) - OUTPUT_STRAP // 2, max(lines + [trunk[1]]) + OUTPUT_STRAP // 2
        middle_y = strap_y + OUTPUT_STRAP // 2
        out.rect("Metal3", low, strap_y, high, strap_y + OUTPUT_STRAP)
        for line in lines:
            _vertical(out, "Metal4", line, middle_y, row_y)
            _vias(out, 3, line, middle_y)

        # Trunk on Metal2 to Metal4, stitched over its whole length
        plate = (trunk[0], bottom + array.trunk[1], trunk[1], strap_y + OUTPUT_STRAP)
        for layer in ("Metal2", "Metal3", "Metal4"):
            out.rect(layer, *plate)
        for level in (2, 3):
            _field(out, level, plate)
        out.pin("Metal3", output, trunk[0], strap_y, trunk[1], strap_y + OUTPUT_STRAP)

    # Code inputs at the outer ends of the rows
    for row, at_start in ((rows[0], True), (rows[-1], False)):
        for net in row.plan.cell.ports:
            if net in row.lines and net in cell.ports:
                y = row_y + row.plan.lines[net][0]
                x0 = row.x if at_start else row.x + row.plan.length - PIN_LENGTH
                out.pin("Metal3", net, x0, y - LINE["Metal3"], x0 + PIN_LENGTH, y + LINE["Metal3"])
    enable = rows[0].x + rows[0].plan.x[foot.gate]
    out.pin("Metal4", foot.gate, enable - LINE["Metal4"], row_y, enable + LINE["Metal4"], top_y)

    # String geometry
    body = kit.resistor("rppd", unit.w_um, unit.l_um)
    extent = body.extent[2] - body.extent[0]
    least = extent + RESISTOR_SPACE
    count = len(string)
    first = start + STRING_START - body.extent[0]
    pitch = least if count == 1 else max(least, (end - DROP - first - body.extent[2]) // (count - 1) // 10 * 10)

    def head(index, upper):
        """Metal1 pad of one head of unit index, counted from 0."""
        box = body.heads[1 if upper else 0]
        return first + index * pitch + box[0], box[1], first + index * pitch + box[2], box[3]

    def node_at(index):
        """x of a node and whether it sits on the upper heads: node 0 under the first unit, node k
        between units k and k + 1, the last on the free head of the last unit."""
        if index == 0:
            pad = head(0, False)
            return (pad[0] + pad[2]) // 2, False
        upper = index % 2 == 1
        if index == count:
            pad = head(count - 1, upper)
            return (pad[0] + pad[2]) // 2, upper
        left, right = head(index - 1, upper), head(index, upper)
        return (left[2] + right[0]) // 2, upper

    # Taps: a Metal2 drop from the string, a Metal3 jog and the slice's Metal4 line up to it
    taps = {}
    for row in rows:
        for net in row.plan.crossing:
            if net in nodes:
                if net in taps:
                    raise LayoutError(f"{net} is tapped by two rows, {taps[net][0].name} and {row.name}")
                taps[net] = (row, row.x + row.plan.x[net])
    spans = {}
    for net, (row, line) in taps.items():
        x, _ = node_at(nodes.index(net))
        low, high = min(x, line) - LANDING["Metal3"][0], max(x, line) + LANDING["Metal3"][0]
        if high - low < LEAST_LINE:
            low, high = (low + high - LEAST_LINE) // 2, (low + high + LEAST_LINE) // 2
        spans[net] = (low, high)
    levels, depth = _levels(spans)
    level_y = [top_y + JOG_START + index * JOG_PITCH for index in range(depth)]
    string_y = (level_y[-1] if level_y else top_y) + STRING_GAP - body.heads[0][1]

    # String: units, then the Metal1 joints between them, upper and lower heads in turn
    for index, item in enumerate(string):
        origin = [first + index * pitch, string_y]
        instance = kit.template("rppd").generate(name=item.name, params={"kind": "rppd", "w_um": unit.w_um,
                                                                          "l_um": unit.l_um})
        out.grid.place(instance, origin)
        out.design.append(instance)
    for index in range(1, count):
        upper = index % 2 == 1
        left, right = head(index - 1, upper), head(index, upper)
        out.rect("Metal1", left[0], string_y + left[1], right[2], string_y + right[3])

    def on_head(index):
        x, upper = node_at(index)
        pad = body.heads[1 if upper else 0]
        return x, string_y + (pad[1] + pad[3]) // 2

    for net, (row, line) in taps.items():
        y = level_y[levels[net]]
        x, head_y = on_head(nodes.index(net))
        _vias(out, 1, x, head_y)
        _vertical(out, "Metal2", x, y, head_y)
        low, high = spans[net]
        out.rect("Metal3", low, y - LINE["Metal3"], high, y + LINE["Metal3"])
        _vias(out, 2, x, y)
        _vias(out, 3, line, y)
        _vertical(out, "Metal4", line, top_y, y)

    # VREF on a stub under its node, VDD along the last head and down beside the rows
    if "VREF" in nodes:
        x, y = on_head(nodes.index("VREF"))
        _vias(out, 1, x, y)
        out.pin("Metal2", "VREF", x - LINE["Metal2"], y - PIN_LENGTH, x + LINE["Metal2"], y + LANDING["Metal2"][0])
    x, y = on_head(count)
    pad = head(count - 1, node_at(count)[1])
    out.rect("Metal1", pad[0], string_y + pad[1], drop + LANDING["Metal2"][0], string_y + pad[3])
    _vias(out, 1, drop, y)
    _vias(out, 1, drop, sum(vdd) // 2)
    _vertical(out, "Metal2", drop, sum(vdd) // 2, y)

    top = string_y + body.extent[3] + EDGE
    out.rect("prBoundary", 0, 0, width, top)
    return out.design, parts
