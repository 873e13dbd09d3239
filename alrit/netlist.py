# ----------------------------------------------------------------------
# netlist.py  SPICE netlists from jinja2 templates
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

from . import ROOT, column, rowenc as encoder


def um(value):
    """A length in micrometres as ngspice reads it."""
    return f"{value:.3f}u"


def render_text(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(um=um, **values)


def render(template, out, **values):
    text = render_text(template, **values)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


def bitcell(sizes, out, sizes_path="sizes/tcim.toml"):
    return render("tcim_bitcell.spice.j2", out, sizes_path=sizes_path, **sizes)


def array(out, rows, columns, ports):
    return render("tcim_bitcell_array.spice.j2", out, name=f"tcim_bitcell_{rows}x{columns}", rows=rows, columns=columns, ports=ports)


def rowenc(sizes, out, sizes_path="sizes/tcim.toml"):
    return render("tcim_rowenc.spice.j2", out, sizes_path=sizes_path, sizes=sizes,
                  devices=encoder.DEVICES, ports=encoder.PORTS)


def rowslice(out, rows, columns, ports):
    """Encoder rows with their bitcells; each encoder's select and row lines take the row's number."""
    numbered = ("SEL", "LP", "LN")
    encoders = [[f"{port}{row}" if port in numbered else port for port in encoder.PORTS] for row in range(rows)]
    return render("tcim_rowslice.spice.j2", out, name="tcim_rowslice", rows=rows, columns=columns, ports=ports,
                  encoders=encoders)


TITLES = {
    "tcim_precharge":    "RBL precharge",
    "tcim_cmp_high":     "NMOS-input StrongARM comparator for VH, with its latch",
    "tcim_cmp_low":      "PMOS-input StrongARM comparator for VL, with its latch",
    "tcim_write_driver": "tri-state BL and BLB driver",
}


def periphery(cell, sizes, out, sizes_path="sizes/tcim.toml"):
    """One cell of the column periphery; sizes is {table: {device: Size}}."""
    return render("tcim_periphery.spice.j2", out, cell=cell, sizes=sizes[cell.table], title=TITLES[cell.name],
                  sizes_path=sizes_path)


def reference(cell, sizes, out, resistors=(), resistor_table="ladder_string", sizes_path="sizes/tcim.toml"):
    """The ladder or the regulator with its rppd units; sizes is the result of config.read_reference."""
    titles = {"tcim_ladder": "rppd threshold ladder with the VH and VL selectors and their decoupling",
              "tcim_vmid": "VMID sink regulator with its decoupling"}
    return render("tcim_reference.spice.j2", out, cell=cell, sizes=sizes[cell.table], resistors=resistors,
                  unit=sizes[resistor_table]["unit"], title=titles[cell.name], sizes_path=sizes_path)


def column_cell(out):
    return render("tcim_column.spice.j2", out, ports=column.COLUMN_PORTS, cells=column.COLUMN_ORDER)
