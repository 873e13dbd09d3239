# ----------------------------------------------------------------------
# test_vmid_layout.py  VMID regulator and MOS capacitor arrays
# ----------------------------------------------------------------------
# These tests draw the kit's PCells, so PDK_ROOT must name the kit.

from collections import Counter

import klayout.db as db
import pytest

from alrit import ROOT, reference
from alrit.config import read_reference
from alrit.layout import capacitor, kit, vmid
from alrit.layout.draw import LayoutError
from alrit.layout.export import write_gds
from alrit.layout.route import spacing_errors

from .views import hops, region, texts

SIZES = ROOT / "sizes/tcim.toml"
BOUNDARY = (189, 4)
POLY_RESISTOR = kit.LAYERS["PolyRes"]


def written(design, parts, path):
    write_gds(design, path, parts=parts)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def fingers(cell):
    """Every drawn transistor finger as (kind, l_um, w_um, {terminal: net})."""
    extracted = kit.extract(cell)
    circuit = extracted.netlist().circuit_by_name(cell.name)
    found = []
    for device in circuit.each_device():
        nets = {terminal: device.net_for_terminal(terminal).name for terminal in ("S", "G", "D", "B")}
        found.append((device.device_class().name, round(device.parameter("L"), 3), round(device.parameter("W"), 3),
                      nets))
    return found


def table_fingers(devices, sizes):
    found = Counter()
    for device in devices:
        size = sizes[device.size]
        found[(device.kind, round(size.l_um, 3), round(size.w_um / size.ng, 3))] += size.ng
    return found


@pytest.fixture(scope="module")
def sizes():
    return read_reference(SIZES)


def bodies(layout, cell):
    return [piece.bbox() for piece in region(layout, cell, *POLY_RESISTOR).each()]


