# ----------------------------------------------------------------------
# solvers.py  bench figures on KLU against the default solver
# ----------------------------------------------------------------------

import csv
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, config, logicbenches, measure, spice

KLU_LINE = re.compile(r"(?m)^\.option klu pivrel=0\.1[ \t]*$")
TRAN     = re.compile(r"(?im)^([ \t]*\.?tran[ \t]+)(\S.*)$")
MEASURE  = re.compile(r"(?im)^[ \t]*\.?meas\w*[ \t]+(\w+)[ \t]+(\w+)[ \t]+(\w+)[ \t]*(.*)$")

# Largest difference let through per unit; a judged figure without a unit is a count
ABSOLUTE = {"mV": 2.0, "ps": 5.0, "ns": 0.005, "V": 0.002, "s": 5e-12}
RELATIVE = 0.01
SUFFIXES = {"_mv": "mV", "_ps": "ps", "_ns": "ns", "_fc": "fC", "_fj": "fJ", "_ua": "uA", "_pct": "%",
            "_deg": "deg"}


class SolverError(Exception):
    """A comparison that can't be made, with the bench and the cause named."""


@dataclass(frozen=True)
class Run:
    figures: dict
    cpu_s: float
    units: dict


@dataclass(frozen=True)
class Row:
    """One figure of two runs of a bench: KLU and the default solver, or the committed and a
    reference transient."""
    bench: str
    figure: str
    unit: str
    first: float
    second: float
    judged: bool

    @property
    def difference(self):
        return self.second - self.first

    @property
    def moved(self):
        """True where the second run's figure lies past the bound of its unit."""
        if self.unit in ABSOLUTE:
            return abs(self.difference) > ABSOLUTE[self.unit]
        if not self.unit and self.judged:
            return self.difference != 0
        scale = max(abs(self.first), abs(self.second))
        return scale > 0 and abs(self.difference) / scale > RELATIVE


def default_solver(text, where):
    """The deck with its KLU line taken out, so that ngspice runs its default solver."""
    found = KLU_LINE.findall(text)
    if len(found) != 1:
        raise SolverError(f"{where}: expected one '.option klu pivrel=0.1' line, found {len(found)}")
    return KLU_LINE.sub("* KLU taken out: default solver", text)


def printed_units(deck):
    """{name: unit} of a deck's measures: V for a voltage found, s for a crossing in a transient,
    and none where neither tells."""
    units = {}
    for analysis, name, kind, rest in MEASURE.findall(deck):
        analysis, name, kind = analysis.lower(), name.lower(), kind.lower()
        if kind in ("find", "max", "min", "avg", "pp", "rms") and rest.lower().startswith("v("):
            units[name] = "V"
        elif kind in ("when", "trig") and analysis == "tran":
            units[name] = "s"
    return units


def unit_of(figure, measured):
    for suffix, unit in SUFFIXES.items():
        if figure.endswith(suffix):
            return unit
    return measured.get(figure, "")


def judged_units(configuration):
    """{bench: {figure: unit}} of the figures that the rows of a signoff configuration and its
    included files judge; their paths are the project's."""
    tables = [config.read_toml(ROOT / configuration)]
    included = tables[0].get("include", [])
    for include in [included] if isinstance(included, str) else included:
        tables.append(config.read_toml(ROOT / include))
    units = {}
    for table in tables:
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            units.setdefault(bench, {})[figure] = row.get("unit", "")
    return units


def benches(configuration):
    """[{name, deck or command, post}] of a signoff configuration, in its order."""
    return config.read_toml(ROOT / configuration).get("bench", [])


def _ngspice(folder, deck):
    """Run one deck in its folder; the figures it prints and the CPU seconds of that run alone."""
    log = folder / "run.log"
    try:
        with open(log, "w") as stream:
            # The decode bench's start-up file is the kit's own, which names $PDK
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, PDK=config.KITS[0]))
            # wait4 gives this child's own usage while other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SolverError("ngspice is not on PATH") from None
    output = log.read_text()
    if process.returncode or spice.FAILURE.search(output):
        raise SolverError(f"ngspice failed on {folder / deck} (exit {process.returncode}):\n{output[-spice.TAIL:]}")
    figures = {match[1].lower(): float(match[2]) for match in spice.FIGURE.finditer(output)}
    return figures, usage.ru_utime + usage.ru_stime


