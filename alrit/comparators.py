# ----------------------------------------------------------------------
# comparators.py  comparator designs compared on the comparator benches
# ----------------------------------------------------------------------

import csv
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import column, config, netlist, spice
from .column import Cell, _inverter, _latch_pair, _strongarm
from .rowenc import Device

SIZES_PATH  = "sizes/comparators.toml"
LIMITS_PATH = "signoff/tcim_cell.limits.toml"
BENCHES     = ("comparator", "offset")
SAMPLE_LIB  = "mos_tt_mismatch"
SAMPLE_TEMP = 27

# Figures of each run, by bench
FIGURES = {
    "comparator": ("decision_high_ps", "decision_low_ps", "kickback_fc", "energy_high_fj", "energy_low_fj"),
    "offset":     ("offset_high_mv", "offset_low_mv"),
}


class StudyError(Exception):
    """A design, a run or a table of the study that can't be used, with the cause named."""


# ----------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------

def _double_tail(kind, clock, clock_b, threshold):
    """Double-tail comparator: a kind input pair integrates on F1 and F2 while its tail conducts, and
    the release devices on F1 and F2 let go of the second stage's outputs O1 and O2 one after the other.
    O1 rises (NMOS) or O2 falls (PMOS) first when RBL is above the threshold."""
    other = "pmos" if kind == "nmos" else "nmos"
    source, load = ("VSS", "VDD") if kind == "nmos" else ("VDD", "VSS")
    first, second = (clock, clock_b) if kind == "nmos" else (clock_b, clock)
    return (Device("MT", kind, "T", first, source, "tail"),
            Device("M1", kind, "F1", "RBL", "T", "input"),
            Device("M2", kind, "F2", threshold, "T", "input"),
            Device("R1", other, "F1", first, load, "reset"),
            Device("R2", other, "F2", first, load, "reset"),
            Device("MU", other, "U", second, load, "second_tail"),
            Device("M5", other, "O1", "O2", "U", f"latch_{other[0]}"),
            Device("M6", other, "O2", "O1", "U", f"latch_{other[0]}"),
            Device("M7", kind, "O1", "O2", source, f"latch_{kind[0]}"),
            Device("M8", kind, "O2", "O1", source, f"latch_{kind[0]}"),
            Device("E1", kind, "O1", "F1", source, "release"),
            Device("E2", kind, "O2", "F2", source, "release"))


def _neutralisers(kind, threshold, stages, clock="SAE"):
    """A device of the input pair's kind on each input, its drain and source on a clock that leaves the
    level where it conducts as the pair's tail turns on, so that its channel empties into the input while
    the input device's fills from it. With stages, each side's clock comes from SAE through its own chain
    of inverters; without, both devices sit on clock."""
    devices = []
    for side, node in (("A", "RBL"), ("B", threshold)):
        net = clock
        for stage, (name, pull_up, pull_down) in enumerate((("G", "buffer_p", "buffer_n"),
                                                            ("H", "driver_p", "driver_n"))[:stages]):
            devices += _inverter(f"{name}{side}", f"K{side}{stage}", net, pull_up, pull_down)
            net = f"K{side}{stage}"
        devices.append(Device(f"K{side}", kind, net, node, net, "neutral"))
    return tuple(devices)


STRONGARM_HIGH = Cell("tcim_cmp_high", "strongarm_high", column.CMP_HIGH.ports, (
    *_strongarm("nmos", "SAE", "VH"),
    *_latch_pair("nand", "QH", "QHB", "D1", "D2"),
))

STRONGARM_LOW = Cell("tcim_cmp_low", "strongarm_low", column.CMP_LOW.ports, (
    *_inverter("IC", "SAEB", "SAE", "clock_p", "clock_n"),
    *_strongarm("pmos", "SAEB", "VL"),
    *_latch_pair("nor", "QL", "QLB", "D1", "D2"),
))

DOUBLE_TAIL_HIGH = Cell("tcim_cmp_high", "double_tail_high", column.CMP_HIGH.ports, (
    *_inverter("IC", "SAEB", "SAE", "clock_p", "clock_n"),
    *_double_tail("nmos", "SAE", "SAEB", "VH"),
    *_latch_pair("nor", "QH", "QHB", "O2", "O1"),
))

