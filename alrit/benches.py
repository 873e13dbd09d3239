# ----------------------------------------------------------------------
# benches.py  testbenches rendered from the specification
# ----------------------------------------------------------------------

from dataclasses import dataclass

from . import netlist, reference

# (A, B) of the inputs -1, -0, +0 and +1, in the order of Table 1
INPUTS = {"m1": (0, 0), "m0": (0, 1), "p0": (1, 0), "p1": (1, 1)}
PRODUCT = {("p", "m1"): -1, ("p", "m0"): 0, ("p", "p0"): 0, ("p", "p1"): 1,
           ("n", "m1"): 1, ("n", "m0"): 0, ("n", "p0"): 0, ("n", "p1"): -1}


def nested(function, terms):
    """function(a, function(b, ...)) over terms, for ngspice's two-argument min and max."""
    return terms[0] if len(terms) == 1 else f"{function}({terms[0]}, {nested(function, terms[1:])})"


def margin(product, level, vh="vh", vl="vl"):
    """Distance of a level inside the window of a product; negative when it decodes wrong. vh and
    vl name the thresholds, parameters or measures."""
    if product == 1:
        return f"{level} - {vh}"
    if product == -1:
        return f"{vl} - {level}"
    return f"min({vh} - {level}, {level} - {vl})"


class Wave:
    """A piecewise-linear source built from steps in time order."""

    def __init__(self, edge_ns, start=0.0):
        self.edge = edge_ns
        self.level = start
        self.points = [(0.0, start)]

    def to(self, time_ns, level):
        if level != self.level:
            self.points += [(time_ns, self.level), (time_ns + self.edge, level)]
            self.level = level
        return self

    def __str__(self):
        return " ".join(f"{time:.3f}n {level:.4g}" for time, level in self.points)


@dataclass(frozen=True)
class Read:
    name: str
    sense_ns: float
    margin: str


# ----------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------

PERIOD_NS = 6.0
INPUT_NS = 0.3        # inputs change, row still parked
SELECT_NS = 0.8       # precharge off and row selected
LINES_NS = 2.0        # LP and LN settled at ss_cold, then RWL
HOLD_NS = 0.2         # RWL and the row held past the sense instant


def truth(spec, out):
    read, column = spec["read"], spec["column"]
    vdd = spec["supply"]["vdd_v"]
    order = [(weight, name) for weight in "pn" for name in INPUTS]
    rows = ["0" if weight == "p" else "1" for weight, _ in order]
    waves, times = _schedule(spec, [name for _, name in order], rows)
    reads = [Read(f"{weight}_{name}", sense, margin(PRODUCT[weight, name], f"{weight}_{name}"))
             for (weight, name), (_, sense, _) in zip(order, times)]

    return netlist.render(
        "benches/truth.sp.j2", out, rows=column["rows"], vdd=vdd, vmid=read["vmid_v"], vh=read["vh_v"],
        vl=read["vl_v"], edge_ps=read["edge_ps"], comparator_ff=column["comparator_ff"],
        precharge_w_um=column["precharge_w_um"], r_out_ohm=spec["vmid"]["r_out_ohm"], c_pf=spec["vmid"]["c_pf"],
        period_ns=PERIOD_NS, wave={name: str(wave) for name, wave in waves.items()}, reads=reads,
        stop_ns=len(reads) * PERIOD_NS, errors=" + ".join(f"e_{read.name}" for read in reads),
        margin=nested("min", [f"m_{read.name}" for read in reads]),
        by_product={label: nested("min", [f"m_{weight}_{name}" for (weight, name), product in PRODUCT.items()
                                          if product == value])
                     for label, value in (("plus", 1), ("zero", 0), ("minus", -1))})


# ----------------------------------------------------------------------
# Row-line edges
# ----------------------------------------------------------------------

LOADS = (9, 17)
EDGE_INPUTS = ("m1", "m0", "p1")


@dataclass(frozen=True)
class Edge:
    name: str
    node: str
    first: float
    second: float
    sense: str
    after_ns: float


@dataclass(frozen=True)
class Settle:
    name: str
    node: str
    level: float
    after_ns: float


@dataclass(frozen=True)
class Storage:
    name: str
    node: str


