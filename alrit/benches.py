# ----------------------------------------------------------------------
# benches.py  testbenches rendered from the specification
# ----------------------------------------------------------------------

from dataclasses import dataclass

from . import netlist

# (A, B) of the inputs -1, -0, +0 and +1, in the order of Table 1
INPUTS = {"m1": (0, 0), "m0": (0, 1), "p0": (1, 0), "p1": (1, 1)}
PRODUCT = {("p", "m1"): -1, ("p", "m0"): 0, ("p", "p0"): 0, ("p", "p1"): 1,
           ("n", "m1"): 1, ("n", "m0"): 0, ("n", "p0"): 0, ("n", "p1"): -1}


def nested(function, terms):
    """function(a, function(b, ...)) over terms, for ngspice's two-argument min and max."""
    return terms[0] if len(terms) == 1 else f"{function}({terms[0]}, {nested(function, terms[1:])})"


def margin(product, level):
    """Distance of a level inside the window of a product; negative when it decodes wrong."""
    if product == 1:
        return f"{level} - vh"
    if product == -1:
        return f"vl - {level}"
    return f"min(vh - {level}, {level} - vl)"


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
        precharge_w_um=column["precharge_w_um"], r_out_ohm=spec["vmid"]["r_out_ohm"], c_pf=spec["vmid"]["c_pf"],
        line_ohm=row["line_ohm_per_cell"], period_ns=ROW_PERIOD_NS, wave={name: str(wave) for name, wave in waves.items()},
        reads=reads, stop_ns=len(ROW_INPUTS) * ROW_PERIOD_NS, rise=nested("max", rises), spine=nested("max", spines),
        sense_ns=read["sense_ns"], slow_ns=read["sense_slow_ns"],
        kick_ps=round(KICK_NS * 1000))
