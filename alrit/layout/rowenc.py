# ----------------------------------------------------------------------
# rowenc.py  layout of tcim_rowenc on the SG13_dev PCells
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .. import rowenc as encoder
from . import bitcell, place
from .draw import (ACT_SPACE, CONT, GATE_TO_PSD, HEIGHT, M1_SPACE, MX_SPACE, NWELL_ENCLOSURE, NWELL_TIE, POLY_PAD,
                   POLY_SPACE, POLY_TO_ACTIV, RAIL, SD_BELOW, SITE, TAP, TAP_PITCH, VIA, WIDE_SPACE, Drawing,
                   LayoutError)
from .place import BAR, ENDCAP, Placed, Row, device_shape
from .route import (CONTACT_LANDING, LANDING, LINE, STACK_LANDING, TRACK_PITCH, VIA_PITCH, RouteError, Shape, Terminal,
                    around, drawn_errors, route, via, via_rows)

# ----------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------

N_BOTTOM        = SD_BELOW          # lowest NMOS Activ
P_TOP           = HEIGHT - TAP - GATE_TO_PSD - 30   # highest PMOS Activ, its pSD clear of the VDD tie
EDGE_M2         = 55                # Metal2 to the right edge, clear of the bitcell's bitline strap
EDGE_M3         = 300               # wide Metal3 to the right edge, clear of the bitcell's bitline landing
TAP_TO_WELL     = NWELL_TIE + 20    # substrate tie to the PMOS block, its pSD clear of the PMOS pSD
BESIDE          = 260               # gate contact to the Activ it serves, its Metal1 clear of the first column
ACROSS_CONTACT  = 255               # gate contact to the Activ behind it, its Metal1 clear of the last column
GATE_LANDING    = (145, 160)        # Metal1 at a contact of a level gate
STRAP_LANDING   = (CONT // 2 + 50, CONT // 2)   # Metal1 at a contact that a Metal1 strap leaves
ROW             = Row(HEIGHT, N_BOTTOM, P_TOP, (-RAIL, RAIL), (HEIGHT - RAIL, HEIGHT + RAIL))
LEVEL_SIZES     = ("level_vdd", "level_mid", "level_vss")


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
    columns = place.columns(logic, sizes, ROW, join)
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
    shapes = {key: device_shape(device, sizes) for key, device in level_devices.items()}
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
    y["lp_vias"] = via_rows(max(y["lpd"], y["lp_m2"][0] + 5), min(y["lpd"] + vdd.height, y["lp_m2"][1] - 5))
    y["lpm_vias"] = via_rows(max(y["lpm"], y["lp_m2"][0] + 5), min(y["lpm"] + mid.height, y["lp_m2"][1] - 5))
    y["lnd_vias"] = via_rows(max(y["lnd"], y["ln_bus"][0] + 5), min(y["lnd"] + vdd.height, y["ln_bus"][1] - 5))
    y["lnm_vias"] = via_rows(max(y["lnm"], y["ln_bus"][0] + 5), min(y["lnm"] + mid.height, y["ln_bus"][1] - 5))
    y["s_vias"] = via_rows(max(y["s_row"], y["lp_m3"][0] + 5),
                            min(y["s_row"] + vss.height, y["ln_bus"][0] - MX_SPACE - LINE["Metal2"]))
    y["lp_via2"] = via_rows(max(y["lp_m2"][0], y["lp_m3"][0]) + 5, min(y["lp_m2"][1], y["lp_m3"][1]) - 5)
    y["vmid_via3"] = via_rows(y["vmid_m3"][0] + 5, y["vmid_m3"][1] - 5)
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
    return [Shape("GatPoly", around(x, y, POLY_PAD // 2, POLY_PAD // 2), net),
            Shape("Cont", around(x, y, CONT // 2, CONT // 2), net),
            Shape("Metal1", around(x, y, *metal), net)]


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
            add(Shape("Via1", around(column, row, VIA // 2, VIA // 2), net))

    def row(level, low, high, y_row, net):
        for column in range(low, high + 1, VIA_PITCH):
            add(Shape(f"Via{level}", around(column, y_row, VIA // 2, VIA // 2), net))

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
    found += via(1, x["gm"], y["gm"], net=lpm.device.gate)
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
                    add(Shape("Via2", around(column, y_row, VIA // 2, VIA // 2), net))
            else:
                vias(column, y["s_vias"], net)
                add(Shape("Metal2", (column - 145, y["ln_m2"][0], column + 145, y["ln_bus"][1]), net))
    add(_bar(lps, *y["gps_bar"], x["gps"]))
    add(Shape("GatPoly", (x["gps"] - POLY_PAD // 2, y["gps_bar"][0], x["gps"] + POLY_PAD // 2,
                          y["gps_contact"] + POLY_PAD // 2), lps.device.gate))
    found += _gate_contact(x["gps"], y["gps_contact"], lps.device.gate, GATE_LANDING)
    found += via(1, x["gps"], y["gps_contact"], GATE_LANDING, net=lps.device.gate)
    add(Shape("Metal2", (x["gps"] - 100, y["gps"] - 100, x["gps"] + 100, y["gps_contact"] + 100), lps.device.gate))
    add(Shape("Metal2", (x["interface"] - 145, y["gps"] - 100, x["gps"] + 100, y["gps"] + 100), lps.device.gate))
    add(Shape("Metal2", (x["interface"] - 100, y["gps"] - 100, x["interface"] + 100, y["gps_exit"] + 100),
              lps.device.gate))
    add(_bar(lns, *y["gns_bar"], x["gns"]))
    gns_contact = sum(y["gns_bar"]) // 2
    found += _gate_contact(x["gns"], gns_contact, lns.device.gate, STRAP_LANDING)
    strap(x["gns"], gns_contact, y["gns"], lns.device.gate)
    found += via(1, x["gns"], y["gns"], net=lns.device.gate)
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
# Taps, rails and terminals
# ----------------------------------------------------------------------

EDGE_PORTS = ("SEL",)
STACK_PORTS = ("A", "B")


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
                found.append(Shape("Cont", around(x, y, CONT // 2, CONT // 2), net))
    found.append(Shape("NWell", (-NWELL_TIE, p.y["nwell"], well_left, HEIGHT + TAP + NWELL_TIE)))
    found.append(Shape("Metal1", (0, -RAIL, width, RAIL), "VSS"))
    found.append(Shape("Metal1", (0, HEIGHT - RAIL, width, HEIGHT + RAIL), "VDD"))
    return found


def _slots(p):
    return place.slots(p.columns, [p.x["interface"]])


def _terminals(p, slots):
    """Every net that the router joins, with its terminals."""
    tracks, metals = p.tracks, p.metals
    nets = place.device_terminals(p.columns, slots, tracks, metals, ROW)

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
                    shapes = via(2, x, y, STACK_LANDING, STACK_LANDING, net) + via(3, x, y, STACK_LANDING, net=net)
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

def _route(p, fixed):
    slots = _slots(p)
    return route(_terminals(p, slots), slots, p.tracks, p.metals, fixed)


# ----------------------------------------------------------------------
# Drawing against the table
# ----------------------------------------------------------------------

def placed(p):
    """Every transistor of the plan by its name in the table."""
    logic = [device for column in p.columns for device in (column.nmos, column.pmos) if device]
    return {device.device.name: device for device in logic + list(p.level.values())}


def check(cell, p, sizes):
    """Raise LayoutError where the transistors drawn in cell or the nets that join them differ from
    DEVICES and sizes. The nets come from the drawn layers alone, not from the router's record."""
    place.check(cell, placed(p), sizes, encoder.DEVICES, encoder.PORTS)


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
        fixed = place.device_shapes(p.columns, ROW) + _level_shapes(p) + _taps(p)
        for device in p.level.values():
            fixed += device.shapes([net for _, net in _strips(device)])
        try:
            design = _assemble(p, fixed, _route(p, fixed))
        except RouteError as error:
            failures.append(str(error))
            continue
        scratch, cell, errors = drawn_errors(design)
        if errors:
            failures.append("; ".join(errors[:3]))
            continue
        check(cell, p, sizes)
        return design, p
    raise LayoutError(f"the encoder logic could not be drawn: {' | '.join(failures)}")