def _decode(folder, spec):
    """The decode bench's figures from its traces, as the bench computes them under signoff."""
    cells = folder / "cells.spice"
    _, decoders, names = logicbenches.decode_deck("", cells, cells.read_text(), spec, "decode.txt")
    return logicbenches.read_decode(folder / "decode.txt", decoders, names, spec["supply"]["vdd_v"])


def with_tran(text, arguments, where):
    """The deck with the arguments of its one transient replaced, in a .tran line or a control
    section's tran command."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise SolverError(f"{where}: expected one transient, found {len(found)}")
    return TRAN.sub(lambda match: f"{match[1]}{arguments}", text)


def run_bench(bench, source, spiceinit, target, spec, edit=None):
    """One bench's run at one corner, copied from its signoff folder and run again, its deck
    changed by edit(text, where) where one is given."""
    name = bench["name"]
    deck = "run.sp" if "deck" in bench else f"{name}.sp"
    if not (source / deck).is_file():
        raise SolverError(f"{source / deck}: no such deck; run the bench under signoff first")
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("*.txt", "*.raw", "*.log"))
    text = (target / deck).read_text()
    (target / deck).write_text(edit(text, source / deck) if edit else text)
    shutil.copy(spiceinit, target / ".spiceinit")
    figures, cpu = _ngspice(target, deck)

    try:
        if bench.get("post") == "python3 -m alrit.measure snm":
            figures.update(line_figures(measure.snm(target / "hold.txt")))
        elif bench.get("post"):
            raise SolverError(f"{name}: no reading of the post step '{bench['post']}'")
        if "command" in bench:
            if name != "decode":
                raise SolverError(f"{name}: no reading of the command bench")
            figures.update(_decode(target, spec))
    except (measure.MeasureError, logicbenches.BenchError) as error:
        raise SolverError(f"{name}: {error}") from None
    if not figures:
        raise SolverError(f"{target / deck}: the run printed no figure")
    return Run(figures, cpu, printed_units(text))


def line_figures(lines):
    figures = {}
    for line in lines:
        match = spice.FIGURE.fullmatch(line)
        if not match:
            raise SolverError(f"not a figure line: {line!r}")
        figures[match[1].lower()] = float(match[2])
    return figures


def compare(name, first, second, units, measured, label=None):
    """Rows of every figure printed by both runs of a bench, the judged ones first; measured holds
    the units of the deck's own measures."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise SolverError(f"{name}: {', '.join(missing)} printed by one run only")
    judged = units.get(name, {})
    absent = sorted(set(judged) - set(first))
    if absent:
        raise SolverError(f"{name}: judged figure {', '.join(absent)} not printed")
    order = sorted(first, key=lambda figure: (figure not in judged, figure))
    return [Row(label or name, figure, judged[figure] if figure in judged else unit_of(figure, measured),
                first[figure], second[figure], figure in judged) for figure in order]


