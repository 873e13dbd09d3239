# ----------------------------------------------------------------------
# vmid.py  layout of tcim_vmid
# ----------------------------------------------------------------------

import klayout.db as db
from laygo2.object.physical import Instance

from ..column import Cell
from . import capacitor, export, kit, periphery
from .draw import CONT, NWELL_ENCLOSURE, SITE, TAP_PITCH, VIA, WIDE_SPACE, Drawing, LayoutError
from .route import LINE, STACK_LANDING, TRACK_PITCH, VIA_APART, around

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

LOWEST_ROW      = 5040              # first row height tried for the OTA and the sink
ROW_TRIES       = 8                 # taller rows tried, a track at a time, before giving up
JOIN            = 1000              # Metal3 where the row's line meets the spine
SPINE_SPACE     = 400               # spine to the row's end, past the rule beside a wide line
LINE_END        = 105               # the row's own lines to its end, half the spacing
OVERLAP         = 100               # NWell joining the row's well to the array's
ENDCAP          = 50                # metal past a via at the ends of a pad
STRAP           = 1000              # width of the Metal5 straps over the row
STRAP_END       = 400               # Metal5 past the last via stack
PADS            = {"Metal3": STACK_LANDING, "Metal4": STACK_LANDING[::-1]}     # long for the area rule
SUPPLIES        = ("VDD", "VSS")

STRING_SPACE    = 1000              # row end to the first unit of the bias string
RESISTOR_SPACE  = 440               # SalBlock of one unit to the next, over the 420 nm rule
TIE_TO_STRING   = 400               # substrate tie's pSD to the units, over the 310 nm EXTBlock rule
STRING_TO_WELL  = 1000              # units to the array's NWell
STRING_EDGE     = 300               # units to the cell's right edge, over half the SalBlock spacing
DROP_END        = 145               # Metal2 drop past the centre of the via at its end
LEAST_DROP      = 720               # shortest Metal2 drop, long enough for the area rule


def _units(cell):
    """The devices of cell that are capacitor units (drain, source and bulk on one rail) as
    {(kind, size, gate): [devices]}, and the others."""
    units, others = {}, []
    for device in cell.devices:
        if device.drain == device.source == device.bulk and device.drain in SUPPLIES:
            units.setdefault((device.kind, device.size, device.gate), []).append(device)
        else:
            others.append(device)
    return units, others


