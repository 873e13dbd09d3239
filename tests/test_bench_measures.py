# ----------------------------------------------------------------------
# test_bench_measures.py  the benches' measurements on made-up waves
# ----------------------------------------------------------------------
# The circuit of each rendered bench is replaced by sources with known
# levels and edges, and only its .param, .tran and .meas lines are kept.

import pytest

from alrit import benches, spice
from alrit.config import read_spec

from . import benchrun

pytestmark = pytest.mark.slow

SPEC = read_spec(benchrun.ROOT / "specs/tcim.toml")
VDD = SPEC["supply"]["vdd_v"]
VH, VL, VMID = SPEC["read"]["vh_v"], SPEC["read"]["vl_v"], SPEC["read"]["vmid_v"]


def measures(text):
    keep = [line for line in text.splitlines() if line.startswith((".param", ".tran", ".meas"))]
    return "\n".join(keep)


def held(node, times_ns, levels, edge_ns=0.01):
    """A source on node that steps to each level at each time."""
    points = ["0 0"]
    previous = 0.0
    for time, level in zip(times_ns, levels):
        points += [f"{time - edge_ns:.4f}n {previous}", f"{time:.4f}n {level}"]
        previous = level
    return f"V{node} {node} 0 pwl({' '.join(points)})"


# ----------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------

def truth_reads(tmp_path):
    text = benches.truth(SPEC, tmp_path / "truth.sp")
    reads = [line.split() for line in text.splitlines() if line.startswith(".meas tran") and " find v(rbl) at=" in line]
    return text, [(words[2], float(words[-1][3:-1])) for words in reads]


def run_truth(tmp_path, levels):
    text, reads = truth_reads(tmp_path)
    source = held("rbl", [time - 0.3 for _, time in reads], [levels[name] for name, _ in reads])
    deck = f"* truth measures\n{spice.SEED_LINE}\n{source}\n{measures(text)}\n.end\n"
    return spice.run(tmp_path / "run", "measures", deck)


def good_levels():
    """Each read's RBL well inside its window."""
    return {f"{weight}_{name}": {1: 1.2, 0: 0.6, -1: 0.0}[product]
            for (weight, name), product in benches.PRODUCT.items()}


def test_truth_reads_cover_table_one(tmp_path):
    _, reads = truth_reads(tmp_path)
    assert [name for name, _ in reads] == [f"{weight}_{name}" for weight in "pn" for name in benches.INPUTS]


def test_truth_levels_inside_windows_give_no_error(tmp_path):
    figures = run_truth(tmp_path, good_levels())
    assert figures["errors"] == 0
    assert figures["zero_margin_mv"] == pytest.approx(1000 * min(VH - 0.6, 0.6 - VL), abs=0.5)
    assert figures["margin_mv"] == pytest.approx(min(figures["plus_margin_mv"], figures["zero_margin_mv"],
                                                     figures["minus_margin_mv"]), abs=0.01)


@pytest.mark.parametrize("read, level, errors", [
    ("p_p1", VH + 0.005, 0), ("p_p1", VH - 0.005, 1),
    ("n_m0", VH - 0.005, 0), ("n_m0", VH + 0.005, 1),
    ("p_p0", VL + 0.005, 0), ("p_p0", VL - 0.005, 1),
    ("n_p1", VL - 0.005, 0), ("n_p1", VL + 0.005, 1),
])
def test_truth_window_edges(tmp_path, read, level, errors):
    figures = run_truth(tmp_path, good_levels() | {read: level})
    assert figures["errors"] == errors
    assert figures["margin_mv"] == pytest.approx(5 if errors == 0 else -5, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.55, 0.65), (0.65, 0.55)])
def test_truth_zero_margin_is_the_least_in_either_order(tmp_path, first, second):
    figures = run_truth(tmp_path, good_levels() | {"p_m0": first, "n_p0": second})
    assert figures["zero_margin_mv"] == pytest.approx(1000 * (min(first, second) - VL), abs=0.5)


def test_truth_without_its_node_fails(tmp_path):
    text, _ = truth_reads(tmp_path)
    deck = f"* truth measures with no RBL\n{spice.SEED_LINE}\nVother other 0 0\n{measures(text)}\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", "measures", deck)


# ----------------------------------------------------------------------
# Edges, settling and disturb
# ----------------------------------------------------------------------

def ramp(node, segments):
    """A source on node through (time_ns, level) corners."""
    return f"V{node} {node} 0 pwl({' '.join(f'{time:.4f}n {level}' for time, level in segments)})"


def line_wave(times, low, edge_ns):
    """VDD, down to low over edge_ns/0.8 after select, back after release: 10 to 90% takes edge_ns."""
    select, release = times
    full = edge_ns / 0.8
    return [(0, VDD), (select, VDD), (select + full, low), (release, low), (release + full, VDD)]


