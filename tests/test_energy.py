# ----------------------------------------------------------------------
# test_energy.py  C V squared count of the comparators
# ----------------------------------------------------------------------

import numpy as np
import pytest

from alrit import ROOT, energy, spice

CASE = ROOT / "tests/cases/energy_rc.spice"


def _header():
    return f".lib {spice.kit_models()}/cornerMOSlv.lib mos_tt\n.temp 27\n{spice.SEED_LINE}"


def test_flatten_renames_inner_nodes_and_ties_ports():
    lines = energy.flatten(CASE.read_text(), "rc", "a_", {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"})
    assert "R1_a_ in a_mid 1k" in lines
    assert "C2_a_ a_mid out 5f" in lines
    assert lines[-1].startswith("X1_a_ out a_mid 0 0 sg13_lv_nmos")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt rc"),
    (".subckt rc IN OUT VDD VSS\nL1 IN OUT 1n\n.ends rc\n", "can't be flattened"),
    (".subckt rc IN OUT VDD VSS\nC1 IN\n.ends rc\n", "has no value"),
    (".subckt rc IN OUT VDD VSS\nX1 IN OUT VSS sg13_lv_nmos w=1u\n.ends rc\n", "four-terminal"),
])
def test_flatten_refuses_a_garbled_netlist(text, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.flatten(text, "rc", "a_", {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"})


def test_flatten_needs_every_port():
    with pytest.raises(energy.EnergyError, match="ports"):
        energy.flatten(CASE.read_text(), "rc", "a_", {"IN": "in", "VDD": "vdd", "VSS": "0"})


@pytest.mark.slow
def test_capacitance_of_a_known_node(tmp_path):
    """10 fF to ground, 5 fF to a node held by a source and the gate of a small off device."""
    found = energy.capacitances(CASE.read_text(), "rc", {"IN": 0.0, "OUT": 0.0, "VDD": 1.2, "VSS": 0.0},
                                ["mid"], tmp_path, _header())
    assert 15.1e-15 < found["mid"] < 15.6e-15


def test_rises_add_only_upward_travel(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 4e-9, 5)
    np.savetxt(path, np.column_stack([time, [0, 1.2, 0, 1.2, 0.6], time, [1.2, 1.2, 1.2, 0, 0]]))
    assert list(energy.rises(path, 0, 4e-9)) == pytest.approx([2.4, 0.0])
    assert list(energy.rises(path, 1e-9, 4e-9)) == pytest.approx([1.2, 0.0])


def test_rises_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(energy.EnergyError, match="pairs"):
        energy.rises(path, 0, 1)
    with pytest.raises(energy.EnergyError):
        energy.rises(tmp_path / "missing.txt", 0, 1)
    path.write_text("0 1\n1 1\n")
    with pytest.raises(energy.EnergyError, match="no points"):
        energy.rises(path, 5, 6)


@pytest.mark.slow
def test_bench_energy_lies_just_above_its_count(tmp_path):
    """The supply integral of the comparator bench against the C V squared count of the same run.
    Crowbar current during regeneration comes on top of the count, so the count is the smaller."""
    results = energy.compare(ROOT / "cells", ROOT / "benches/comparator.sp", tmp_path, _header())
    for side, (bench, counted, _) in results.items():
        assert 0.6 < counted / bench < 1.0, side


def test_compare_needs_the_netlists(tmp_path):
    with pytest.raises(energy.EnergyError, match="tcim_cmp_high"):
        energy.compare(tmp_path, ROOT / "benches/comparator.sp", tmp_path, _header())
