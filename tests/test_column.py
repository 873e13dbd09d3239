# ----------------------------------------------------------------------
# test_column.py  column periphery netlists and their benches
# ----------------------------------------------------------------------
# The benches run here on the schematic at tt; the sign-off runs the same
# decks on the extracted layout.

import re

import pytest

from alrit import column, config, spice

from . import benchrun

ROOT = benchrun.ROOT
CELLS = ROOT / "cells"
PERIPHERY = ("tcim_precharge", "tcim_cmp_high", "tcim_cmp_low", "tcim_write_driver", "tcim_column")
DEVICE = re.compile(r"(?m)^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")


def _netlist(name, shifts=None):
    """A cell's netlist; shifts raises the threshold magnitude of named devices by a gate source."""
    text = (CELLS / f"{name}.spice").read_text()
    for device, volts in (shifts or {}).items():
        def shifted(match):
            if match[1] != device:
                return match[0]
            sign = 1 if match[6].endswith("nmos") else -1
            gate = f"{match[3]}_shifted"
            return (f"V{match[1]}shift {gate} {match[3]} {-sign * volts}\n"
                    f"X{match[1]} {match[2]} {gate} {match[4]} {match[5]} {match[6]}{match[7]}")
        text = DEVICE.sub(shifted, text)
    return text


def _run(tmp_path, bench, cells, edits=(), shifts=None):
    """Run a bench on the schematic with the listed cells; shifts is {cell: {device: volts}}."""
    body = benchrun.bench(bench)
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    title, _, rest = body.partition("\n")
    parts = [f".lib {spice.kit_models()}/cornerMOSlv.lib mos_tt", f".lib {spice.kit_models()}/cornerRES.lib res_typ",
             ".temp 27", spice.SEED_LINE]
    tmp_path.mkdir(parents=True, exist_ok=True)
    for name in cells:
        path = tmp_path / f"{name}.spice"
        path.write_text(_netlist(name, (shifts or {}).get(name)))
        parts.append(f".include {path}")
    return spice.run(tmp_path / "run", bench, "\n".join([title, *parts, rest]))


COMPARATORS = ("tcim_cmp_high", "tcim_cmp_low")
COLUMN_CELLS = ("tcim_bitcell", "tcim_bitcell_16x1", "tcim_precharge", "tcim_cmp_high", "tcim_cmp_low",
                "tcim_write_driver", "tcim_column", "tcim_ladder", "tcim_vmid")


# ----------------------------------------------------------------------
# Netlists against the device table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", column.CELLS, ids=lambda cell: cell.name)
def test_netlist_holds_the_table(cell):
    sizes = config.read_column(ROOT / "sizes/tcim.toml")[cell.table]
    found = {match[1]: match for match in DEVICE.finditer((CELLS / f"{cell.name}.spice").read_text())}
    assert sorted(found) == sorted(device.name for device in cell.devices)
    for device in cell.devices:
        match = found[device.name]
        assert (match[2], match[3], match[4], match[5], match[6]) == (*device.nets, device.bulk, device.model)
        size = sizes[device.size]
        assert f"w={size.w_um:.3f}u l={size.l_um:.3f}u ng={size.ng}" in match[7]


def test_column_places_the_four_cells_in_order():
    text = (CELLS / "tcim_column.spice").read_text()
    header = re.search(r"(?m)^\.subckt tcim_column (.*)$", text)[1].split()
    assert header == list(column.COLUMN_PORTS)
    placed = re.findall(r"(?m)^X\S+\s+(.*)\s(tcim_\w+)$", text)
    assert [name for _, name in placed] == [cell.name for cell in column.COLUMN_ORDER]
    for (nets, name), cell in zip(placed, column.COLUMN_ORDER):
        assert nets.split() == list(cell.ports)


# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_offset_follows_a_threshold_shift_and_takes_the_larger(tmp_path):
    """A 20 mV rise of one input device's threshold reads as 20 mV of offset of the right sign."""
    high = _run(tmp_path / "high", "offset", COMPARATORS, shifts={"tcim_cmp_high": {"M1": 0.020}})
    assert high["offset_high_mv"] == pytest.approx(20.75, abs=3)
    assert abs(high["offset_low_mv"]) < 3
    assert high["offset_mv"] == high["offset_high_mv"]

    low = _run(tmp_path / "low", "offset", COMPARATORS, shifts={"tcim_cmp_low": {"M1": 0.020}})
    assert low["offset_low_mv"] == pytest.approx(-20.75, abs=3)
    assert abs(low["offset_high_mv"]) < 3
    assert low["offset_mv"] == -low["offset_low_mv"]


@pytest.mark.slow
def test_offset_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="flip_high"):
        _run(tmp_path, "offset", COMPARATORS, shifts={"tcim_cmp_high": {"M1": 0.080}})


def test_offset_without_the_comparators_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, "offset", ("tcim_cmp_high",))


# ----------------------------------------------------------------------
# Decision, kickback and energy
# ----------------------------------------------------------------------

LOADED = {"high": ("Cqh  qh 0 5f", "Cqh  qh 0 45f\nCkh  vh sae 6f"),
          "low":  ("Cql  ql 0 5f", "Cql  ql 0 45f\nCkl  vl sae 6f")}


