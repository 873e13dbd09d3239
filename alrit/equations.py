# ----------------------------------------------------------------------
# equations.py  first-cut sizes of the read port and the row encoder
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

from scipy.integrate import solve_ivp

from . import fit as fitting

GRID_UM = 0.01


class SizingError(Exception):
    """A figure that no size in the allowed range meets."""


def _corners(spec):
    return [(corner["name"], corner["process"], corner["temp_c"]) for corner in spec["corner"]]


# ----------------------------------------------------------------------
# Read stack
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """RS over RP (or RN), both gated at VDD in a read that selects them."""

    select: fitting.Fit
    pass_: fitting.Fit
    vdd: float

    def current(self, rbl, line):
        """Read current from RBL into the row line, with the node between the devices solved."""
        if rbl <= line + 1e-6:
            return 0.0

        def balance(middle):
            return (self.select.current(self.vdd - middle, rbl - middle, middle)
                    - self.pass_.current(self.vdd - line, middle - line, line))

        middle = fitting.solve(balance, line, rbl)
        return self.pass_.current(self.vdd - line, middle - line, line)

    def shifted(self, select_vt=0.0, pass_vt=0.0, select_beta=1.0, pass_beta=1.0):
        """The stack with threshold shifts in V and drive factors on each device."""
        def moved(device, vt, beta):
            return replace(device, vt0=device.vt0 + vt, vt_linear=device.vt_linear + vt,
                           k=device.k * beta, beta=device.beta * beta)
        return Stack(moved(self.select, select_vt, select_beta), moved(self.pass_, pass_vt, pass_beta), self.vdd)


def discharge(stack, c_ff, line, time_ns, start=None):
    """RBL in V after time_ns of a read from start (VDD) into a line held at line."""
    start = stack.vdd if start is None else start
    scale = 1e15 / 1e9 / c_ff        # A into V/ns on c_ff

    def slope(_, rbl):
        return [-stack.current(rbl[0], line) * scale]

    result = solve_ivp(slope, (0, time_ns), [start], rtol=1e-6, atol=1e-7, max_step=time_ns / 50)
    if not result.success:
        raise SizingError(f"the discharge did not integrate: {result.message}")
    return float(result.y[0, -1])


def rbl_capacitance(spec, select, precharge):
    """Capacitance of one RBL in fF: the rows' select drains and wiring, the precharge drain
    and the two comparator inputs."""
    column = spec["column"]
    return column["rows"] * (select.cj_ff + column["rbl_wire_ff"]) + precharge.cj_ff + 2 * column["comparator_ff"]


def weak(stack, c_ff, line, time_ns, sigmas, pelgrom):
    """RBL at time_ns for the stack that is sigmas standard deviations weak, and the nominal RBL.

    The shift of each device's threshold and drive lies along the gradient of RBL, which is
    the most likely point of that weakness when the deviations are independent."""
    nominal = discharge(stack, c_ff, line, time_ns)
    sigma = {
        "select_vt": pelgrom.sigma_vt(stack.select.w_um, stack.select.l_um),
        "pass_vt": pelgrom.sigma_vt(stack.pass_.w_um, stack.pass_.l_um),
        "select_beta": pelgrom.sigma_beta(stack.select.w_um, stack.select.l_um),
        "pass_beta": pelgrom.sigma_beta(stack.pass_.w_um, stack.pass_.l_um),
    }
    gradient = {}
    for name, deviation in sigma.items():
        step = {name: (1 + deviation) if "beta" in name else deviation}
        gradient[name] = (discharge(stack.shifted(**step), c_ff, line, time_ns) - nominal) / deviation
    spread = math.sqrt(sum((gradient[name] * sigma[name]) ** 2 for name in sigma))
    if spread <= 0:
        raise SizingError("RBL does not move with the read stack's mismatch")
    shifts = {}
    for name in sigma:
        shift = sigmas * sigma[name] ** 2 * gradient[name] / spread
        shifts[name] = 1 + shift if "beta" in name else shift
    return discharge(stack.shifted(**shifts), c_ff, line, time_ns), nominal


def _column_stack(spec, width_um, length_um, process, temp, cache):
    """The read stack of RS and RP or RN at one corner, and the RBL capacitance it discharges."""
    device = fitting.fit("nmos", width_um, length_um, process, temp, cache)
    precharge = fitting.fit("pmos", spec["column"]["precharge_w_um"], 0.13, process, temp, cache)
    return Stack(device, device, spec["supply"]["vdd_v"]), rbl_capacitance(spec, device, precharge)