DOUBLE_TAIL_LOW = Cell("tcim_cmp_low", "double_tail_low", column.CMP_LOW.ports, (
    *_inverter("IC", "SAEB", "SAE", "clock_p", "clock_n"),
    *_double_tail("pmos", "SAE", "SAEB", "VL"),
    *_latch_pair("nand", "QL", "QLB", "O2", "O1"),
))

NEUTRALISED_HIGH = Cell("tcim_cmp_high", "neutralised_high", column.CMP_HIGH.ports, (
    *_strongarm("nmos", "SAE", "VH"),
    *_latch_pair("nand", "QH", "QHB", "D1", "D2"),
    *_neutralisers("nmos", "VH", 2),
))

NEUTRALISED_LOW = Cell("tcim_cmp_low", "neutralised_low", column.CMP_LOW.ports, (
    *_inverter("IA", "SAEB", "SAE", "clock_p", "clock_n"),
    *_inverter("IB", "SAEB", "SAE", "clock_p", "clock_n"),
    *_strongarm("pmos", "SAEB", "VL"),
    *_neutralisers("pmos", "VL", 0, "SAEB"),
    *_latch_pair("nor", "QL", "QLB", "D1", "D2"),
))


@dataclass(frozen=True)
class Design:
    name: str
    title: str
    cells: tuple        # (high, low)
    sizes_path: str


DESIGNS = (
    Design("strongarm", "StrongARMs sized for speed", (STRONGARM_HIGH, STRONGARM_LOW), SIZES_PATH),
    Design("double_tail", "double-tail comparators", (DOUBLE_TAIL_HIGH, DOUBLE_TAIL_LOW), SIZES_PATH),
    Design("neutralised", "StrongARMs with neutralised inputs", (NEUTRALISED_HIGH, NEUTRALISED_LOW), SIZES_PATH),
    Design("chosen", "StrongARMs of the column (chosen)", (column.CMP_HIGH, column.CMP_LOW), "sizes/tcim.toml"),
)


def _tables(cell):
    return sorted({device.size for device in cell.devices})


def write_design(design, root, out):
    """The design's two cells as one netlist, from its sizes file under root."""
    text = []
    for cell in design.cells:
        sizes = {cell.table: config.read_block(Path(root) / design.sizes_path, cell.table, _tables(cell),
                                               fingers=True)}
        rendered = netlist.render_text("tcim_periphery.spice.j2", cell=cell, sizes=sizes[cell.table],
                                       title=f"{design.title}, {cell.name[9:]}", sizes_path=design.sizes_path)
        if design.sizes_path == SIZES_PATH:
            rendered = rendered.replace("alrit/column.py", "alrit/comparators.py")
        text.append(rendered)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return Path(out)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    design: str
    bench: str
    corner: str         # a corner's name, or "sample"
    seed: int
    lib: str
    temp: float


