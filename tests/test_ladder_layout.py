# ----------------------------------------------------------------------
# test_ladder_layout.py  threshold ladder layout
# ----------------------------------------------------------------------
# These tests draw the kit's PCells, so PDK_ROOT must name the kit.

import copy
from collections import Counter

import klayout.db as db
import pytest

from alrit import ROOT, reference
from alrit.config import read_reference, read_spec
from alrit.layout import kit, ladder
from alrit.layout.draw import LayoutError
from alrit.layout.export import write_gds
from alrit.layout.route import spacing_errors

from .views import hops, region, texts

SIZES = ROOT / "sizes/tcim.toml"
SPEC = ROOT / "specs/tcim.toml"
BOUNDARY = (189, 4)
POLY_RESISTOR = kit.LAYERS["PolyRes"]


def tables():
    sizes = read_reference(SIZES)
    cell, string = reference.ladder(read_spec(SPEC), sizes["decoupling"])
    return cell, string, sizes


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cell, string, sizes = tables()
    design, parts = ladder.draw(cell, string, sizes)
    path = tmp_path_factory.mktemp("ladder") / f"{cell.name}.gds"
    write_gds(design, path, parts=parts)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


@pytest.fixture(scope="module")
def extracted(built):
    _, cell = built
    l2n = kit.extract(cell)
    return l2n, l2n.netlist().circuit_by_name(cell.name)


# ----------------------------------------------------------------------
# Devices and ports
# ----------------------------------------------------------------------

def test_transistor_fingers_follow_the_table(extracted):
    cell, _, sizes = tables()
    _, circuit = extracted
    wanted = Counter()
    for device in cell.devices:
        size = sizes["ladder"][device.size]
        wanted[(device.kind, round(size.finger_um, 3), size.l_um)] += size.ng

    drawn = Counter((each.device_class().name, round(each.parameter("W"), 3), round(each.parameter("L"), 3))
                    for each in circuit.each_device())

    assert drawn == wanted


def test_string_units_drawn_at_the_unit_size(built):
    layout, cell = built
    _, string, sizes = tables()
    unit = sizes["ladder_string"]["unit"]

    bodies = [box.bbox() for box in region(layout, cell, *POLY_RESISTOR).each()]

    assert len(bodies) == len(string)
    assert {(box.width(), box.height()) for box in bodies} == {(round(unit.w_um * 1000), round(unit.l_um * 1000))}


def test_ports_labelled(built):
    layout, cell = built

    assert texts(layout, cell) == sorted(tables()[0].ports)


def test_drawn_within_the_boundary_and_spaced(built):
    layout, cell = built

    assert region(layout, cell, *BOUNDARY).bbox() == cell.bbox()
    assert spacing_errors(cell) == []


# ----------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------

def _units_from_foot(layout, cell, l2n, circuit):
    """{net cluster: units of the string between it and the foot}, walking the drawn bodies from head
    to head. The foot is the end of the string that is not VDD."""
    unit = tables()[2]["ladder_string"]["unit"]
    shape = kit.resistor("rppd", unit.w_um, unit.l_um)
    below, above = ((pad[1] + pad[3]) // 2 - edge for pad, edge in zip(shape.heads, shape.body[1::2]))
    metal = l2n.layer_by_name("Metal1")
    heads = {}
    for box in (piece.bbox() for piece in region(layout, cell, *POLY_RESISTOR).each()):
        x = box.center().x
        low, high = (l2n.probe_net(metal, db.DPoint(x / 1000, y / 1000)).cluster_id
                     for y in (box.bottom + below, box.top + above))
        heads.setdefault(low, []).append(high)
        heads.setdefault(high, []).append(low)
    ends = [net for net, others in heads.items() if len(others) == 1]
    (start,) = [net for net in ends if circuit.net_by_cluster_id(net).name != "VDD"]
    return hops(heads, start)


def test_each_tap_as_many_units_from_the_foot_as_the_table_says(built, extracted):
    layout, cell = built
    l2n, circuit = extracted
    table, string, _ = tables()
    nodes = [string[0].a] + [item.b for item in string]
    wanted = sorted((device.drain, nodes.index(device.source)) for device in table.devices
                    if device.size.startswith("pass"))
    outputs = {output for output, _ in wanted}
    units = _units_from_foot(layout, cell, l2n, circuit)

    drawn = set()
    for each in circuit.each_device():
        ends = [each.net_for_terminal(index) for index in (0, 2)]
        for output, tap in (ends, reversed(ends)):
            if output.name in outputs and tap.cluster_id in units:
                drawn.add((output.name, units[tap.cluster_id], each.id()))
    pairs = sorted({(output, count) for output, count, _ in drawn})

    assert pairs == sorted(set(wanted))
    assert len({count for _, count in pairs}) == len(pairs), "two selector slices share a tap"
    reference_net = next(net for net in circuit.each_net() if net.name == "VREF")
    assert units[reference_net.cluster_id] == nodes.index("VREF")


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

def test_string_without_units_is_refused():
    cell, _, sizes = tables()

    with pytest.raises(LayoutError, match="no string"):
        ladder.draw(cell, (), sizes)


def test_missing_size_is_refused():
    cell, string, sizes = tables()
    sizes = copy.deepcopy(sizes)
    del sizes["ladder"]["pass_n"]

    with pytest.raises(LayoutError, match="pass_n"):
        ladder.draw(cell, string, sizes)