def column_load(spec):
    """Capacitance in fF of an RBL less the cell of the row under test."""
    column = spec["column"]
    return round((column["rows"] - 1) * (column["rbl_wire_ff"] + column["select_drain_ff"])
                 + 2 * column["comparator_ff"], 2)


def _schedule(spec, inputs, rows=None, period_ns=PERIOD_NS, held_ns=None):
    """Waves of a read sequence, and for each read the times of SEL, sense and release.

    Each read selects the row of rows with the same place (SEL and RWL suffixed by it), one
    row without a suffix by default. RWL is held held_ns after it rises (the nominal sense
    time by default) and HOLD_NS more."""
    read = spec["read"]
    vdd = spec["supply"]["vdd_v"]
    edge = read["edge_ps"] / 1000
    held = read["sense_ns"] if held_ns is None else held_ns
    rows = rows or [""] * len(inputs)
    lines = [f"{line}{row}" for row in dict.fromkeys(rows) for line in ("sel", "rwl")]
    waves = {name: Wave(edge) for name in ("a", "b", "pchb", *lines)}
    times = []
    for index, (name, row) in enumerate(zip(inputs, rows)):
        base = index * period_ns
        a, b = INPUTS[name]
        waves["a"].to(base + INPUT_NS, a * vdd)
        waves["b"].to(base + INPUT_NS, b * vdd)
        select = base + SELECT_NS
        waves["pchb"].to(select, vdd)
        waves[f"sel{row}"].to(select, vdd)
        waves[f"rwl{row}"].to(select + LINES_NS, vdd)
        sense = select + LINES_NS + edge / 2 + read["sense_ns"]
        release = select + LINES_NS + edge / 2 + held + HOLD_NS
        for wave in (f"rwl{row}", f"sel{row}"):
            waves[wave].to(release, 0)
        waves["pchb"].to(release + 0.1, 0)
        times.append((select + edge / 2, round(sense, 4), release))
    return waves, times


def edge(spec, out):
    read, column = spec["read"], spec["column"]
    vdd, vmid = spec["supply"]["vdd_v"], read["vmid_v"]
    waves, times = _schedule(spec, EDGE_INPUTS)
    swings = {"vss": (vdd, 0.0), "mid": (vdd, vmid)}

    # Lines that move in each read: -1 takes LP to VSS, -0 both to VMID, +1 LN to VSS
    moves = [(0, "lp", "vss"), (1, "lp", "mid"), (1, "ln", "mid"), (2, "ln", "vss")]
    edges, settles = [], []
    for load in LOADS:
        for index, line, level in moves:
            high, low = swings[level]
            upper, lower = low + 0.9 * (high - low), low + 0.1 * (high - low)
            select, _, release = times[index]
            node = f"{line}{load}"
            stem = f"e{load}_{line}_{level}"
            edges.append(Edge(f"{stem}_fall", node, round(upper, 4), round(lower, 4), "fall", round(select - 0.1, 4)))
            edges.append(Edge(f"{stem}_rise", node, round(lower, 4), round(upper, 4), "rise", round(release - 0.05, 4)))
            target = node if level == "vss" else f"d{node}_mid"
            settles.append(Settle(f"s{load}_{line}_{level}", target, 0.01, round(select, 4)))
    storage = [Storage(f"q{load}_{column}{side}", f"xr{load}.x0_{column}.{side}")
               for load in LOADS for column in range(2) for side in ("q", "qb")]

    return netlist.render(
        "benches/edge.sp.j2", out, loads=LOADS, vdd=vdd, vmid=vmid, edge_ps=read["edge_ps"],
        c_column_ff=column_load(spec), precharge_w_um=column["precharge_w_um"],
        r_out_ohm=spec["vmid"]["r_out_ohm"], c_pf=spec["vmid"]["c_pf"], period_ns=PERIOD_NS,
        wave={name: str(wave) for name, wave in waves.items()}, stop_ns=len(EDGE_INPUTS) * PERIOD_NS + 1.5,
        edges=edges, settles=settles, storage=storage, before_ns=INPUT_NS,
        fastest=nested("min", [f"{edge.name}_ps" for edge in edges]),
        slowest=nested("max", [f"{settle.name}_ps" for settle in settles]),
        disturb=nested("max", [f"{node.name}_mv" for node in storage]))