@dataclass(frozen=True)
class ReadPort:
    width_um: float
    length_um: float
    corner: str
    weak_v: float          # RBL of the weak stack at the slow sense time
    nominal_v: float       # RBL of the nominal stack at the nominal sense time
    c_rbl_ff: float


def read_port(spec, length_um=0.13, widest_um=0.53, cache=fitting.CACHE):
    """The narrowest RS, RP and RN that bring a 0 product past VH with margin at every corner.

    A stack weak by read.weak_sigma must be there by the slow sense time, and the nominal stack
    by the nominal sense time, both with the row line at VMID plus the allowed LP rise."""
    read, row = spec["read"], spec["row"]
    line = read["vmid_v"] + row["lp_rise_max_mv"] / 1000
    target = read["vh_v"] - read["sense_margin_mv"] / 1000
    pelgrom = fitting.pelgrom("nmos")
    corners = _corners(spec)

    def check(width):
        worst = None
        for name, process, temp in corners:
            stack, c_ff = _column_stack(spec, width, length_um, process, temp, cache)
            weak_v, _ = weak(stack, c_ff, line, read["sense_slow_ns"], read["weak_sigma"], pelgrom)
            nominal_v = discharge(stack, c_ff, line, read["sense_ns"])
            result = ReadPort(width, length_um, name, weak_v, nominal_v, c_ff)
            if worst is None or max(weak_v, nominal_v) > max(worst.weak_v, worst.nominal_v):
                worst = result
        return worst

    def meets(result):
        return result.weak_v <= target and result.nominal_v <= target

    # Bisection on the width grid; the figures fall as the stack widens
    low, high = 0, round((widest_um - 0.15) / GRID_UM)
    best = check(widest_um)
    if not meets(best):
        raise SizingError(f"no read port up to {widest_um} um meets VH - margin = {target:.3f} V: at {best.corner} "
                          f"the weak stack is at {best.weak_v:.3f} V and the nominal at {best.nominal_v:.3f} V")
    while low < high:
        middle = (low + high) // 2
        result = check(round(0.15 + middle * GRID_UM, 2))
        if meets(result):
            high, best = middle, result
        else:
            low = middle + 1
    return best if best.width_um == round(0.15 + high * GRID_UM, 2) else check(round(0.15 + high * GRID_UM, 2))


# ----------------------------------------------------------------------
# Row encoder paths
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Path:
    fingers: int
    width_um: float
    corner: str
    device_ohm: float      # at the worst corner, all fingers on
    path_ohm: float        # device, encoder wiring and the row line to the far cell
    budget_ohm: float
    row_ua: float          # peak read current of the whole row at that corner


def row_current(spec, read_width_um, read_length_um, process, temp, cache=fitting.CACHE):
    """Peak current in A of a 0 read of a whole row, every RBL still at VDD."""
    vdd = spec["supply"]["vdd_v"]
    device = fitting.fit("nmos", read_width_um, read_length_um, process, temp, cache)
    return spec["row"]["columns"] * Stack(device, device, vdd).current(vdd, spec["read"]["vmid_v"])


def line_ohm(spec):
    """Resistance of a row line from the encoder to its far cell, taken at half the line for the
    read current that leaves it evenly along its length."""
    row = spec["row"]
    return row["columns"] * row["line_ohm_per_cell"] / 2


def level_path(spec, level, finger_um, read_width_um, read_length_um, cache=fitting.CACHE):
    """Fingers of a level device (mid, vss or vdd) that keep its path within budget at every corner.

    The VMID path carries a 0 read of the whole row and must keep LP within its allowed rise;
    every path, that one too, stays within the path resistance of the plan."""
    vdd, vmid = spec["supply"]["vdd_v"], spec["read"]["vmid_v"]
    row = spec["row"]
    kind, gate, bias = {"mid": ("nmos", vdd - vmid, vmid), "vss": ("nmos", vdd, 0.0), "vdd": ("pmos", vdd, 0.0)}[level]
    wiring = line_ohm(spec) + row["encoder_ohm"]
    fingers, worst = 1, None
    for name, process, temp in _corners(spec):
        device = fitting.fit(kind, finger_um, 0.13, process, temp, cache)
        budget = row["path_max_ohm"]
        current = 0.0
        if level == "mid":
            current = row_current(spec, read_width_um, read_length_um, process, temp, cache)
            budget = min(budget, row["lp_rise_max_mv"] / 1000 / current) if name == row["rise_corner"] else budget
        allowed = budget - wiring
        if allowed <= 0:
            raise SizingError(f"{level} path at {name}: the wiring alone ({wiring:.0f} ohm) uses the {budget:.0f} ohm budget")
        needed = math.ceil(device.resistance(gate, bias) / allowed - 1e-9)
        if needed >= fingers:
            fingers = needed
            worst = (name, device, budget, current)
    name, device, budget, current = worst
    resistance = device.resistance(gate, bias) / fingers
    return Path(fingers, round(fingers * finger_um, 2), name, resistance, resistance + wiring, budget, current * 1e6)


