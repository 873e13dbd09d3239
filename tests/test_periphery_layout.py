# ----------------------------------------------------------------------
# test_periphery_layout.py  column periphery rows and the column
# ----------------------------------------------------------------------
# These tests draw the kit's PCells, so PDK_ROOT must name the kit.

import dataclasses

import klayout.db as db
import pytest

from alrit import ROOT, column
from alrit.config import read_column, read_sizes
from alrit.layout import bitcell, periphery
from alrit.layout.draw import MX_SPACE, LayoutError
from alrit.layout.export import write_gds

from .views import labels, region, texts
from alrit.layout.route import spacing_errors

SIZES = ROOT / "sizes/tcim.toml"
BOUNDARY = (189, 4)
LAYERS = {"Metal1": 8, "Metal3": 30, "Metal4": 50}
ROWS = [cell.name for cell in column.CELLS]


@pytest.fixture(scope="module")
def drawn():
    return periphery.rows(read_column(SIZES), read_sizes(SIZES))


@pytest.fixture(scope="module")
def built(drawn, tmp_path_factory):
    """{name: (layout, top cell)} of every row, the column and the pair, written and read back."""
    folder = tmp_path_factory.mktemp("periphery")
    designs = {name: (design, []) for name, (design, _) in drawn.items()}
    designs.update(periphery.columns(drawn, read_sizes(SIZES)))
    found = {}
    for name, (design, parts) in designs.items():
        write_gds(design, folder / f"{name}.gds", parts=parts)
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        found[name] = layout, layout.top_cells()[0]
    return found


def cell_plan():
    return bitcell.plan(read_sizes(SIZES))


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ROWS)
def test_row_follows_its_table(drawn, built, name):
    _, plan = drawn[name]
    _, cell = built[name]

    periphery.check(cell, plan, read_column(SIZES)[plan.cell.table])


@pytest.mark.parametrize("name", ROWS)
def test_row_as_tall_as_the_column_is_wide(built, name):
    layout, cell = built[name]

    assert region(layout, cell, *BOUNDARY).bbox().height() == cell_plan().width


@pytest.mark.parametrize("name", ROWS)
def test_row_ports_labelled(built, name):
    layout, cell = built[name]
    ports = next(each.ports for each in column.CELLS if each.name == name)

    assert texts(layout, cell) == sorted(ports)


@pytest.mark.parametrize("name", ["tcim_cmp_high", "tcim_cmp_low"])
def test_comparator_sides_placed_as_mirror_images(drawn, name):
    plan = drawn[name][1]
    devices = periphery.placed(plan)

    axes = {device.x + devices[periphery.partner(each)].x + device.shape.extent
            for each, device in devices.items() if each in periphery.MIRROR or each[:2] in periphery.MIRROR}

    assert axes == {plan.x["twice"]}


@pytest.mark.parametrize("name, clock", [("tcim_cmp_high", "SAE"), ("tcim_cmp_low", "SAEB")])
def test_comparator_pairs_and_clock_wired_as_mirror_images(drawn, name, clock):
    q = name.rsplit("_", 1)[1][0].upper()
    assert {"D1", "D2", "X2", f"Q{q}", f"Q{q}B", "T", clock} <= set(drawn[name][1].mirrored)


@pytest.mark.parametrize("name", ["tcim_cmp_high", "tcim_cmp_low"])
def test_comparator_clock_contacts_the_tail_gate_on_the_axis(drawn, built, name):
    layout, cell = built[name]
    plan = drawn[name][1]
    tail = periphery.placed(plan)[periphery.CENTRE]
    left, right = tail.gates[0][0], tail.gates[-1][2]

    # A tail of several fingers takes its gate contact on the poly that joins them
    contacts = region(layout, cell, 6) & region(layout, cell, 5) - region(layout, cell, 1)
    over = [box.bbox() for box in contacts.each() if left <= box.bbox().center().x <= right]

    assert [2 * box.center().x for box in over] == [plan.x["twice"]]


def test_size_that_cannot_fit_is_refused_naming_the_device():
    sizes = read_column(SIZES)["cmp_high"]
    sizes["input"] = dataclasses.replace(sizes["input"], w_um=2 * sizes["input"].w_um)
    through = periphery.through_tracks(cell_plan().width, read_sizes(SIZES))

    with pytest.raises(LayoutError, match=r"M[12] \(input\).*ng = \d+ or more"):
        periphery.plan(column.CMP_HIGH, sizes, cell_plan().width, through)


# ----------------------------------------------------------------------
# Column and pair
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [("tcim_column", 1), ("tcim_column_2x", 2)])
def test_column_as_wide_as_the_bitcells(built, name, count):
    layout, cell = built[name]

    assert region(layout, cell, *BOUNDARY).bbox().width() == count * cell_plan().width


@pytest.mark.parametrize("name, count", [("tcim_column", 1), ("tcim_column_2x", 2)])
def test_column_ports_labelled(built, name, count):
    layout, cell = built[name]

    assert texts(layout, cell) == sorted(periphery.column_ports(count))


def test_bitline_pins_on_the_bitcell_columns(built):
    layout, cell = built["tcim_column_2x"]
    found, plan = labels(layout, cell, LAYERS["Metal4"]), cell_plan()
    top = cell.bbox().top

    for index in range(2):
        for net, key in periphery.FROM_TOP.items():
            (box,) = found[f"{net}{index}"]
            assert box.center().x == index * plan.width + plan.x[key]
            assert (box.width(), box.top) == (200, top)


def test_shared_nets_cross_the_column(built):
    layout, cell = built["tcim_column"]
    found = labels(layout, cell, LAYERS["Metal4"])

    for net in (*periphery.CROSSING, "VDD", "VSS"):
        (box,) = found[net]
        assert (box.left, box.right) == (0, cell_plan().width)


def test_column_nets_leave_at_the_foot(built):
    layout, cell = built["tcim_column"]
    found = labels(layout, cell, LAYERS["Metal3"])

    for net in periphery.FROM_BOTTOM:
        (box,) = found[net]
        assert box.bottom == 0


@pytest.mark.parametrize("name", ["tcim_column", "tcim_column_2x"])
def test_abutted_rows_and_columns_keep_their_spacings(built, name):
    _, cell = built[name]

    assert spacing_errors(cell) == []


@pytest.mark.parametrize("name", [*ROWS, "tcim_column"])
def test_only_crossing_lines_come_near_the_column_edges(built, name):
    """Metal4 keeps half its spacing to the column's left and right edges but for lines that meet both
    edges at the same heights and widths, so that the column abuts a copy of itself whatever the other
    copy draws near the edge. The abutted pair shows only the shapes that happen to face each other."""
    layout, cell = built[name]
    metal, boundary = region(layout, cell, LAYERS["Metal4"]), region(layout, cell, *BOUNDARY).bbox()
    if name in ROWS:
        turn = db.Trans(db.Trans.R270)
        metal, boundary = metal.transformed(turn), boundary.transformed(turn)
    half = MX_SPACE // 2
    left = metal & db.Region(db.Box(boundary.left, boundary.bottom, boundary.left + half, boundary.top))
    right = metal & db.Region(db.Box(boundary.right - half, boundary.bottom, boundary.right, boundary.top))

    assert [piece.bbox() for piece in left.each() if piece.bbox().width() != half] == []
    assert (left.moved(boundary.width() - half, 0) ^ right).is_empty()