# ----------------------------------------------------------------------
# Row current
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    name: str
    about: str
    checkerboard: bool

    def weight(self, column):
        """True where the cell holds +1."""
        return not self.checkerboard or column % 2 == 0


PATTERNS = (Pattern("u", "every cell +1", False), Pattern("c", "checkerboard, +1 in even columns", True))
ROW_INPUTS = ("p0", "m0")
KICK_NS = 0.1         # RWL's own edge couples into the lines this long
ROW_PERIOD_NS = 8.0   # room for RWL held to the slow sense time


@dataclass(frozen=True)
class RowRead:
    input: str
    after_ns: float
    sense_ns: float
    slow_ns: float


def _set_point(spec):
    """VREF at the ratio of the VMID tap, for benches that leave the ladder out."""
    taps = reference.taps(spec)
    return round(spec["supply"]["vdd_v"] * taps.vref / taps.units, 6)


def rowcurrent(spec, out):
    read, column, row = spec["read"], spec["column"], spec["row"]
    vdd = spec["supply"]["vdd_v"]
    waves, times = _schedule(spec, ROW_INPUTS, period_ns=ROW_PERIOD_NS, held_ns=read["sense_slow_ns"])
    reads = [RowRead(name, round(select + LINES_NS + KICK_NS, 4), sense,
                     round(sense - read["sense_ns"] + read["sense_slow_ns"], 4))
             for name, (select, sense, _) in zip(ROW_INPUTS, times)]
    rises = [f"r{line}_{pattern.name}_{item.input}" for item in reads for pattern in PATTERNS for line in "pn"]
    spines = [f"vmid_{pattern.name}_{item.input}" for item in reads for pattern in PATTERNS]
    return netlist.render(
        "benches/rowcurrent.sp.j2", out, columns=row["columns"], patterns=PATTERNS, vdd=vdd,
        vmid=read["vmid_v"], edge_ps=read["edge_ps"], c_column_ff=column_load(spec),
        precharge_w_um=column["precharge_w_um"], vref=_set_point(spec),
        line_ohm=row["line_ohm_per_cell"], period_ns=ROW_PERIOD_NS, wave={name: str(wave) for name, wave in waves.items()},
        reads=reads, stop_ns=len(ROW_INPUTS) * ROW_PERIOD_NS, rise=nested("max", rises), spine=nested("max", spines),
        sense_ns=read["sense_ns"], slow_ns=read["sense_slow_ns"],
        kick_ps=round(KICK_NS * 1000))


# ----------------------------------------------------------------------
# Comparators
# ----------------------------------------------------------------------

CMP_PERIOD_NS = 2.0   # SAE high for half of it
DECISION_PERIOD_NS = 3.0  # SAE held 1.5 ns, as in the column bench, for decisions slower than 1 ns
CMP_START_NS = 0.5    # first SAE edge
SPAN_MV = 60          # offset ramp from this far below the threshold to as far above
STEP_MV = 1.5         # RBL step per decision on the ramp
OVERDRIVE_MV = 10
DECISIONS = 4         # overdrive steps, alternating from above
LOAD_FF = 5           # QH and QL wiring to the macro's outputs
CMP_STEP_PS = 10


@dataclass(frozen=True)
class Decision:
    name: str
    side: str
    node: str
    sense: str
    after_ns: float


@dataclass(frozen=True)
class Kick:
    name: str
    source: str
    start_ns: float
    stop_ns: float


def _clock(spec, cycles, period=CMP_PERIOD_NS):
    """SAE for cycles decisions, high for half of each period, and the time of the first one's edge half
    way up."""
    vdd = spec["supply"]["vdd_v"]
    edge = spec["read"]["edge_ps"] / 1000
    sae = Wave(edge)
    for cycle in range(cycles):
        start = CMP_START_NS + cycle * period
        sae.to(start, vdd).to(start + period / 2, 0)
    return sae, CMP_START_NS + edge / 2


def _thresholds(spec):
    read = spec["read"]
    return (("rblh", read["vh_v"]), ("rbll", read["vl_v"]))


def _levels(points):
    return " ".join(f"{time:.4f}n {level:.5g}" for time, level in points)


