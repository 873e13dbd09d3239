# ----------------------------------------------------------------------
# test_netlist.py  bitcell netlist rendering
# ----------------------------------------------------------------------

import jinja2
import pytest

from alrit import ROOT
from alrit.config import DEVICES, Size, read_sizes
from alrit.netlist import bitcell

SIZES = ROOT / "sizes/tcim.toml"
PORTS = "BL BLB RBL WWL RWL LP LN VDD VSS".split()

# instance: drain, gate, source, bulk, model, sizes entry
DEVICES_OF_CELL = {
    "XPU1": ("Q", "QB", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "XPU2": ("QB", "Q", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "XPD1": ("Q", "QB", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "XPD2": ("QB", "Q", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "XPG1": ("BL", "WWL", "Q", "VSS", "sg13_lv_nmos", "pg"),
    "XPG2": ("BLB", "WWL", "QB", "VSS", "sg13_lv_nmos", "pg"),
    "XRP": ("X", "Q", "LP", "VSS", "sg13_lv_nmos", "rp"),
    "XRN": ("X", "QB", "LN", "VSS", "sg13_lv_nmos", "rn"),
    "XRS": ("RBL", "RWL", "X", "VSS", "sg13_lv_nmos", "rs"),
}


def subcircuit(text):
    """Ports and {instance: words} of the one subcircuit in text."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "tcim_bitcell"]
    assert lines[-1] == [".ends", "tcim_bitcell"]
    devices = {words[0]: words[1:] for words in lines[1:-1]}
    assert len(devices) == len(lines) - 2
    return lines[0][2:], devices


def banner(text):
    return text.split("\n.subckt")[0]


def check_devices(devices, sizes):
    assert set(devices) == set(DEVICES_OF_CELL)
    for name, (drain, gate, source, bulk, model, entry) in DEVICES_OF_CELL.items():
        size = sizes[entry]
        assert devices[name] == [drain, gate, source, bulk, model,
                                 f"w={size.w_um:.3f}u", f"l={size.l_um:.3f}u", "ng=1"], name


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------

def test_committed_sizes_render(tmp_path):
    sizes = read_sizes(SIZES)
    out = tmp_path / "cells" / "tcim_bitcell.spice"

    text = bitcell(sizes, out)

    assert out.read_text() == text
    ports, devices = subcircuit(text)
    assert ports == PORTS
    check_devices(devices, sizes)


def test_pull_up_width_from_sizes(tmp_path):
    sizes = read_sizes(SIZES)

    _, devices = subcircuit(bitcell(sizes, tmp_path / "cell.spice"))

    assert f"w={sizes['pu'].w_um:.3f}u" in devices["XPU1"]
    assert "w=0.450u" in devices["XPU1"]


def test_distinct_sizes_reach_their_devices(tmp_path):
    sizes = {device: Size(round(0.2 + 0.1 * index, 2), round(0.13 + 0.01 * index, 2))
             for index, device in enumerate(DEVICES)}

    _, devices = subcircuit(bitcell(sizes, tmp_path / "cell.spice"))

    check_devices(devices, sizes)


def test_every_port_is_connected(tmp_path):
    ports, devices = subcircuit(bitcell(read_sizes(SIZES), tmp_path / "cell.spice"))
    nets = {net for words in devices.values() for net in words[:4]}

    assert set(ports) <= nets


def test_banner_names_generator_and_sizes(tmp_path):
    text = bitcell(read_sizes(SIZES), tmp_path / "cell.spice", sizes_path="sizes/other.toml")
    head = banner(text)

    assert text.startswith("* " + "-" * 70 + "\n* tcim_bitcell.spice ")
    assert "alrit/netlist.py" in head
    assert "templates/tcim_bitcell.spice.j2" in head
    assert "sizes/other.toml" in head
    assert "sizes/tcim.toml" not in head


def test_committed_netlist_is_fresh(tmp_path):
    fresh = bitcell(read_sizes(SIZES), tmp_path / "cell.spice", sizes_path="sizes/tcim.toml")

    assert (ROOT / "cells/tcim_bitcell.spice").read_text() == fresh


@pytest.mark.parametrize("device", DEVICES)
def test_missing_size_raises(tmp_path, device):
    sizes = read_sizes(SIZES)
    del sizes[device]
    out = tmp_path / "cell.spice"

    with pytest.raises(jinja2.exceptions.UndefinedError, match=device):
        bitcell(sizes, out)

    assert not out.exists()


def test_committed_array_netlist_is_current(tmp_path):
    from alrit.layout import array
    from alrit.netlist import array as render_array

    fresh = render_array(tmp_path / "tcim_bitcell_2x2.spice", 2, 2, array.ports())

    assert (ROOT / "cells/tcim_bitcell_2x2.spice").read_text() == fresh
    assert fresh.count(" tcim_bitcell\n") == 4