# ----------------------------------------------------------------------
# Comparator pairs
# ----------------------------------------------------------------------

OFFSET_SIGMAS = 6     # offset held inside half the threshold margin
PAIR_SHARE = 0.5      # part of the offset variance left to the input pair


@dataclass(frozen=True)
class Pair:
    side: str
    kind: str
    window_mv: float       # between the two levels that the threshold separates
    sigma_budget_mv: float # of the whole comparator
    least_wl_um2: float    # of one input device
    sigma_mv: float        # of the committed pair alone


def zero_level(spec, width_um, length_um, cache=fitting.CACHE):
    """Highest RBL of a nominal 0 read at the nominal sense time over the corners, and its corner."""
    read, row = spec["read"], spec["row"]
    line = read["vmid_v"] + row["lp_rise_max_mv"] / 1000
    found = []
    for name, process, temp in _corners(spec):
        stack, c_ff = _column_stack(spec, width_um, length_um, process, temp, cache)
        found.append((discharge(stack, c_ff, line, read["sense_ns"]), name))
    return max(found)


def comparator_pairs(spec, cell_sizes, column_sizes, cache=fitting.CACHE):
    """Offset budget and least input pair of each comparator.

    VH separates the +1 level at VDD from the slowest 0 level, and VL the settled 0 level at
    VMID from the -1 level at VSS. Each threshold is trimmed into its window, so its margin is
    half the window, and six sigma of offset must stay inside half the margin."""
    vdd = spec["supply"]["vdd_v"]
    select = cell_sizes["rs"]
    slowest, _ = zero_level(spec, select.w_um, select.l_um, cache)
    windows = {"high": vdd - slowest, "low": spec["read"]["vmid_v"]}
    pairs = []
    for side, kind in (("high", "nmos"), ("low", "pmos")):
        card = fitting.pelgrom(kind)
        budget = windows[side] * 1000 / 2 / 2 / OFFSET_SIGMAS
        pair_sigma = budget * math.sqrt(PAIR_SHARE)
        least = 2 * card.vt_mv_um ** 2 / pair_sigma ** 2
        size = column_sizes[f"cmp_{side}"]["input"]
        committed = math.sqrt(2) * card.vt_mv_um / math.sqrt(size.w_um * size.l_um)
        pairs.append(Pair(side, kind, round(windows[side] * 1000, 1), round(budget, 2), round(least, 3),
                          round(committed, 2)))
    return pairs


# ----------------------------------------------------------------------
# Threshold decoupling and settling
# ----------------------------------------------------------------------

STRING_LIMIT_UA = 40.0      # string current past which the settling rule gives way to a longer wait
SETTLE_TAU_NS = 2.0


@dataclass(frozen=True)
class Decoupling:
    c_pf: float             # least decoupling of one threshold net, from the kickback rule
    thevenin_share: float   # largest tap resistance over the string's, among the code taps
    string_ua: float        # string current that holds the time constant to SETTLE_TAU_NS
    tau_ns: float           # time constant with the string at STRING_LIMIT_UA
    wait_ns: float          # full-range code step to a tenth of a step at that time constant


def decoupling(spec, columns, band_steps=0.1, string_limit_ua=STRING_LIMIT_UA, tau_ns=SETTLE_TAU_NS):
    """Decoupling of VH and VL against the kickback of a row of comparators, and what settling
    through the string's tap resistance then costs. The selector's own resistance is left out."""
    from . import reference

    vdd, step = spec["supply"]["vdd_v"], spec["reference"]["step_mv"] / 1000
    charge = columns * spec["reference"]["kickback_fc"] * 1e-15
    if charge <= 0:
        raise SizingError("reference.kickback_fc must be above 0 to size the decoupling")
    c = charge / (step / 2)
    taps = reference.taps(spec)
    codes = [*range(taps.vl, taps.vl + reference.CODES), *range(taps.vh, taps.vh + reference.CODES)]
    share = max(tap * (taps.units - tap) / taps.units ** 2 for tap in codes)
    string_ua = vdd / (tau_ns * 1e-9 / c / share) * 1e6
    tau = share * vdd / (string_limit_ua * 1e-6) * c * 1e9
    wait = tau * math.log((reference.CODES - 1) / band_steps)
    return Decoupling(c * 1e12, share, string_ua, tau, wait)
