# ----------------------------------------------------------------------
# test_rowenc_layout.py  row encoder, slice and row arrays
# ----------------------------------------------------------------------
# These tests draw the kit's PCells, so PDK_ROOT must name the kit.

import dataclasses

import klayout.db as db
import pytest

from alrit import ROOT
from alrit import rowenc as encoder
from alrit.config import read_rowenc, read_sizes
from alrit.layout import array, bitcell, kit, route, rowenc, rowslice
from alrit.layout.draw import ACT_SPACE, HEIGHT, RAIL, LayoutError
from alrit.layout.export import write_gds

from .views import labels, region, texts

SIZES = ROOT / "sizes/tcim.toml"
PORTS = {"A": 50, "B": 50, "VMID": 50, "SEL": 10, "LP": 30, "LN": 30, "VDD": 8, "VSS": 8}
BOUNDARY = (189, 4)


@pytest.fixture(scope="module")
def drawn():
    return rowenc.draw(read_rowenc(SIZES), read_sizes(SIZES))


@pytest.fixture(scope="module")
def built(drawn, tmp_path_factory):
    """Plan of the encoder, its GDS read back and its top cell."""
    path = tmp_path_factory.mktemp("rowenc") / "tcim_rowenc.gds"
    write_gds(drawn[0], path)
    layout = db.Layout()
    layout.read(str(path))
    return drawn[1], layout, layout.top_cells()[0]


def cell_tracks():
    return bitcell.plan(read_sizes(SIZES)).y


# ----------------------------------------------------------------------
# Row form
# ----------------------------------------------------------------------

def test_height_and_rails(built):
    plan, layout, cell = built

    assert region(layout, cell, *BOUNDARY).bbox() == db.Box(0, 0, plan.width, HEIGHT)
    assert labels(layout, cell, 8)["VSS"] == [db.Box(0, -RAIL, plan.width, RAIL)]
    assert labels(layout, cell, 8)["VDD"] == [db.Box(0, HEIGHT - RAIL, plan.width, HEIGHT + RAIL)]


@pytest.mark.parametrize("port", list(PORTS))
def test_port_labelled_on_its_layer(built, port):
    _, layout, cell = built

    found = labels(layout, cell, PORTS[port])

    assert len(found.get(port, [])) == 1


def test_no_other_labels(built):
    _, layout, cell = built

    assert texts(layout, cell) == sorted(PORTS)


def test_row_lines_on_the_bitcell_tracks_at_the_right_edge(built):
    plan, layout, cell = built
    found = labels(layout, cell, 30)

    for net in ("LP", "LN"):
        (box,) = found[net]
        assert box.right == plan.width
        assert box.height() == 200
        assert box.center().y == cell_tracks()[net.lower()]


def test_word_line_tracks_free_of_metal3(built):
    plan, layout, cell = built
    metal3 = region(layout, cell, 30)

    for key in ("rwl", "wwl"):
        centre = cell_tracks()[key]
        keep_out = db.Region(db.Box(0, centre - 100 - 210, plan.width, centre + 100 + 210))
        assert (metal3 & keep_out).is_empty(), key


def test_inputs_run_the_full_height(built):
    plan, layout, cell = built
    found = labels(layout, cell, 50)

    for net, least in (("A", 200), ("B", 200), ("VMID", 1500)):
        (box,) = found[net]
        assert (box.bottom, box.top) == (0, HEIGHT)
        assert box.width() >= least


def test_select_reaches_the_left_edge(built):
    _, layout, cell = built

    (box,) = labels(layout, cell, 10)["SEL"]

    assert box.left == 0


def test_metal4_clear_of_the_right_edge(built):
    plan, layout, cell = built

    assert region(layout, cell, 50).bbox().right <= plan.width - 300


# ----------------------------------------------------------------------
# Drawing against the table
# ----------------------------------------------------------------------

def test_drawing_follows_its_table(built):
    plan, _, cell = built

    rowenc.check(cell, plan, read_rowenc(SIZES))


def test_every_device_of_the_table_is_placed(drawn):
    assert sorted(rowenc.placed(drawn[1])) == sorted(device.name for device in encoder.DEVICES)


def test_check_refuses_a_gate_that_the_table_puts_elsewhere(built, monkeypatch):
    plan, _, cell = built
    wrong = [dataclasses.replace(device, gate="MB") if device.name == "RPDPB" else device
             for device in encoder.DEVICES]
    monkeypatch.setattr(encoder, "DEVICES", tuple(wrong))

    with pytest.raises(LayoutError, match=r"gate of RPDPB"):
        rowenc.check(cell, plan, read_rowenc(SIZES))


def test_check_refuses_fingers_that_the_sizes_do_not_have(built):
    plan, _, cell = built
    sizes = read_rowenc(SIZES)
    sizes["ramp_mid_p"] = dataclasses.replace(sizes["ramp_mid_p"], ng=1)

    with pytest.raises(LayoutError, match="RMP has 2 of its 1 fingers"):
        rowenc.check(cell, plan, sizes)