def unit_steps(layout, cell, l2n, unit):
    """{net cluster: clusters one rppd unit away}, walking the drawn bodies from head to head."""
    shape = kit.resistor("rppd", unit.w_um, unit.l_um)
    below, above = ((pad[1] + pad[3]) // 2 - edge for pad, edge in zip(shape.heads, shape.body[1::2]))
    metal = l2n.layer_by_name("Metal1")
    steps = {}
    for box in bodies(layout, cell):
        x = box.center().x
        low, high = (l2n.probe_net(metal, db.DPoint(x / 1000, y / 1000)).cluster_id
                     for y in (box.bottom + below, box.top + above))
        steps.setdefault(low, []).append(high)
        steps.setdefault(high, []).append(low)
    return steps


@pytest.fixture(scope="module")
def tables(sizes):
    counts = sizes["decoupling"]
    return reference.vmid(counts, counts["bias_units"])


@pytest.fixture(scope="module")
def regulator(tables):
    return tables[0]


@pytest.fixture(scope="module")
def bias(tables):
    return tables[1]


@pytest.fixture(scope="module")
def built(regulator, bias, sizes, tmp_path_factory):
    design, parts = vmid.draw(regulator, bias, sizes)
    return written(design, parts, tmp_path_factory.mktemp("vmid") / "tcim_vmid.gds")


# ----------------------------------------------------------------------
# Regulator
# ----------------------------------------------------------------------

def test_regulator_follows_its_table(built, regulator, sizes):
    _, cell = built
    drawn = Counter((kind, length, width) for kind, length, width, _ in fingers(cell))

    assert drawn == table_fingers(regulator.devices, sizes["vmid"])


def test_regulator_capacitors_hold_vmid_to_vdd(built, sizes):
    _, cell = built
    unit = sizes["vmid"]["cap_p"]
    count = sizes["decoupling"]["cap_vmid"]
    caps = [nets for kind, length, _, nets in fingers(cell) if kind == "pmos" and length == unit.l_um]

    assert len(caps) == count * unit.ng
    assert all(nets == {"S": "VDD", "G": "VMID", "D": "VDD", "B": "VDD"} for nets in caps)


def test_regulator_ports_labelled(built, regulator):
    layout, cell = built

    assert texts(layout, cell) == sorted(regulator.ports)


def test_regulator_has_a_boundary(built):
    layout, cell = built
    boundary = region(layout, cell, *BOUNDARY).bbox()

    assert boundary == cell.bbox()


def test_regulator_redraws_for_other_counts(sizes, tmp_path):
    counts = dict(sizes["decoupling"], cap_vmid=4)
    design, parts = vmid.draw(*reference.vmid(counts, 5), sizes)
    layout, cell = written(design, parts, tmp_path / "tcim_vmid.gds")
    unit = sizes["vmid"]["cap_p"]

    caps = [kind for kind, length, _, _ in fingers(cell) if length == unit.l_um]

    assert len(caps) == 4 * unit.ng
    assert len(bodies(layout, cell)) == 5
    assert spacing_errors(cell) == []


# ----------------------------------------------------------------------
# Bias string
# ----------------------------------------------------------------------

def test_bias_string_holds_the_table_units(built, bias, sizes):
    layout, cell = built
    unit = sizes["vmid_bias"]["unit"]

    drawn = bodies(layout, cell)

    assert len(drawn) == len(bias) == sizes["decoupling"]["bias_units"]
    assert {(box.width(), box.height()) for box in drawn} == {(round(unit.w_um * 1000), round(unit.l_um * 1000))}


def test_bias_string_runs_from_the_diode_to_the_switch(built, bias, sizes):
    layout, cell = built
    l2n = kit.extract(cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    table = sizes["vmid"]
    ends = {}
    for device in circuit.each_device():
        size = (device.device_class().name, round(device.parameter("W"), 3), round(device.parameter("L"), 3))
        nets = {terminal: device.net_for_terminal(terminal) for terminal in ("S", "G", "D")}
        if size == ("pmos", table["bias_p"].w_um, table["bias_p"].l_um) and nets["G"].cluster_id in \
                (nets["S"].cluster_id, nets["D"].cluster_id):
            ends["diode"] = nets["G"].cluster_id
        if size == ("nmos", table["switch"].w_um, table["switch"].l_um) and nets["G"].name == "EN":
            ends["switch"] = next(net.cluster_id for net in (nets["S"], nets["D"]) if net.name != "VSS")
    steps = unit_steps(layout, cell, l2n, sizes["vmid_bias"]["unit"])

    found = hops(steps, ends["diode"])

    assert sorted(net for net, others in steps.items() if len(others) == 1) == sorted(ends.values())
    assert found[ends["switch"]] == len(bias)


def test_bias_string_without_units_is_refused(regulator, sizes):
    with pytest.raises(LayoutError, match="no bias string"):
        vmid.draw(regulator, (), sizes)


def test_broken_bias_string_is_refused(regulator, bias, sizes):
    broken = (*bias[:3], *bias[4:])

    with pytest.raises(LayoutError, match="not one chain"):
        vmid.draw(regulator, broken, sizes)


# ----------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, gate, rail, count", [("nmos", "VH", "VSS", 3), ("pmos", "VL", "VDD", 2)])
def test_array_draws_its_units(sizes, tmp_path, kind, gate, rail, count):
    unit = sizes["ladder"][f"cap_{kind[0]}"]
    bank = capacitor.array(f"caps_{kind}", kind, unit, count, gate, rail)
    layout, cell = written(bank.design, [], tmp_path / f"caps_{kind}.gds")

    drawn = fingers(cell)

    assert len(drawn) == count * unit.ng
    assert all(nets == {"S": rail, "G": gate, "D": rail, "B": rail} for _, _, _, nets in drawn)
    assert texts(layout, cell) == sorted([gate, rail])
    assert (cell.bbox().width(), cell.bbox().height()) == (bank.width, bank.height)
    assert spacing_errors(cell) == []


@pytest.mark.parametrize("kind, count, rail", [("nmos", 0, "VSS"), ("pmos", 2, "VSS"), ("pnp", 2, "VDD")])
def test_array_refuses_what_it_cannot_draw(sizes, kind, count, rail):
    with pytest.raises(LayoutError):
        capacitor.array("caps", kind, sizes["ladder"]["cap_p"], count, "VL", rail)