def write_csv(rows, costs, path, labels=("klu", "default")):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["bench", "figure", "judged", "unit", *labels, "difference", "moved"])
        for row in rows:
            out.writerow([row.bench, row.figure, int(row.judged), row.unit, f"{row.first:.10g}", f"{row.second:.10g}",
                          f"{row.difference:.4g}", int(row.moved)])
    with open(path.with_name(path.stem + "_cpu.csv"), "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["bench", "corner", *(f"{label}_cpu_s" for label in labels)])
        for (name, corner), seconds in costs.items():
            out.writerow([name, corner, *(f"{value:.2f}" for value in seconds)])


def _chosen(configuration, names):
    listed = benches(configuration)
    known = {bench["name"] for bench in listed}
    unknown = sorted(set(names or []) - known)
    if unknown:
        raise SolverError(f"{configuration}: no bench {', '.join(unknown)}")
    return [bench for bench in listed if not names or bench["name"] in names]


def _sources(signoff_dir, bench, corner):
    """The signoff run folder of a bench at one corner, and the start-up file its runs read."""
    source = Path(signoff_dir) / "spec" / bench["name"] / corner
    spiceinit = (Path(signoff_dir) / "spice/.spiceinit") if "deck" in bench else source / ".spiceinit"
    if not spiceinit.is_file():
        raise SolverError(f"{spiceinit}: no such file; run the bench under signoff first")
    return source, spiceinit


def _pairs(tasks, jobs):
    """Both runs of each task, (label, corner, bench, first, second, edit), jobs runs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(task, pool.submit(run_bench, *task[2]), pool.submit(run_bench, *task[3])) for task in tasks]
        return [(task, first.result(), second.result()) for task, first, second in futures]


def run(configuration, spec_path, signoff_dir, corners, out, table, names=None, jobs=1):
    """Every listed bench of a configuration on both solvers at its corner; the rows and CPU seconds."""
    spec = config.read_spec(spec_path)
    units = judged_units(configuration)
    tasks = []
    for bench in _chosen(configuration, names):
        name = bench["name"]
        corner = corners.get(name, corners["*"])
        source, spiceinit = _sources(signoff_dir, bench, corner)
        tasks.append((name, corner, (bench, source, spiceinit, Path(out) / name / "klu", spec),
                      (bench, source, spiceinit, Path(out) / name / "default", spec, default_solver)))
    rows, costs = [], {}
    for (name, corner, *_), klu, default in _pairs(tasks, jobs):
        found = compare(name, klu.figures, default.figures, units, klu.units)
        rows += found
        costs[name, corner] = (klu.cpu_s, default.cpu_s)
        print(f"{name:<11} {corner:<8} KLU {klu.cpu_s:7.1f} s  default {default.cpu_s:7.1f} s  "
              f"{sum(row.moved for row in found)} of {len(found)} figures moved")
    write_csv(rows, costs, table)
    return rows, costs


def steps(configuration, spec_path, signoff_dir, name, reference, corners, out, table, jobs=1):
    """One bench at each corner with its committed transient and with a reference one, most often
    with a smaller largest step; the rows and CPU seconds."""
    spec = config.read_spec(spec_path)
    units = judged_units(configuration)
    bench, = _chosen(configuration, [name])

    def finer(text, where):
        return with_tran(text, reference, where)

    tasks = []
    for corner in corners:
        source, spiceinit = _sources(signoff_dir, bench, corner)
        tasks.append((name, corner, (bench, source, spiceinit, Path(out) / name / corner / "committed", spec),
                      (bench, source, spiceinit, Path(out) / name / corner / "reference", spec, finer)))
    rows, costs = [], {}
    for (_, corner, *_), committed, finest in _pairs(tasks, jobs):
        found = compare(name, committed.figures, finest.figures, units, committed.units, f"{name} {corner}")
        rows += found
        costs[name, corner] = (committed.cpu_s, finest.cpu_s)
        print(f"{name:<11} {corner:<8} committed {committed.cpu_s:7.1f} s  reference {finest.cpu_s:7.1f} s  "
              f"{sum(row.moved for row in found)} of {len(found)} figures moved")
    write_csv(rows, costs, table, ("committed", "reference"))
    return rows, costs


# ----------------------------------------------------------------------
# Cost of each bench in a signoff run
# ----------------------------------------------------------------------

def bench_seconds(spec_dir):
    """{bench: (runs, seconds)} of a signoff run's spec folder, largest first. A run lasts from the
    first file written in its folder (the deck) to the last (its log or its data)."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise SolverError(f"{spec_dir}: no such folder; run signoff first")
    seconds = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SolverError(f"{bench}: no run folder")
        total = 0.0
        for folder in runs:
            times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
            if len(times) < 2:
                raise SolverError(f"{folder}: fewer than two files, so the run has no length")
            total += max(times) - min(times)
        seconds[bench.name] = (len(runs), total)
    if not seconds:
        raise SolverError(f"{spec_dir}: no bench folder")
    return dict(sorted(seconds.items(), key=lambda item: -item[1][1]))
