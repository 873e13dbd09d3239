# ----------------------------------------------------------------------
# cli.py  command line of alrit
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ROOT, benches, config, netlist


ROW_LOADS = (9, 17)         # one-row arrays, the row load of the 8x8 and 16x16 encoder benches


def build(args):
    """Every netlist and layout from the committed sizes."""
    spec = config.read_spec(args.spec)
    sizes = config.read_sizes(args.sizes)
    encoder = config.read_rowenc(args.sizes)
    from .layout import array, bitcell, export, rowenc, rowslice
    from .layout.draw import HEIGHT, LayoutError

    cells = args.cells
    netlist.bitcell(sizes, cells / "tcim_bitcell.spice", sizes_path=_shown(args.sizes))
    netlist.array(cells / "tcim_bitcell_2x2.spice", 2, 2, array.ports())
    for columns in ROW_LOADS:
        netlist.array(cells / f"tcim_bitcell_1x{columns}.spice", 1, columns, array.ports(1, columns))
    netlist.rowenc(encoder, cells / "tcim_rowenc.spice", sizes_path=_shown(args.sizes))
    netlist.rowslice(cells / "tcim_rowslice.spice", 2, 2, rowslice.ports())
    print(f"wrote the netlists in {_shown(cells)}")
    for bench in (benches.truth, benches.edge, benches.rowcurrent):
        bench(spec, args.benches / f"{bench.__name__}.sp")
    print(f"wrote truth.sp, edge.sp and rowcurrent.sp in {_shown(args.benches)}")
    if args.netlists_only:
        return
    gds = args.out / "gds"
    try:
        cell = bitcell.draw(sizes)
        export.write_gds(cell[0], gds / "tcim_bitcell.gds")
        print(f"wrote {_shown(gds / 'tcim_bitcell.gds')} ({cell[1].width / 1000:.2f} x {HEIGHT / 1000:.2f} um)")
        design, part = array.draw(sizes)
        export.write_gds(design, gds / "tcim_bitcell_2x2.gds", parts=[part])
        for columns in ROW_LOADS:
            design, part = array.draw(sizes, 1, columns, driven=True)
            export.write_gds(design, gds / f"{design.name}.gds", parts=[part])
        row = rowenc.draw(encoder, sizes)
        export.write_gds(row[0], gds / "tcim_rowenc.gds")
        print(f"wrote {_shown(gds / 'tcim_rowenc.gds')} ({row[1].width / 1000:.2f} x {HEIGHT / 1000:.2f} um)")
        design, parts = rowslice.draw(cell, row)
        export.write_gds(design, gds / "tcim_rowslice.gds", parts=parts)
        print(f"wrote the arrays and tcim_rowslice.gds in {_shown(gds)}")
    except LayoutError as error:
        raise config.ConfigError(f"{_shown(args.sizes)}: {error}") from None


def firstcut(args):
    """The equations' sizes of the read port and the encoder's level devices, against the committed ones."""
    from . import equations, fit

    spec = config.read_spec(args.spec)
    sizes = config.read_sizes(args.sizes)
    encoder = config.read_rowenc(args.sizes)
    try:
        port = equations.read_port(spec)
        print(f"read port   {port.width_um:.2f}/{port.length_um:.2f} um at {port.corner}: weak stack "
              f"{port.weak_v:.3f} V, nominal {port.nominal_v:.3f} V, C_RBL {port.c_rbl_ff:.1f} fF; "
              f"committed RS {sizes['rs'].w_um:.2f}/{sizes['rs'].l_um:.2f} um")
        for level in ("mid", "vss", "vdd"):
            size = encoder[f"level_{level}"]
            path = equations.level_path(spec, level, size.finger_um, sizes["rs"].w_um, sizes["rs"].l_um)
            print(f"level {level:<4}  {path.fingers} x {size.finger_um:.2f} um at {path.corner}: "
                  f"{path.path_ohm:.0f} of {path.budget_ohm:.0f} ohm; committed {size.ng} x {size.finger_um:.2f} um")
    except (equations.SizingError, fit.FitError) as error:
        raise config.ConfigError(str(error)) from None


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alrit", description="Sizing tool and generator of the ternary CIM SRAM")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="netlists and layouts from the committed sizes")
    make.add_argument("--spec", type=Path, default=ROOT / "specs/tcim.toml")
    make.add_argument("--sizes", type=Path, default=ROOT / "sizes/tcim.toml")
    make.add_argument("--cells", type=Path, default=ROOT / "cells")
    make.add_argument("--out", type=Path, default=ROOT / "build")
    make.add_argument("--benches", type=Path, default=ROOT / "benches")
    make.add_argument("--netlists-only", action="store_true")
    make.set_defaults(run=build)
    first = commands.add_parser("firstcut", help="equations' sizes of the read port and the row encoder")
    first.add_argument("--spec", type=Path, default=ROOT / "specs/tcim.toml")
    first.add_argument("--sizes", type=Path, default=ROOT / "sizes/tcim.toml")
    first.set_defaults(run=firstcut)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (config.ConfigError, OSError) as error:
        print(f"alrit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