def test_check_finds_nets_broken_in_the_drawing(built, tmp_path):
    plan, layout, cell = built
    path = tmp_path / "broken.gds"
    layout.write(str(path))
    broken = db.Layout()
    broken.read(str(path))
    top = broken.top_cells()[0]
    top.shapes(broken.find_layer(*kit.LAYERS["Via1"])).clear()

    with pytest.raises(LayoutError, match=r"is drawn as \d+ nets"):
        rowenc.check(top, plan, read_rowenc(SIZES))


def test_draw_refuses_a_device_that_it_wires_wrongly(monkeypatch):
    # The generator as it was before it wired every contact column: the third column of the
    # two-finger RMP was left bare, a finger to nowhere that only sign-off LVS then found.
    # The columns are drawn apart, which routes in half the time of the narrow form.
    nets, plan = rowenc.Placed.nets.fget, rowenc.plan
    monkeypatch.setattr(rowenc.Placed, "nets", property(
        lambda device: nets(device) if device.device.size in rowenc.LEVEL_SIZES else nets(device)[:2]))
    monkeypatch.setattr(rowenc, "plan", lambda sizes, cell_sizes, join=True: plan(sizes, cell_sizes, False))

    with pytest.raises(LayoutError, match="differs from its table"):
        rowenc.draw(read_rowenc(SIZES), read_sizes(SIZES))


# ----------------------------------------------------------------------
# Shared diffusions and spacings
# ----------------------------------------------------------------------

# A via landing under a PMOS contact column of its own net, their corners 168 nm apart: the Metal1
# spacing error (M1.b) that the router let through to sign-off in narrow variants of the encoder.
STRIP = rowenc.Shape("Metal1", (19965, 3000, 20125, 3300), "GMB")
BESIDE = rowenc.Shape("Metal1", (19530, 2705, 19820, 2915), "GMB")


def test_drawn_in_the_narrow_form(drawn):
    narrow, wide = (rowenc.plan(read_rowenc(SIZES), read_sizes(SIZES), join) for join in (True, False))

    assert drawn[1].width == narrow.width < wide.width


def test_select_gates_share_their_nmos_diffusion_alone(drawn):
    columns = {column.nmos.device.name: column for column in drawn[1].columns if column.nmos}
    first, second = columns["SMNA"], columns["SMNB"]

    assert second.x - first.x == first.nmos.shape.extent
    assert second.pmos.activ[0] - first.pmos.activ[2] >= ACT_SPACE


def test_drawing_keeps_its_spacings(built):
    _, _, cell = built

    assert route.spacing_errors(cell) == []


def test_router_refuses_metal_of_one_net_corner_to_corner():
    assert route.Shapes([STRIP]).clashes([BESIDE]) is None


def test_spacing_check_finds_metal_corner_to_corner():
    layout = db.Layout()
    cell = layout.create_cell("corner")
    for shape in (STRIP, BESIDE):
        cell.shapes(layout.layer(*kit.LAYERS["Metal1"])).insert(db.Box(*shape.box))

    assert route.spacing_errors(cell) == ["Metal1 closer than 180 nm at (19.892, 2.957) um"]


def test_path_crowding_its_own_via_is_searched_again():
    steps = [("first", route.via(2, 1000, 1130, net="A")), ("second", route.via(2, 1255, 1130, net="A"))]

    assert route.crowded(steps) == "second"


# ----------------------------------------------------------------------
# Sizes that the row can't hold
# ----------------------------------------------------------------------

def test_level_fingers_too_tall_are_refused_naming_the_device():
    sizes = read_rowenc(SIZES)
    sizes["level_mid"] = dataclasses.replace(sizes["level_mid"], ng=16)

    with pytest.raises(LayoutError, match=r"LNM \(level_mid\).*ng = \d+ or more"):
        rowenc.plan(sizes, read_sizes(SIZES))


def test_logic_device_too_wide_is_refused_naming_the_device():
    sizes = read_rowenc(SIZES)
    sizes["ramp_mid_n"] = dataclasses.replace(sizes["ramp_mid_n"], w_um=2.0)

    with pytest.raises(LayoutError, match="RMN"):
        rowenc.plan(sizes, read_sizes(SIZES))


# ----------------------------------------------------------------------
# Slice and row arrays
# ----------------------------------------------------------------------

def test_slice_built(drawn, tmp_path):
    cell = bitcell.draw(read_sizes(SIZES))
    design, parts = rowslice.draw(cell, drawn)
    path = tmp_path / "tcim_rowslice.gds"
    write_gds(design, path, parts=parts)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    assert top.name == "tcim_rowslice"
    assert top.bbox().height() >= 2 * HEIGHT
    assert set(texts(layout, top)) == set(rowslice.ports())


@pytest.mark.parametrize("columns", [9, 17])
def test_row_array_built(columns, tmp_path):
    design, part = array.draw(read_sizes(SIZES), 1, columns, driven=True)
    path = tmp_path / f"{design.name}.gds"
    write_gds(design, path, parts=[part])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = labels(layout, top, 30)

    assert top.name == f"tcim_bitcell_1x{columns}"
    assert texts(layout, top) == sorted(array.ports(1, columns))
    for net in ("LP0", "LN0"):
        (box,) = found[net]
        assert box.left == 0 and box.right < top.bbox().width() // columns