@pytest.mark.parametrize("side", ["high", "low"])
def test_comparator_figures_take_the_worse_side(tmp_path, side):
    """A heavier output and a clock-coupled threshold on one side make that side the worst in each."""
    figures = _run(tmp_path, "comparator", COMPARATORS, edits=[LOADED[side]])
    decisions = {name: value for name, value in figures.items() if re.fullmatch(r"d_\w+_\d_ps", name)}
    assert figures["decision_ps"] == pytest.approx(max(decisions.values()), rel=1e-6)
    assert max(decisions, key=decisions.get).startswith(f"d_{side}_")
    kicks = {name: value for name, value in figures.items() if re.fullmatch(r"k_\w+_\d_fc", name)}
    assert figures["kickback_fc"] == pytest.approx(max(kicks.values()), rel=1e-6)
    assert max(kicks, key=kicks.get).startswith(f"k_{side}_")
    other = "low" if side == "high" else "high"
    assert figures[f"energy_{side}_fj"] > figures[f"energy_{other}_fj"]
    assert figures["energy_fj"] == pytest.approx(figures[f"energy_{side}_fj"], rel=1e-6)


# ----------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_column_counts_swapped_outputs_as_errors(tmp_path):
    """QH and QL swapped decode every 0 read as invalid: four errors."""
    line = "xc   bl blb rbl din we pchb sae vh vl qh ql vdd vss tcim_column"
    figures = _run(tmp_path, "column", COLUMN_CELLS, edits=[(line, line.replace("qh ql", "ql qh"))])
    assert figures["write_errors"] == 0
    assert figures["errors"] == 4


@pytest.mark.slow
def test_column_margin_goes_negative_past_the_level(tmp_path):
    """VH above the +1 level leaves the +1 reads outside their window."""
    line = "xl   en tvh0 tvh1 tvh2 tvl0 tvl1 tvl2 vh vl vref vdd vss tcim_ladder"
    figures = _run(tmp_path, "column", COLUMN_CELLS,
                   edits=[(line, line.replace(" vh ", " vhx ") + "\nVhx  vh 0 1.35")])
    assert figures["margin_mv"] < 0
    assert figures["margin_mv"] == pytest.approx(1000 * min(figures["p_p1"], figures["n_m1"]) - 1350, abs=0.5)
    assert figures["errors"] == 2


def test_crossing_needs_the_extracted_netlists(tmp_path, capsys):
    from alrit import cli

    code = cli.main(["crossing", "--process", "ss", "--temp", "-40", "--vdd", "1.08",
                     "--netlists", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "tcim_cmp_high.spice: no such netlist" in capsys.readouterr().err


@pytest.mark.slow
def test_trip_search_agrees_with_the_ramp(tmp_path):
    """The comparator bench's bisection and the offset bench's ramp measure the same trip point."""
    shifts = {"tcim_cmp_high": {"M1": 0.020}, "tcim_cmp_low": {"M2": 0.010}}
    ramp = _run(tmp_path / "ramp", "offset", COMPARATORS, shifts=shifts)
    search = _run(tmp_path / "search", "comparator", COMPARATORS, shifts=shifts)
    assert search["trip_high_mv"] == pytest.approx(ramp["offset_high_mv"], abs=2)
    assert search["trip_low_mv"] == pytest.approx(ramp["offset_low_mv"], abs=2)
    assert ramp["offset_low_mv"] > 5


# ----------------------------------------------------------------------
# Latch levels at the sampling times
# ----------------------------------------------------------------------

def _latch_run(tmp_path, levels):
    """latch_pct of the column bench's measures on QH and QL from sources; levels is {(read index, node):
    volts} at the sampling times, every other level at a rail."""
    deck = (ROOT / "benches/column.sp").read_text()
    measures = [line for line in deck.splitlines()
                if re.match(r"\.meas tran (qh_|ql_|r_|latch_pct)", line)]
    times = [float(re.search(r"at=([\d.]+)n", line)[1]) for line in measures if line.startswith(".meas tran qh_")]
    waves = {}
    for node, rail in (("qh", 1.2), ("ql", 0.0)):
        points = []
        for index, time in enumerate(times):
            level = levels.get((index, node), rail)
            points += [f"{time - 0.2:.4f}n {level}", f"{time + 0.2:.4f}n {level}"]
        waves[node] = " ".join(points)
    text = "\n".join(["latch levels", spice.SEED_LINE, f"Vqh qh 0 pwl({waves['qh']})",
                      f"Vql ql 0 pwl({waves['ql']})", f".tran 0.1n {times[-1] + 1:.4f}n", *measures, ".end"])
    return spice.run(tmp_path, "latch", text), len(times)


@pytest.mark.parametrize("levels, percent", [
    ({(0, "qh"): 1.2 - 0.13}, 100 * 0.13 / 1.2),                   # just past 10% below VDD
    ({(7, "ql"): 0.11}, 100 * 0.11 / 1.2),                          # just inside 10% above VSS
    ({(0, "qh"): 0.60, (7, "ql"): 0.30}, 50.0),                     # the larger of two, first read
    ({(0, "qh"): 0.30, (7, "ql"): 0.60}, 50.0),                     # the larger of two, last read
])
def test_latch_level_is_the_farthest_from_a_rail(tmp_path, levels, percent):
    figures, reads = _latch_run(tmp_path, levels)
    assert reads == 8
    assert figures["latch_pct"] == pytest.approx(percent, abs=0.05)


def test_latch_level_without_outputs_fails(tmp_path):
    deck = "\n".join(line for line in (ROOT / "benches/column.sp").read_text().splitlines()
                     if re.match(r"\.meas tran (r_|latch_pct)", line))
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "latch", "\n".join(["latch levels", spice.SEED_LINE, "Vx x 0 0", ".tran 1n 10n",
                                                deck, ".end"]))
