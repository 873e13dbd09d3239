# ----------------------------------------------------------------------
# bitcell.py  layout of tcim_bitcell on the SG13_dev PCells
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import kit
from .draw import (ACT_SPACE, CONT, CONT_TO_ACTIV, GATE_TO_PSD, HEIGHT, M1_SPACE, MX_SPACE, NWELL_ENCLOSURE,
                   NWELL_TIE, PAD, POLY_PAD, POLY_SPACE, RAIL, SD_BELOW, SITE, STRAP, TAP, TAP_PITCH, Drawing,
                   LayoutError)


@dataclass
class Plan:
    """Every coordinate that the drawing uses, derived from the sizes."""

    width: int
    x: dict
    y: dict
    devices: dict


def _devices(sizes):
    pick = {"PU": "pu", "PD": "pd", "PG": "pg", "RP": "rp", "RN": "rn", "RS": "rs"}
    kinds = {"PU": "pmos"}
    return {name: kit.device(kinds.get(name, "nmos"), sizes[key].w_um, sizes[key].l_um) for name, key in pick.items()}


def plan(sizes):
    """Place every device and track. Rows from the bottom: read port, write block NMOS, PMOS."""
    dev = _devices(sizes)
    x, y = {}, {}

    # Columns of contacts, anchored on the shared VSS, X and VDD column
    x["c0"] = 255
    x["c1"] = x["c0"] + dev["PG"].span
    x["c2"] = x["c1"] + dev["PD"].span
    x["c3"] = x["c2"] + dev["PD"].span
    x["c4"] = x["c3"] + dev["PG"].span
    x["n2"] = x["c2"]
    x["n1"] = x["n2"] - dev["RN"].span
    x["n3"] = x["n2"] + dev["RP"].span
    x["p2"] = x["c2"]
    x["p1"] = x["p2"] - dev["PU"].span
    x["p3"] = x["p2"] + dev["PU"].span

    # Read-select island right of the write block, its X node first
    row1_end = x["c4"] + (dev["PG"].activ[2] - dev["PG"].contacts[1])
    rs = dev["RS"]
    x["r1"] = row1_end + ACT_SPACE + (rs.contacts[0] - rs.activ[0]) + 120
    x["r2"] = x["r1"] + rs.span
    right = x["r2"] + (rs.activ[2] - rs.contacts[1]) + ACT_SPACE // 2
    width = math.ceil(right / SITE) * SITE
    shift = width - right
    x["r1"] += shift
    x["r2"] += shift
    x["rs_gate"] = rs.gate_at(x["r1"])

    # Read-port row
    read_height = max(dev["RN"].height, dev["RP"].height)
    y["row2"] = SD_BELOW + read_height // 2
    row2_metal = y["row2"] + max(read_height // 2, 105)
    y["xlink"] = row2_metal + M1_SPACE + 80

    # Write-block NMOS row and the select device beside it
    row1_half = max(dev["PG"].height, dev["PD"].height) // 2
    y["row1"] = y["xlink"] + 80 + M1_SPACE + max(row1_half, PAD[1])
    row1_top = y["row1"] + row1_half
    y["rs_top"] = y["row1"] + rs.height // 2

    # Gate contacts between the NMOS and PMOS rows
    y["q_gate"] = max(row1_top + CONT_TO_ACTIV, y["row1"] + max(row1_half, PAD[1]) + M1_SPACE) + CONT // 2
    y["qb_gate"] = y["q_gate"] + POLY_PAD + POLY_SPACE
    pmos_half = dev["PU"].height // 2
    y["pmos"] = y["qb_gate"] + CONT // 2 + M1_SPACE + max(pmos_half, PAD[1])
    y["pmos"] = max(y["pmos"], row1_top + 2 * NWELL_ENCLOSURE + pmos_half)
    y["nwell"] = y["pmos"] - pmos_half - NWELL_ENCLOSURE

    # Metal3 tracks and the Metal4 landing level
    y["ln"] = 300
    y["lp"] = y["ln"] + 410
    y["bitline"] = y["lp"] + 100 + MX_SPACE + 250
    y["rwl"] = y["rs_top"] + M1_SPACE + PAD[1] + 10
    y["wwl"] = y["rwl"] + 200 + MX_SPACE + 100
    _fits(y, dev)
    return Plan(width, x, y, dev)


def _fits(y, dev):
    """Raise LayoutError where the PMOS row or the top track runs into the VDD rail and its tap."""
    pmos = dev["PU"]
    activ_top = y["pmos"] + pmos.height // 2
    gate_top = y["pmos"] - pmos.middle + pmos.gate[3]
    tap = HEIGHT - TAP
    limits = (
        ("PMOS Activ to the VDD tap", activ_top + ACT_SPACE, tap),
        ("PMOS gate to the VDD tap", gate_top + 70, tap),
        ("PMOS pSD to the VDD tap", activ_top + GATE_TO_PSD + 30, tap),
        ("PMOS Metal1 to the VDD rail", y["pmos"] + max(pmos.height // 2, PAD[1]) + M1_SPACE, HEIGHT - RAIL),
        ("WWL track to the cell edge", y["wwl"] + 100 + MX_SPACE // 2, HEIGHT),
    )
    for what, reach, limit in limits:
        if reach > limit:
            raise LayoutError(f"the sizes do not fit in a {HEIGHT / 1000} um row: {what} is {reach - limit} nm short")


# ----------------------------------------------------------------------
# tcim_bitcell
# ----------------------------------------------------------------------

def draw(sizes):
    """The bitcell as a laygo2 design, and its plan."""
    p = plan(sizes)
    x, y, dev, width = p.x, p.y, p.devices, p.width
    out = Drawing("tcim_bitcell")

    # Rails, taps and wells
    out.rect("prBoundary", 0, 0, width, HEIGHT)
    out.rect("Metal1", 0, -RAIL, width, RAIL)
    out.rect("Metal1", 0, HEIGHT - RAIL, width, HEIGHT + RAIL)
    out.pin("Metal1", "VSS", 0, -RAIL, width, RAIL)
    out.pin("Metal1", "VDD", 0, HEIGHT - RAIL, width, HEIGHT + RAIL)
    out.rect("Activ", 0, -TAP, width, TAP)
    out.rect("pSD", -70, -TAP - 30, width + 70, TAP + 30)
    out.rect("Activ", 0, HEIGHT - TAP, width, HEIGHT + TAP)
    out.rect("NWell", -NWELL_TIE, y["nwell"], width + NWELL_TIE, HEIGHT + TAP + NWELL_TIE)
    for tap in range(SITE // 2, width, TAP_PITCH):
        out.centred("Cont", tap, 0, CONT // 2, CONT // 2)
        out.centred("Cont", tap, HEIGHT, CONT // 2, CONT // 2)

    # Transistors
    out.device("PG1", dev["PG"], x["c0"], y["row1"])
    out.device("PD1", dev["PD"], x["c1"], y["row1"])
    out.device("PD2", dev["PD"], x["c2"], y["row1"])
    out.device("PG2", dev["PG"], x["c3"], y["row1"])
    out.device("RN", dev["RN"], x["n1"], y["row2"])
    out.device("RP", dev["RP"], x["n2"], y["row2"])
    out.device("RS", dev["RS"], x["r1"], y["row1"])
    out.device("PU1", dev["PU"], x["p1"], y["pmos"])
    out.device("PU2", dev["PU"], x["p2"], y["pmos"])

    def gate_bottom(shape, centre_y):
        return centre_y - shape.middle + shape.gate[1]

    def gate_top(shape, centre_y):
        return centre_y - shape.middle + shape.gate[3]

    g = {
        "pg1": dev["PG"].gate_at(x["c0"]), "pd1": dev["PD"].gate_at(x["c1"]),
        "pd2": dev["PD"].gate_at(x["c2"]), "pg2": dev["PG"].gate_at(x["c3"]),
        "rn": dev["RN"].gate_at(x["n1"]), "rp": dev["RP"].gate_at(x["n2"]),
        "pu1": dev["PU"].gate_at(x["p1"]), "pu2": dev["PU"].gate_at(x["p2"]),
    }

    # Shared gates: RN, PD1 and PU1 on QB; RP, PD2 and PU2 on Q
    def join(x_low, shape_low, top, x_high, shape_high, bottom):
        """Poly from the top end of one gate to the bottom end of the gate above it."""
        half_low = (shape_low.gate[2] - shape_low.gate[0]) // 2
        half_high = (shape_high.gate[2] - shape_high.gate[0]) // 2
        left, right = max(x_low - half_low, x_high - half_high), min(x_low + half_low, x_high + half_high)
        if right - left >= 2 * min(half_low, half_high):
            out.rect("GatPoly", left, top - 10, right, bottom + 10)
            return
        turn = (top + bottom) // 2
        half = min(half_low, half_high)
        out.rect("GatPoly", x_low - half_low, top - 10, x_low + half_low, turn + half)
        out.rect("GatPoly", min(x_low, x_high) - half, turn - half, max(x_low, x_high) + half, turn + half)
        out.rect("GatPoly", x_high - half_high, turn - half, x_high + half_high, bottom + 10)

    for lower, middle, upper, shape_low, shape_mid, shape_up in (
            ("rn", "pd1", "pu1", dev["RN"], dev["PD"], dev["PU"]),
            ("rp", "pd2", "pu2", dev["RP"], dev["PD"], dev["PU"])):
        join(g[lower], shape_low, gate_top(shape_low, y["row2"]), g[middle], shape_mid, gate_bottom(shape_mid, y["row1"]))
        join(g[middle], shape_mid, gate_top(shape_mid, y["row1"]), g[upper], shape_up, gate_bottom(shape_up, y["pmos"]))

    # Cross-coupling: Q to the PD2 gate, QB to the PD1 gate
    out.gate_contact(g["pd2"], y["q_gate"])
    out.gate_contact(g["pd1"], y["qb_gate"])
    out.via(1, x["c1"], y["q_gate"], upper=STRAP)
    out.rect("Metal1", x["c1"] - 145, y["q_gate"] - 80, g["pd2"] + 130, y["q_gate"] + 80)
    out.via(1, x["c3"], y["qb_gate"], upper=STRAP)
    out.rect("Metal1", g["pd1"] - 130, y["qb_gate"] - 80, x["c3"] + 145, y["qb_gate"] + 80)

    # Q and QB straps on Metal2 from the NMOS row to the PMOS row
    for node, lower, upper in (("Q", x["c1"], x["p1"]), ("QB", x["c3"], x["p3"])):
        out.via(1, lower, y["row1"], PAD, STRAP)
        out.via(1, upper, y["pmos"], PAD, STRAP)
        level = y["q_gate"] if node == "Q" else y["qb_gate"]
        out.rect("Metal1", lower - PAD[0], min(level, y["row1"] if node == "Q" else y["pmos"]),
                 lower + PAD[0], max(level, y["row1"] if node == "Q" else y["pmos"]))
        out.rect("Metal2", lower - 100, y["row1"] - 100, lower + 100, y["pmos"] + 100)
        out.rect("Metal2", min(lower, upper) - 100, y["pmos"] - 100, max(lower, upper) + 100, y["pmos"] + 100)

    # Supplies: VDD contact up to its rail, the write block's VSS down on Metal2 over the read row
    out.rect("Metal1", x["p2"] - 80, y["pmos"], x["p2"] + 80, HEIGHT - RAIL + 10)
    out.via(1, x["c2"], y["row1"], PAD, STRAP)
    # Centred on the rail, so that the via of the mirrored row below lands on it exactly
    out.via(1, x["c2"], 0)
    out.rect("Metal2", x["c2"] - 100, 0, x["c2"] + 100, y["row1"])

    # Word-line gates: PG poly up to a contact beside the cross-coupling, then Metal4 stack to WWL
    for gate, outward, shape in ((g["pg1"], -1, dev["PG"]), (g["pg2"], 1, dev["PG"])):
        poly = (shape.gate[2] - shape.gate[0]) // 2
        top = gate_top(shape, y["row1"])
        clear = x["c1"] - 465 if outward < 0 else x["c3"] + 470
        contact = min(gate - poly - 90, clear) if outward < 0 else max(gate + poly + 90, clear)
        out.rect("GatPoly", gate - poly, top - 10, gate + poly, y["qb_gate"] + POLY_PAD // 2)
        out.rect("GatPoly", gate, y["qb_gate"] - POLY_PAD // 2, contact, y["qb_gate"] + POLY_PAD // 2)
        out.gate_contact(contact, y["qb_gate"])
        out.centred("Metal1", contact, y["qb_gate"], *PAD)
        out.via(1, contact, y["qb_gate"], upper=STRAP)
        out.strap("Metal2", contact, y["qb_gate"] - 145, y["wwl"] + 145)
        out.via(2, contact, y["wwl"], STRAP, (145, 100))

    # Read port: LN and LP down to their Metal3 tracks, X to the select device
    for node, column, track in (("LN", x["n1"], y["ln"]), ("LP", x["n3"], y["lp"])):
        out.via(1, column, y["row2"], upper=STRAP)
        out.via(2, column, track, STRAP, (145, 100))
        low, high = min(track, y["row2"]) - 150, max(track, y["row2"]) + 150
        out.rect("Metal2", column - 100, min(low, high - 720), column + 100, high)
    out.rect("Metal1", x["n2"] - 80, y["row2"], x["n2"] + 80, y["xlink"] + 80)
    out.rect("Metal1", x["n2"] - 80, y["xlink"] - 80, x["r1"] + 80, y["xlink"] + 80)
    out.rect("Metal1", x["r1"] - 80, y["xlink"] - 80, x["r1"] + 80, y["row1"])

    # Select gate: poly up to a contact above the island, then Metal3 RWL
    rs = dev["RS"]
    poly = (rs.gate[2] - rs.gate[0]) // 2
    rs_top = gate_top(rs, y["row1"])
    out.rect("GatPoly", x["rs_gate"] - poly, rs_top - 10, x["rs_gate"] + poly, y["rwl"])
    out.gate_contact(x["rs_gate"], y["rwl"])
    out.centred("Metal1", x["rs_gate"], y["rwl"], *PAD)
    out.via(1, x["rs_gate"], y["rwl"])
    out.centred("Metal2", x["rs_gate"], y["rwl"], 250, 145)
    out.via(2, x["rs_gate"], y["rwl"])

    # Bitline stacks to Metal4
    for column in (x["c0"], x["c4"], x["r2"]):
        out.via(1, column, y["row1"], PAD, STRAP)
        out.strap("Metal2", column, min(y["row1"], y["bitline"]) - 145, max(y["row1"], y["bitline"]) + 145)
        out.via(2, column, y["bitline"], STRAP, (145, 250))
        out.via(3, column, y["bitline"], (145, 250), (100, 145))

    # Horizontal lines on Metal3, bitlines on Metal4
    for net, track in (("LN", y["ln"]), ("LP", y["lp"]), ("RWL", y["rwl"]), ("WWL", y["wwl"])):
        out.rect("Metal3", 0, track - 100, width, track + 100)
        out.pin("Metal3", net, 0, track - 100, width, track + 100)
    for net, column in (("BL", x["c0"]), ("BLB", x["c4"]), ("RBL", x["r2"])):
        out.rect("Metal4", column - 100, 0, column + 100, HEIGHT)
        out.pin("Metal4", net, column - 100, 0, column + 100, HEIGHT)
    return out.design, p