def offset(spec, out):
    read = spec["read"]
    ramp = round(2 * SPAN_MV / STEP_MV)
    sae, first = _clock(spec, ramp + 1)
    waves = {"sae": str(sae)}
    for node, threshold in _thresholds(spec):
        low, high = threshold - SPAN_MV / 1000, threshold + SPAN_MV / 1000
        waves[node] = _levels([(0.0, low), (first, low), (first + ramp * CMP_PERIOD_NS, high)])
    return netlist.render(
        "benches/offset.sp.j2", out, vdd=spec["supply"]["vdd_v"], vh=read["vh_v"], vl=read["vl_v"],
        period_ns=CMP_PERIOD_NS, step_mv=STEP_MV, span_mv=SPAN_MV, wave=waves, load_ff=LOAD_FF,
        step_ps=CMP_STEP_PS, stop_ns=round(CMP_START_NS + (ramp + 1) * CMP_PERIOD_NS, 4),
        settled_ns=round(first + CMP_PERIOD_NS / 2, 4), first_ns=round(first, 4))


SEARCH_STEPS = 7      # bisection of the trip point, about 1 mV
SEARCH_HELD_NS = 1.5  # SAE high in a search decision, long enough near metastability


def comparator(spec, out):
    read = spec["read"]
    edge = read["edge_ps"] / 1000
    period = DECISION_PERIOD_NS
    half = period / 2

    # RBL one decision well below the trip point, then the overdrive steps
    sae, first = _clock(spec, DECISIONS + 1, period)
    waves = {}
    for node, trip in (("rblh", "vh+trip_high"), ("rbll", "vl+trip_low")):
        points = [(0.0, f"{{{trip}-drive*{SPAN_MV / 1000}}}")]
        for index in range(DECISIONS):
            change = first + (1 + index) * period - period / 4
            sign = "-" if index % 2 else "+"
            points += [(change, points[-1][1]), (change + edge, f"{{{trip}{sign}drive*od}}")]
        waves[node] = " ".join(f"{time:.4f}n {level}" for time, level in points)

    decisions, kicks = [], []
    for index in range(DECISIONS):
        start = round(first + (1 + index) * period, 4)
        sense = "fall" if index % 2 else "rise"
        for side, node, source in (("high", "qh", "Vth"), ("low", "ql", "Vtl")):
            decisions.append(Decision(f"d_{side}_{index}", side, node, sense, round(start - 0.1, 4)))
            kicks.append(Kick(f"k_{side}_{index}", source, round(start - edge / 2, 4), round(start + half - edge / 2, 4)))
    energy_from = round(first + period - period / 4, 4)

    # The search reads its one decision near the end of the first SAE pulse, which the decision
    # run keeps at half a period; so the search gets its own, longer pulse.
    search = Wave(edge).to(CMP_START_NS, spec["supply"]["vdd_v"]).to(CMP_START_NS + SEARCH_HELD_NS, 0)
    return netlist.render(
        "benches/comparator.sp.j2", out, vdd=spec["supply"]["vdd_v"], vh=read["vh_v"], vl=read["vl_v"],
        decisions=DECISIONS, overdrive_mv=OVERDRIVE_MV, span_mv=SPAN_MV, steps=SEARCH_STEPS,
        wave=dict(waves, sae=str(sae), sae_search=str(search)),
        load_ff=LOAD_FF, step_ps=CMP_STEP_PS, search_ns=round(CMP_START_NS + SEARCH_HELD_NS + 0.2, 4),
        read_ns=round(CMP_START_NS + SEARCH_HELD_NS - 0.05, 4),
        stop_ns=round(CMP_START_NS + (DECISIONS + 1) * period, 4), decision_list=decisions, kicks=kicks,
        energy_from_ns=energy_from, energy_to_ns=round(energy_from + DECISIONS * period, 4))


# ----------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------

COLUMN_PERIOD_NS = 6.0
WRITE_NS = (0.3, 0.5, 1.0, 3.0, 3.3)   # DIN, WE up, WWL up, WWL down, WE down
RWL_AFTER_NS = 0.4    # RWL after PCH_B, once LP and LN have settled
RWL_HELD_NS = 0.3     # RWL held past SAE
SAE_HELD_NS = 1.5
LATCHED_NS = 1.45     # outputs read this long after SAE, just before it falls
COLUMN_STEP_PS = 20
COLUMN_MAX_STEP_PS = 100
LEVELS = {"m1": ("vss", "vdd"), "m0": ("mid", "mid"), "p0": ("mid", "mid"), "p1": ("vdd", "vss")}
DECODE = {1: (1, 1), 0: (0, 1), -1: (0, 0)}


