# ----------------------------------------------------------------------
# test_layout.py  bitcell plan and GDS export
# ----------------------------------------------------------------------
# These tests draw the kit's PCells, so PDK_ROOT must name the kit.

import math
import tomllib

import klayout.db as db
import pytest

from alrit import ROOT
from alrit.config import Size, read_sizes
from alrit.layout.bitcell import ACT_SPACE, HEIGHT, SITE, TAP, LayoutError, draw, plan
from alrit.layout.export import write_gds

PORTS = "BL BLB RBL WWL RWL LP LN VDD VSS".split()
METALS = (8, 10, 30, 50)
PIN, LABEL = 2, 25
BOUNDARY = (189, 4)
ACTIV, GATPOLY = (1, 0), (5, 0)


def committed_sizes():
    return read_sizes(ROOT / "sizes/tcim.toml")


def long_gates():
    return dict(committed_sizes(), pg=Size(0.15, 0.30))


def read_port(width):
    return dict(committed_sizes(), **{device: Size(width, 0.13) for device in ("rp", "rn", "rs")})


SIZE_SETS = {"committed": committed_sizes, "long_gates": long_gates, "long_read_port": lambda: read_port(0.5) | {
    device: Size(0.5, 0.4) for device in ("rp", "rn", "rs")}}


@pytest.fixture(scope="module", params=list(SIZE_SETS))
def built(request, tmp_path_factory):
    """Name of the size set, plan width and the GDS read back."""
    design, layout_plan = draw(SIZE_SETS[request.param]())
    path = tmp_path_factory.mktemp(request.param) / "tcim_bitcell.gds"
    write_gds(design, path)
    layout = db.Layout()
    layout.read(str(path))
    return request.param, layout_plan.width, layout


def top(layout):
    cells = layout.top_cells()
    assert [cell.name for cell in cells] == ["tcim_bitcell"]
    return cells[0]


def shapes(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    return [] if index is None else list(top(layout).shapes(index).each())


def region(layout, layer, datatype):
    result = db.Region()
    for shape in shapes(layout, layer, datatype):
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            result.insert(shape.polygon)
    return result.merged()


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def test_height_matches_spec():
    with open(ROOT / "specs/tcim.toml", "rb") as stream:
        spec = tomllib.load(stream)

    assert HEIGHT == round(spec["cell"]["height_um"] * 1000)


def test_committed_width_fits_area():
    with open(ROOT / "specs/tcim.toml", "rb") as stream:
        spec = tomllib.load(stream)
    limit = math.floor(spec["cell"]["area_max_um2"] / spec["cell"]["height_um"] * 100) * 10
    assert limit == 5290

    width = plan(committed_sizes()).width

    assert width % SITE == 0
    assert 0 < width <= limit


@pytest.mark.parametrize("name", list(SIZE_SETS))
def test_width_on_site_grid(name):
    assert plan(SIZE_SETS[name]()).width % SITE == 0


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

def test_boundary_is_width_by_height(built):
    _, width, layout = built

    boxes = shapes(layout, *BOUNDARY)

    assert len(boxes) == 1
    assert boxes[0].is_box()
    assert boxes[0].box == db.Box(0, 0, width, HEIGHT)


def test_only_one_cell(built):
    _, _, layout = built

    assert [cell.name for cell in layout.each_cell()] == ["tcim_bitcell"]


@pytest.mark.parametrize("port", PORTS)
def test_port_label_inside_pin(built, port):
    _, _, layout = built
    found = []

    for metal in METALS:
        for text in (shape for shape in shapes(layout, metal, LABEL) if shape.is_text()):
            if text.text_string == port:
                pins = [pin for pin in shapes(layout, metal, PIN) if pin.bbox().contains(text.text_pos)]
                found.append((metal, len(pins)))

    assert len(found) == 1, found
    assert found[0][1] >= 1


def test_label_layers_hold_only_ports(built):
    # the PCells' device names sit on other layers
    _, _, layout = built
    texts = []

    for index in layout.layer_indexes():
        layer_info = layout.get_info(index)
        if layer_info.datatype == LABEL:
            texts += [(layer_info.layer, shape.text_string) for shape in top(layout).shapes(index).each() if shape.is_text()]

    assert sorted(name for _, name in texts) == sorted(PORTS)
    assert all(layer in METALS for layer, _ in texts)


def test_pins_are_only_ports(built):
    _, _, layout = built
    pins = []

    for index in layout.layer_indexes():
        layer_info = layout.get_info(index)
        if layer_info.datatype != PIN:
            continue
        labels = [shape for shape in shapes(layout, layer_info.layer, LABEL) if shape.is_text()]
        for pin in top(layout).shapes(index).each():
            inside = [text.text_string for text in labels if pin.bbox().contains(text.text_pos)]
            pins.append((layer_info.layer, inside))

    assert len(pins) == len(PORTS)
    assert sorted(name for _, inside in pins for name in inside) == sorted(PORTS)
    assert all(len(inside) == 1 for _, inside in pins)


@pytest.mark.parametrize("built", [
    "committed",
    "long_gates",
    "long_read_port",
], indirect=True)
def test_devices_fit_between_taps(built):
    _, _, layout = built
    activ = region(layout, *ACTIV)
    taps = db.Region([polygon for polygon in activ.each() if polygon.bbox().bottom < 0 or polygon.bbox().top > HEIGHT])
    islands = activ - taps
    assert taps.count() == 2
    assert islands.count() > 0

    assert islands.bbox().bottom >= TAP + ACT_SPACE
    assert islands.bbox().top <= HEIGHT - TAP - ACT_SPACE
    assert (region(layout, *GATPOLY) & taps).is_empty()


@pytest.mark.parametrize("width", [0.54, 0.8])
def test_read_port_too_wide_for_the_row_raises(width):
    with pytest.raises(LayoutError, match="do not fit"):
        plan(read_port(width))


def test_widest_read_port_that_fits():
    assert plan(read_port(0.53)).width % SITE == 0