def corners(root):
    """(name, lib, temp) of every corner of the locked short form; every corner is at its supply of 1.2 V."""
    found = []
    for entry in config.read_toml(Path(root) / LIMITS_PATH).get("corner", []):
        try:
            found.append((entry["name"], f"mos_{entry['process']}", float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{LIMITS_PATH}: a corner without a name, process or temperature: {entry}") from None
    if not found:
        raise StudyError(f"{LIMITS_PATH}: no corners")
    return found


def runs(designs, root, samples):
    planned = []
    for design in designs:
        for bench in BENCHES:
            planned += [Run(design.name, bench, name, spice.SEED, lib, temp) for name, lib, temp in corners(root)]
            planned += [Run(design.name, bench, "sample", seed, SAMPLE_LIB, SAMPLE_TEMP)
                        for seed in range(1, samples + 1)]
    return planned


def _deck(run, root, cells):
    text = (Path(root) / "benches" / f"{run.bench}.sp").read_text()
    title, _, rest = text.partition("\n")
    header = [f".lib {spice.kit_models()}/cornerMOSlv.lib {run.lib}", f".temp {run.temp:g}",
              f".option seed={run.seed}", f".include {Path(cells).resolve()}"]
    return "\n".join([title, *header, rest])


def simulate(run, root, folder):
    """{figure: value} of one run; a figure that the bench did not print raises StudyError."""
    cells = Path(folder) / f"{run.design}.spice"
    where = Path(folder) / run.design / f"{run.bench}_{run.corner}_{run.seed}"
    try:
        printed = spice.run(where, run.bench, _deck(run, root, cells))
    except spice.SpiceError as error:
        raise StudyError(f"{run.design} {run.bench} at {run.corner} seed {run.seed}: {error}") from None
    missing = [name for name in FIGURES[run.bench] if name not in printed]
    if missing:
        raise StudyError(f"{run.design} {run.bench} at {run.corner} seed {run.seed}: no {', '.join(missing)}")
    return {name: printed[name] for name in FIGURES[run.bench]}


def study(root, folder, samples, jobs, designs=DESIGNS):
    """Rows (design, bench, corner, seed, figure, value) of every run. A run that fails stays in as a row
    with the value nan and its reason, so a design that cannot decide at a corner shows as such."""
    folder = Path(folder)
    for design in designs:
        write_design(design, root, folder / f"{design.name}.spice")
    planned = runs(designs, root, samples)

    def one(run):
        try:
            return run, simulate(run, root, folder), ""
        except StudyError as error:
            return run, {}, str(error).splitlines()[0]

    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        for run, figures, reason in pool.map(one, planned):
            if reason:
                rows += [(run.design, run.bench, run.corner, run.seed, name, math.nan, reason)
                         for name in FIGURES[run.bench]]
            rows += [(run.design, run.bench, run.corner, run.seed, name, value, "")
                     for name, value in figures.items()]
    return rows


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

COLUMNS = ("design", "bench", "corner", "seed", "figure", "value", "reason")


def write_csv(rows, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise StudyError(f"{path}: the first line is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            design, bench, corner, seed, figure, value, reason = line
            rows.append((design, bench, corner, int(seed), figure, float(value), reason))
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot read {line}") from None
    return rows


def _values(rows, design, figure, corner):
    return [row[5] for row in rows if row[0] == design and row[4] == figure and row[2] == corner]


def worst(values, key=abs):
    """The value of the largest key; a failed run (nan) is the worst of all."""
    if not values:
        raise StudyError("no values to pick the worst of")
    failed = [value for value in values if math.isnan(value)]
    return failed[0] if failed else max(values, key=key)


def spread(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) of the samples; a failed sample makes all nan."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples; a sigma needs two or more")
    if any(math.isnan(value) for value in values):
        return (math.nan,) * 4
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def _number(value, digits):
    return "failed" if math.isnan(value) else f"{value:.{digits}f}"


def tables(rows, designs=DESIGNS):
    """Markdown tables: each design's figures per corner, and its offsets over the samples."""
    names = [design.name for design in designs]
    found = sorted({row[2] for row in rows if row[0] in names and row[2] != "sample"},
                   key=lambda corner: [row[2] for row in rows].index(corner))
    out = ["| Design | Corner | Decision high (ps) | Decision low (ps) | Kickback (fC) | Energy high (fJ) "
           "| Energy low (fJ) | Offset high (mV) | Offset low (mV) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for design in designs:
        for corner in found:
            cells = []
            for figure, digits in (("decision_high_ps", 1), ("decision_low_ps", 1), ("kickback_fc", 2),
                                   ("energy_high_fj", 1),
                                   ("energy_low_fj", 1), ("offset_high_mv", 2), ("offset_low_mv", 2)):
                values = _values(rows, design.name, figure, corner)
                if not values:
                    raise StudyError(f"{design.name}: no {figure} at {corner}")
                cells.append(_number(worst(values), digits))
            out.append(f"| {design.name} | {corner} | " + " | ".join(cells) + " |")
    out += ["", "| Design | Samples | Offset high mean / sigma (mV) | Offset high, mean +- 3 sigma (mV) "
            "| Offset low mean / sigma (mV) | Offset low, mean +- 3 sigma (mV) | Slowest decision high (ps) "
            "| Slowest decision low (ps) | Largest kickback (fC) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for design in designs:
        cells = []
        for figure in ("offset_high_mv", "offset_low_mv"):
            values = _values(rows, design.name, figure, "sample")
            mean, sigma, low, high = spread(values)
            cells += [f"{_number(mean, 1)} / {_number(sigma, 1)}", f"{_number(low, 1)} to {_number(high, 1)}"]
        for figure, digits in (("decision_high_ps", 1), ("decision_low_ps", 1), ("kickback_fc", 2)):
            cells.append(_number(worst(_values(rows, design.name, figure, "sample")), digits))
        count = len(_values(rows, design.name, "offset_high_mv", "sample"))
        out.append(f"| {design.name} | {count} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"