@dataclass(frozen=True)
class ColumnRead:
    name: str
    sense_ns: float
    latched_ns: float
    margin: str
    qh: int
    ql: int


def column(spec, out):
    read = spec["read"]
    rows = int(spec["column"]["rows"])
    vdd, vmid = spec["supply"]["vdd_v"], read["vmid_v"]
    edge, ramp = read["edge_ps"] / 1000, read["line_ramp_ps"] / 1000
    plus_row, minus_row = rows - 1, rows - 2

    # Lines of the rows read ride on VMID, so the current of a 0 read returns through its source
    offsets = {"vdd": vdd - vmid, "mid": 0.0, "vss": -vmid}
    waves = {name: Wave(edge) for name in ("din", "we", "pchb", "sae")}
    for row in (plus_row, minus_row):
        waves[f"wwl{row}"] = Wave(edge)
        waves[f"rwl{row}"] = Wave(edge)
        for line in ("lp", "ln"):
            waves[f"{line}{row}"] = Wave(ramp, offsets["vdd"])

    # Writes of the two rows, then the eight reads
    for cycle, (row, data) in enumerate(((plus_row, vdd), (minus_row, 0.0))):
        base = cycle * COLUMN_PERIOD_NS
        din, we_up, wwl_up, wwl_down, we_down = (base + time for time in WRITE_NS)
        waves["din"].to(din, data)
        waves["we"].to(we_up, vdd).to(we_down, 0)
        waves[f"wwl{row}"].to(wwl_up, vdd).to(wwl_down, 0)
    written = 2 * COLUMN_PERIOD_NS - 0.5

    reads = []
    order = [(weight, name) for weight in "pn" for name in INPUTS]
    for index, (weight, name) in enumerate(order):
        row = plus_row if weight == "p" else minus_row
        base = (2 + index) * COLUMN_PERIOD_NS
        for line, level in zip(("lp", "ln"), LEVELS[name]):
            waves[f"{line}{row}"].to(base + INPUT_NS, offsets[level])
        select = base + SELECT_NS
        waves["pchb"].to(select, vdd)
        rise = select + RWL_AFTER_NS
        waves[f"rwl{row}"].to(rise, vdd)
        sense = rise + read["sense_ns"]
        waves["sae"].to(sense, vdd).to(sense + SAE_HELD_NS, 0)
        release = sense + RWL_HELD_NS
        waves[f"rwl{row}"].to(release, 0)
        waves["pchb"].to(release + 0.1, 0)
        for line in ("lp", "ln"):
            waves[f"{line}{row}"].to(release + 0.1, offsets["vdd"])
        product = PRODUCT[weight, name]
        qh, ql = DECODE[product]
        label = f"{weight}_{name}"
        reads.append(ColumnRead(label, round(sense + edge / 2, 4), round(sense + LATCHED_NS, 4),
                                margin(product, label, f"h_{label}", f"l_{label}"), qh, ql))

    start = [1 if row % 2 == 0 else -1 for row in range(rows)]
    start[plus_row], start[minus_row] = -1, 1
    return netlist.render(
        "benches/column.sp.j2", out, rows=rows, plus_row=plus_row, minus_row=minus_row, vdd=vdd, vmid=vmid,
        ramp_ps=read["line_ramp_ps"], codes=reference.code_levels(spec),
        load_ff=LOAD_FF, waves={name: str(wave) for name, wave in waves.items()},
        start=start, step_ps=COLUMN_STEP_PS, max_step_ps=COLUMN_MAX_STEP_PS, stop_ns=round((2 + len(order)) * COLUMN_PERIOD_NS, 4),
        written_ns=round(written, 4), reads=reads, errors=" + ".join(f"e_{read.name}" for read in reads),
        margin=nested("min", [f"m_{read.name}" for read in reads]),
        rail=nested("max", [f"r_{read.name}" for read in reads]))