def run_edge(tmp_path, edges_ns, bumps=None):
    """Lines whose 10 to 90% edges are edges_ns[node] (fall and rise alike), and storage nodes
    that move by bumps[node] volts for a while."""
    bumps = bumps or {}
    text = benches.edge(SPEC, tmp_path / "edge.sp")
    _, times = benches._schedule(SPEC, benches.EDGE_INPUTS)
    sources = []
    for load in benches.LOADS:
        for line in ("lp", "ln"):
            node = f"{line}{load}"
            edge = edges_ns.get(node, 0.4)
            vss = times[0] if line == "lp" else times[2]
            segments = line_wave(vss[::2], 0.0, edge)
            mid = line_wave(times[1][::2], VMID, edge)
            sources.append(ramp(node, sorted(set(segments + mid))))
            sources.append(f"E{node} d{node}_mid 0 {node} vmid 1")
    sources.append("Vvmid vmid 0 {vmid}")
    for load in benches.LOADS:
        for column in range(2):
            for side in ("q", "qb"):
                node = f"xr{load}.x0_{column}.{side}"
                bump = bumps.get(node, 0.0)
                sources.append(ramp(f"q{load}{column}{side}", [(0, 0), (2, 0), (2.1, bump), (2.5, bump), (2.6, 0)])
                               .replace(f" q{load}{column}{side} 0 ", f" {node} 0 ", 1))
    deck = f"* edge measures\n{spice.SEED_LINE}\n" + "\n".join(sources) + f"\n{measures(text)}\n.end\n"
    return spice.run(tmp_path / "run", "measures", deck)


def test_edge_of_a_known_ramp(tmp_path):
    figures = run_edge(tmp_path, {})
    assert figures["e9_lp_vss_fall_ps"] == pytest.approx(400, abs=2)
    assert figures["e17_ln_mid_rise_ps"] == pytest.approx(400, abs=2)
    assert figures["min_ps"] == pytest.approx(400, abs=2)


@pytest.mark.parametrize("fast", ["lp9", "ln17"])
def test_fastest_edge_is_found_on_any_line(tmp_path, fast):
    figures = run_edge(tmp_path, {fast: 0.199})
    assert figures["min_ps"] == pytest.approx(199, abs=2)
    assert figures["min_ps"] < 200


def test_settling_is_the_slowest_line(tmp_path):
    figures = run_edge(tmp_path, {"ln9": 0.8})
    # 10 mV of a 1.2 V fall spread over 1.0 ns is reached 0.992 ns after select
    assert figures["settle_ps"] == pytest.approx(1000 * (1 - 0.01 / VDD), abs=5)


@pytest.mark.parametrize("first, second", [(0.030, 0.045), (0.045, 0.030)])
def test_disturb_is_the_largest_move_in_either_order(tmp_path, first, second):
    figures = run_edge(tmp_path, {}, {"xr9.x0_0.q": first, "xr17.x0_1.qb": -second})
    assert figures["disturb_mv"] == pytest.approx(1000 * max(first, second), abs=0.5)


# ----------------------------------------------------------------------
# Row current
# ----------------------------------------------------------------------

def run_rowcurrent(tmp_path, rises):
    """Far-end lines that rise over VMID by rises[node] during the read window, after a
    larger kick at RWL's edge that the figure must leave out."""
    text = benches.rowcurrent(SPEC, tmp_path / "rowcurrent.sp")
    columns = SPEC["row"]["columns"]
    _, times = benches._schedule(SPEC, benches.ROW_INPUTS, period_ns=benches.ROW_PERIOD_NS,
                                 held_ns=SPEC["read"]["sense_slow_ns"])
    sources = []
    for pattern in benches.PATTERNS:
        name = pattern.name
        sources.append(f"Vvmid{name} vmid{name} 0 {{vmid}}")
        for line in ("p", "n"):
            node = f"dl{line}{name}"
            rise = rises.get(node, 0.002)
            segments = [(0, 0)]
            for select, _, _ in times:
                rwl = select + benches.LINES_NS
                segments += [(rwl - 0.01, 0), (rwl, 0.05), (rwl + 0.05, 0), (rwl + 0.3, rise), (rwl + 0.5, 0)]
            sources.append(ramp(node, segments))
            sources.append(f"Vl{line}{name} l{line}{name}_{columns - 1} 0 {{vmid}}")
        for column in range(columns):
            sources.append(f"Vrbl{name}{column} rbl{name}_{column} 0 {{vdd}}")
    deck = f"* rowcurrent measures\n{spice.SEED_LINE}\n" + "\n".join(sources) + f"\n{measures(text)}\n.end\n"
    return spice.run(tmp_path / "run", "measures", deck)


@pytest.mark.parametrize("first, second", [(0.012, 0.019), (0.019, 0.012)])
def test_lp_rise_is_the_largest_after_the_kick_in_either_order(tmp_path, first, second):
    figures = run_rowcurrent(tmp_path, {"dlpu": first, "dlnc": second})
    assert figures["lp_rise_mv"] == pytest.approx(1000 * max(first, second), abs=0.2)
