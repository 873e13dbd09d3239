# ----------------------------------------------------------------------
# test_stdcell_layout.py  rows of sg13g2_stdcell gates, routed
# ----------------------------------------------------------------------
# These tests read the kit's standard cells, so PDK_ROOT must name the kit.

from collections import Counter

import klayout.db as db
import pytest

from alrit import ROOT, cli, stdcell
from alrit.config import read_sizes
from alrit.layout import kit, stdcells
from alrit.stdcell import Block, CellError, Gate

from .views import labels, region

SIZES = ROOT / "sizes/tcim.toml"
BLOCKS = {block.name: block for block in cli.logic_blocks()}
ROUTING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


@pytest.fixture(scope="module")
def sizes():
    return read_sizes(SIZES)


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    """Each block written and read back: {name: (layout, top cell, Drawn)}."""
    folder = tmp_path_factory.mktemp("stdcells")
    found = {}
    for name, block in BLOCKS.items():
        layout, record = stdcells.draw(block, sizes)
        path = stdcells.write_gds(layout, folder / f"{name}.gds")
        read = db.Layout()
        read.read(str(path))
        found[name] = (read, read.cell(name), record)
    return found


def flat_nets(layout, cell, without=()):
    """Connectivity of the routing layers over a flat copy of cell, leaving out instances of the cells in without."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    top.copy_tree(cell)
    for instance in list(top.each_inst()):
        if instance.cell.name in without:
            instance.delete()
    top.flatten(-1, True)
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, top, []))
    layers = {name: nets.make_layer(copy.layer(*kit.LAYERS[name]), name) for name in ROUTING}
    for lower, upper in zip(ROUTING, ROUTING[1:]):
        nets.connect(layers[lower])
        nets.connect(layers[lower], layers[upper])
    nets.connect(layers[ROUTING[-1]])
    nets.extract_netlist()

    def probe(name, x, y):
        net = nets.probe_net(layers[name], db.Point(x, y))
        assert net is not None, f"nothing on {name} at ({x}, {y})"
        return net.cluster_id

    return probe


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_block_draws_in_whole_rows(drawn, name):
    _, cell, record = drawn[name]
    assert record.height == len(BLOCKS[name].rows) * 3780
    assert record.width % 480 == 0
    assert set(record.ports) == set(BLOCKS[name].ports)
    assert cell.bbox().top <= record.height + 400


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_every_port_is_labelled_on_metal(drawn, name):
    layout, cell, record = drawn[name]
    for port, (layer, box) in record.ports.items():
        number = kit.LAYERS[layer][0]
        assert labels(layout, cell, number).get(port), f"{port} has no label on a {layer} pin"
        assert (db.Region(db.Box(*box)) - region(layout, cell, number)).is_empty(), f"{port} is off its metal"


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_kit_instances_match_the_gates(drawn, name):
    _, cell, _ = drawn[name]
    placed = Counter(instance.cell.name for instance in cell.each_inst() if "_fill_" not in instance.cell.name)
    assert placed == Counter(gate.cell for gate in BLOCKS[name].gates)


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_no_routing_above_metal4(drawn, name):
    layout, cell, _ = drawn[name]
    for number in (66, 67, 125, 126, 133, 134):
        index = layout.find_layer(number, 0)
        assert index is None or cell.bbox(index).empty()


@pytest.mark.parametrize("name", ["tcim_rowdec8", "tcim_sae8"])
def test_rails_are_one_net_each(drawn, name):
    layout, cell, record = drawn[name]
    probe = flat_nets(layout, cell)
    middle = record.width // 2
    levels = range(len(BLOCKS[name].rows) + 1)
    vss = {probe("Metal1", middle, level * 3780) for level in levels if level % 2 == 0}
    vdd = {probe("Metal1", middle, level * 3780) for level in levels if level % 2 == 1}
    assert len(vss) == 1 and len(vdd) == 1 and vss != vdd


def test_replica_is_sensed_at_its_far_end(drawn):
    """Without the dummy row the driver's and the far gate's pins of RWL_R come apart."""
    layout, cell, record = drawn["tcim_sae8"]
    gates = {gate.name: gate for gate in BLOCKS["tcim_sae8"].gates}
    driver = next(gate for gate in gates.values() if gate.pins.get("Y") == "RWL_R")
    far = next(gate for gate in gates.values() if gate.pins.get("A") == "RWL_R")
    whole = flat_nets(layout, cell)
    assert whole("Metal2", *record.pins[driver.name, "Y"]) == whole("Metal2", *record.pins[far.name, "A"])
    cut = flat_nets(layout, cell, without={gates["DUMMY"].cell})
    assert cut("Metal2", *record.pins[driver.name, "Y"]) != cut("Metal2", *record.pins[far.name, "A"])


@pytest.mark.parametrize("cell, pins", [
    ("sg13g2_nothing_1", {"A": "A", "Y": "Y"}),
    ("tcim_nothing", {"A": "A", "Y": "Y"}),
    ("tcim_rowenc", {"A": "A", "B": "A", "SEL": "A", "LP": "Y", "LN": "Y", "VMID": "Y"}),
])
def test_unknown_cell_is_refused(sizes, cell, pins):
    block = Block("tcim_garbled", "a gate that no row holds", ("A", "Y", "VDD", "VSS"), ((Gate("G", cell, pins),),),
                  {"A": "bottom", "Y": "top"})
    with pytest.raises(CellError):
        stdcells.draw(block, sizes)


@pytest.mark.parametrize("lost", ["kit_lef", "kit_gds"])
def test_missing_kit_files_are_refused(sizes, monkeypatch, tmp_path, lost):
    monkeypatch.setattr(stdcell, lost, lambda: tmp_path / "missing")
    with pytest.raises(CellError, match="missing"):
        stdcells.draw(BLOCKS["tcim_rowdec8"], sizes)