def _row(cell, devices, table, spine, ends):
    """The OTA, bias and sink as one periphery row: the spine's net leaves it at the left end, and the
    other signal ports and the two ends of the bias string at the right, each on its own Metal3 line."""
    ports = [port for port in cell.ports if port not in SUPPLIES] + list(ends)
    lines = {port: "top" if port == spine else "bottom" for port in ports}
    row = Cell(f"{cell.name}_ota", cell.table, (*cell.ports, *ends), tuple(devices))
    failures = []
    for step in range(ROW_TRIES):
        height = LOWEST_ROW + step * TRACK_PITCH
        _, tracks, metals = periphery._tracks(periphery.row(height))
        free = [y for y, allowed in zip(tracks, metals) if 3 in allowed]
        if len(free) < len(ports):
            failures.append(f"{height} nm: {len(free)} Metal3 tracks for {len(ports)} ports")
            continue
        # Lines spread evenly over the free tracks
        spread = [free[round(index * (len(free) - 1) / (len(ports) - 1))] for index in range(len(ports))] \
            if len(ports) > 1 else [free[len(free) // 2]]
        through = dict(zip(ports, spread))
        try:
            design, plan = periphery.draw_row(row, table, height, through, lines=lines, crossing={})
        except LayoutError as error:
            failures.append(f"{height} nm: {error}")
            continue
        return design, plan
    raise LayoutError(f"{cell.name}: the OTA, bias and sink fit no row up to "
                      f"{LOWEST_ROW + (ROW_TRIES - 1) * TRACK_PITCH} nm: {failures[-1]}")


def _stacks(row, spine):
    """Centres of the spine net's Via1 in the row where a stack of Via2 to Via4 fits among the
    other nets' Metal3 and Metal4. The router joins the sink's drains with single vias, so these
    stacks carry the sink's current up to Metal5 in parallel."""
    layout = export.new_layout()
    cell = export.to_cell(row, layout)
    extracted = kit.extract(cell)
    circuit = extracted.netlist().circuit_by_name(cell.name)
    own = circuit.net_by_name(spine)
    if own is None:
        raise LayoutError(f"{row.name}: no net labelled {spine}")

    def shapes(layer, mine):
        found = db.Region()
        for net in circuit.each_net():
            if (net.cluster_id == own.cluster_id) == mine:
                found += extracted.shapes_of_net(net, extracted.layer_by_name(layer), True)
        return found.merged()

    near = {layer: (shapes(layer, False), shapes(layer, True)) for layer in ("Metal3", "Metal4")}
    cuts = {layer: shapes(layer, True) for layer in ("Via2", "Via3")}
    found = []
    for piece in shapes("Via1", True).each():
        centre = piece.bbox().center()
        x, y = centre.x, centre.y
        fits = True
        for layer, (others, mine) in near.items():
            box = db.Box(*around(x, y, *PADS[layer]))
            if not others.interacting(db.Region(box.enlarged(WIDE_SPACE - 1, WIDE_SPACE - 1))).is_empty():
                fits = False
            touching = mine.interacting(db.Region(box))
            if not (mine.interacting(db.Region(box.enlarged(WIDE_SPACE - 1, WIDE_SPACE - 1))) - touching).is_empty():
                fits = False
        for layer, mine in cuts.items():
            box = db.Box(*around(x, y, VIA // 2, VIA // 2))
            close = mine.interacting(db.Region(box.enlarged(VIA_APART - 1, VIA_APART - 1)))
            if not all(each.bbox() == box for each in close.each()):
                fits = False
        if fits:
            found.append((x, y))
    return found


def _string(cell, bias, sizes, devices):
    """The unit size of the bias string and its nodes from end to end, checked against the devices
    that its two ends must reach."""
    if not bias:
        raise LayoutError(f"{cell.name} has no bias string")
    names = {item.size for item in bias}
    if len(names) != 1:
        raise LayoutError(f"the bias string of {cell.name} mixes units {', '.join(sorted(names))}")
    try:
        unit = sizes["vmid_bias"][names.pop()]
    except KeyError as error:
        raise LayoutError(f"{cell.name}: no bias unit {error.args[0]}") from None
    nodes = [bias[0].a] + [item.b for item in bias]
    if any(item.a != nodes[index] for index, item in enumerate(bias)):
        raise LayoutError(f"the bias string of {cell.name} is not one chain from {nodes[0]}")
    reached = {net for device in devices for net in device.nets}
    for end in (nodes[0], nodes[-1]):
        if end in SUPPLIES or end in cell.ports or end not in reached:
            raise LayoutError(f"the bias string of {cell.name} ends on {end}, which is not a net of the row")
    return unit, nodes


class String:
    """Units of one rppd size side by side from the lower left corner (left, bottom) of their extent,
    joined head to head on Metal1: the upper heads of units 0 and 1, the lower heads of units 1 and 2,
    and so on."""

    def __init__(self, unit, count, left, bottom):
        self.body = kit.resistor("rppd", unit.w_um, unit.l_um)
        self.unit, self.count = unit, count
        self.x, self.y = left - self.body.extent[0], bottom - self.body.extent[1]
        self.pitch = self.body.extent[2] - self.body.extent[0] + RESISTOR_SPACE

    @property
    def extent(self):
        x0, y0, x1, y1 = self.body.extent
        return self.x + x0, self.y + y0, self.x + (self.count - 1) * self.pitch + x1, self.y + y1

    def head(self, index, upper):
        box = self.body.heads[1 if upper else 0]
        x = self.x + index * self.pitch
        return x + box[0], self.y + box[1], x + box[2], self.y + box[3]

    def end(self, last):
        """Centre of the free head at either end of the string."""
        index = self.count - 1 if last else 0
        pad = self.head(index, last and self.count % 2 == 1)
        return (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2

    def draw(self, out, items):
        params = {"kind": "rppd", "w_um": self.unit.w_um, "l_um": self.unit.l_um}
        for index, item in enumerate(items):
            instance = kit.template("rppd").generate(name=item.name, params=params)
            out.grid.place(instance, [self.x + index * self.pitch, self.y])
            out.design.append(instance)
        for index in range(1, self.count):
            left, right = self.head(index - 1, index % 2 == 1), self.head(index, index % 2 == 1)
            out.rect("Metal1", left[0], left[1], right[2], right[3])


def draw(cell, bias, sizes):
    """tcim_vmid as a laygo2 design and the parts that it places: the OTA, bias and sink in one
    periphery row with the bias string beside its right end, and the decoupling units in an array
    above both on a VMID spine down the left side."""
    table = sizes[cell.table]
    units, others = _units(cell)
    if len(units) != 1:
        raise LayoutError(f"{cell.name}: expected one group of capacitor units, found {len(units)}")
    (kind, size, spine), devices = next(iter(units.items()))
    if kind != "pmos":
        raise LayoutError(f"{cell.name}: the decoupling units must be PMOS to share the well with the row above")
    if spine not in cell.ports:
        raise LayoutError(f"{cell.name}: the capacitors' gate {spine} is not a port")
    unit, nodes = _string(cell, bias, sizes, others)
    ends = (nodes[0], nodes[-1])

    row, plan = _row(cell, others, table, spine, ends)
    height = plan.row.height

    # Arrays of every width, whose gate strap sets the spine's place
    banks = [capacitor.array(f"{cell.name}_caps", kind, table[size], len(devices), spine, "VDD", columns)
             for columns in range(1, len(devices) + 1)]
    x0 = banks[0].gate[2] + SPINE_SPACE

    # Bias string beside the row's end, clear of the substrate tie that runs on under it
    string = String(unit, len(bias), x0 + plan.length + STRING_SPACE, periphery.TIE_SELECT[1] + TIE_TO_STRING)
    right = string.extent[2] + STRING_EDGE
    floor = max(height, string.extent[3] + STRING_TO_WELL)

    # The array as wide as the row and string, or wider where that makes the cell smaller
    bank = min(banks, key=lambda each: (max(right, each.width) * (floor + each.height), each.width))

    # Frame: the spine beside the row's left end, the array above the row and string
    spine_box = bank.gate
    width = max(right, bank.width)
    top = floor + bank.height
    out = Drawing(cell.name)
    out.design.append(Instance(xy=[x0, 0], libname="alrit", cellname=row.name, name="XOTA", transform="R0"))
    out.design.append(Instance(xy=[0, floor], libname="alrit", cellname=bank.design.name, name="XCAP",
                               transform="R0"))
    out.rect("prBoundary", 0, 0, width, top)

    # Row pins, moved into the frame; the lines of the right end run on to the cell's edge
    pins = {}
    for each in row.pins.values():
        (a, b), (c, d) = each.xy.tolist()
        pins.setdefault(each.netname, []).append((each.layer[0], (x0 + min(a, c), min(b, d), x0 + max(a, c),
                                                                  max(b, d))))
    for net, found in pins.items():
        for layer, box in found:
            if net in ends:
                continue
            if layer == "Metal3" and box[2] == x0 + plan.length and width > box[2]:
                out.rect("Metal3", box[2] - LINE_END, box[1], width, box[3])
                box = (box[0], box[1], width, box[3])
            if net != spine:
                out.pin(layer, net, *box)

    # Bias string, with its ends dropped from their lines to the free heads
    string.draw(out, bias)
    for net, last in zip(ends, (False, True)):
        line = next(box for layer, box in pins[net] if layer == "Metal3")
        x, head = string.end(last)
        y = (line[1] + line[3]) // 2
        low, high = min(y, head) - DROP_END, max(y, head) + DROP_END
        if high - low < LEAST_DROP:
            low, high = (low + high - LEAST_DROP) // 2, (low + high + LEAST_DROP) // 2
        out.rect("Metal3", line[2] - LINE_END, line[1], x + DROP_END, line[3])
        out.rect("Metal2", x - LINE["Metal2"], low, x + LINE["Metal2"], high)
        out.centred("Via2", x, y, VIA // 2, VIA // 2)
        out.centred("Via1", x, head, VIA // 2, VIA // 2)

    # Substrate tie and VSS rail of the row, run on under the string
    tie_low, tie_high = x0 + plan.length, string.extent[2]
    out.rect("Activ", tie_low, periphery.TIE[0], tie_high, periphery.TIE[1])
    out.rect("pSD", tie_low, periphery.TIE_SELECT[0], tie_high + periphery.SELECT_END, periphery.TIE_SELECT[1])
    out.rect("Metal1", tie_low, plan.row.vss[0], tie_high, plan.row.vss[1])
    first = tie_low + (x0 + SITE // 2 - tie_low) % TAP_PITCH
    for x in range(first, tie_high - CONT // 2 - periphery.CONT_IN_ACTIV + 1, TAP_PITCH):
        out.centred("Cont", x, sum(periphery.TIE) // 2, CONT // 2, CONT // 2)

    # VMID spine from the row's left end up the array's gate strap
    line = next(box for layer, box in pins[spine] if layer == "Metal3")
    middle = (line[1] + line[3]) // 2
    spine_low = middle - JOIN // 2
    out.rect("Metal3", spine_box[0], spine_low, x0 - LINE_END - WIDE_SPACE, spine_low + JOIN)
    out.rect("Metal3", x0 - LINE_END - TRACK_PITCH, line[1], line[2], line[3])
    pitch = VIA + VIA_APART
    centre = (spine_box[0] + spine_box[2]) // 2
    for dx in (-pitch // 2, pitch // 2):
        for dy in (-pitch // 2, pitch // 2):
            out.centred("Via2", centre + dx, middle + dy, VIA // 2, VIA // 2)
    out.pin("Metal2", spine, spine_box[0], spine_low, spine_box[2], floor + spine_box[3])

    # Metal5 from the sink's drains to the spine
    stacks = [(x0 + x, y) for x, y in _stacks(row, spine)]
    if not stacks:
        raise LayoutError(f"{cell.name}: no via stack fits on {spine} in the row")
    for x, y in stacks:
        for level, layer in ((2, "Metal3"), (3, "Metal4")):
            out.centred(f"Via{level}", x, y, VIA // 2, VIA // 2)
            out.rect(layer, *around(x, y, *PADS[layer]))
        out.centred("Via4", x, y, VIA // 2, VIA // 2)
    levels = sorted({y for _, y in stacks})
    for level in levels:
        reach = max(x for x, y in stacks if y == level) + STRAP_END
        out.rect("Metal5", spine_box[0], level - STRAP // 2, reach, level + STRAP // 2)
    out.rect("Metal5", spine_box[0], min(levels[0], middle) - STRAP // 2, spine_box[2],
             max(levels[-1], middle) + STRAP // 2)
    reach = pitch // 2 + VIA // 2 + ENDCAP
    out.rect("Metal4", centre - reach, middle - reach, centre + reach, middle + reach)
    for dx in (-pitch // 2, pitch // 2):
        for dy in (-pitch // 2, pitch // 2):
            for level in (3, 4):
                out.centred(f"Via{level}", centre + dx, middle + dy, VIA // 2, VIA // 2)

    # VDD: the array's first rail on the row's VDD rail, one well under both. Neither reaches over
    # the string, which must stay on the substrate.
    vdd = plan.row.vdd
    rail = bank.rails[0]
    out.rect("Metal1", max(x0, rail[0]), vdd[0], min(x0 + plan.length, rail[2]), floor + rail[3])
    well = bank.well
    out.rect("NWell", well[0], plan.row.p_top + NWELL_ENCLOSURE - OVERLAP, x0 + plan.length,
             floor + well[1] + OVERLAP)
    return out.design, [row, bank.design]
