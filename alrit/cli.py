# ----------------------------------------------------------------------
# cli.py  command line of alrit
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ROOT, config, netlist


def build(args):
    """Every netlist and layout from the committed sizes."""
    config.read_spec(args.spec)
    sizes = config.read_sizes(args.sizes)
    from .layout import array, bitcell, export

    netlist.bitcell(sizes, args.cells / "tcim_bitcell.spice", sizes_path=_shown(args.sizes))
    netlist.array(args.cells / "tcim_bitcell_2x2.spice", 2, 2, array.ports())
    print(f"wrote {_shown(args.cells / 'tcim_bitcell.spice')} and tcim_bitcell_2x2.spice")
    if args.netlists_only:
        return
    try:
        design, plan = bitcell.draw(sizes)
        path = args.out / "gds" / "tcim_bitcell.gds"
        export.write_gds(design, path)
        print(f"wrote {_shown(path)} ({plan.width / 1000:.2f} x {bitcell.HEIGHT / 1000:.2f} um)")
        design, part = array.draw(sizes)
        path = args.out / "gds" / "tcim_bitcell_2x2.gds"
        export.write_gds(design, path, parts=[part])
        print(f"wrote {_shown(path)}")
    except bitcell.LayoutError as error:
        raise config.ConfigError(f"{_shown(args.sizes)}: {error}") from None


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
    make.add_argument("--netlists-only", action="store_true")
    make.set_defaults(run=build)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (config.ConfigError, OSError) as error:
        print(f"alrit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
