# ----------------------------------------------------------------------
# cli.py  command line of alrit
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import ROOT, benches, column, config, logicbenches, netlist, reference, refbenches, spice, stdcell


ROW_LOADS = (9, 17)         # one-row arrays, the row load of the 8x8 and 16x16 encoder benches
COLUMN_ROWS = 16            # one-column array of the column bench


def logic_blocks():
    """Decoders, sense enables and controls of the 8x8 and the 16x16."""
    from . import control, rowdec, sae
    return [rowdec.block(3), rowdec.block(4), sae.block(9), sae.block(17), control.block(3, 8),
            control.block(4, 16)]


def build(args):
    """Every netlist and layout from the committed sizes."""
    spec = config.read_spec(args.spec)
    sizes = config.read_sizes(args.sizes)
    encoder = config.read_rowenc(args.sizes)
    periphery_sizes = config.read_column(args.sizes)
    from .layout import array, bitcell, export, periphery, rowenc, rowslice
    from .layout.draw import HEIGHT, LayoutError

    cells = args.cells
    netlist.bitcell(sizes, cells / "tcim_bitcell.spice", sizes_path=_shown(args.sizes))
    netlist.array(cells / "tcim_bitcell_2x2.spice", 2, 2, array.ports())
    for columns in ROW_LOADS:
        netlist.array(cells / f"tcim_bitcell_1x{columns}.spice", 1, columns, array.ports(1, columns))
    netlist.array(cells / f"tcim_bitcell_{COLUMN_ROWS}x1.spice", COLUMN_ROWS, 1, array.ports(COLUMN_ROWS, 1))
    netlist.rowenc(encoder, cells / "tcim_rowenc.spice", sizes_path=_shown(args.sizes))
    netlist.rowslice(cells / "tcim_rowslice.spice", 2, 2, rowslice.ports())
    for part in column.CELLS:
        netlist.periphery(part, periphery_sizes, cells / f"{part.name}.spice", sizes_path=_shown(args.sizes))
    netlist.column_cell(cells / "tcim_column.spice")
    reference_sizes = config.read_reference(args.sizes)
    try:
        ladder, string = reference.ladder(spec, reference_sizes["decoupling"])
    except ValueError as error:
        raise config.ConfigError(f"{_shown(args.spec)}: {error}") from None
    counts = reference_sizes["decoupling"]
    regulator, bias = reference.vmid(counts, counts["bias_units"])
    netlist.reference(ladder, reference_sizes, cells / "tcim_ladder.spice", string, "ladder_string",
                      sizes_path=_shown(args.sizes))
    netlist.reference(regulator, reference_sizes, cells / "tcim_vmid.spice", bias, "vmid_bias",
                      sizes_path=_shown(args.sizes))
    netlist.render("tcim_column_2x.spice.j2", cells / "tcim_column_2x.spice", name="tcim_column_2x", columns=2,
                   ports=periphery.column_ports(2), column_ports=column.COLUMN_PORTS, shared=periphery.SHARED)
    for block in logic_blocks():
        source = f"alrit/{block.name.rstrip('0123456789')[5:]}.py"
        (cells / f"{block.name}.spice").write_text(stdcell.spice(block, source, cells))
    print(f"wrote the netlists in {_shown(cells)}")
    rendered = (benches.truth, benches.edge, benches.rowcurrent, benches.offset, benches.comparator, benches.column,
                *refbenches.RENDERED, *logicbenches.RENDERED)
    for bench in rendered:
        bench(spec, args.benches / f"{bench.__name__}.sp")
    print(f"wrote {', '.join(bench.__name__ + '.sp' for bench in rendered)} in {_shown(args.benches)}")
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
        design, part = array.draw(sizes, COLUMN_ROWS, 1, driven=True, sensed=True)
        export.write_gds(design, gds / f"{design.name}.gds", parts=[part])
        row = rowenc.draw(encoder, sizes)
        export.write_gds(row[0], gds / "tcim_rowenc.gds")
        print(f"wrote {_shown(gds / 'tcim_rowenc.gds')} ({row[1].width / 1000:.2f} x {HEIGHT / 1000:.2f} um)")
        design, parts = rowslice.draw(cell, row)
        export.write_gds(design, gds / "tcim_rowslice.gds", parts=parts)
        print(f"wrote the arrays and tcim_rowslice.gds in {_shown(gds)}")
        for name, (design, parts) in periphery.draw(periphery_sizes, sizes).items():
            export.write_gds(design, gds / f"{name}.gds", parts=parts)
        print(f"wrote the column periphery in {_shown(gds)}")
        from .layout import ladder as ladder_layout, vmid as vmid_layout
        design, parts = ladder_layout.draw(ladder, string, reference_sizes)
        export.write_gds(design, gds / "tcim_ladder.gds", parts=parts)
        design, parts = vmid_layout.draw(regulator, bias, reference_sizes)
        export.write_gds(design, gds / "tcim_vmid.gds", parts=parts)
        print(f"wrote tcim_ladder.gds and tcim_vmid.gds in {_shown(gds)}")
        from .layout import stdcells
        for block in logic_blocks():
            layout, drawn = stdcells.draw(block, sizes)
            path = stdcells.write_gds(layout, gds / f"{block.name}.gds")
            print(f"wrote {_shown(path)} ({drawn.width / 1000:.2f} x {drawn.height / 1000:.2f} um)")
    except LayoutError as error:
        raise config.ConfigError(f"{_shown(args.sizes)}: {error}") from None
    except stdcell.CellError as error:
        raise config.ConfigError(str(error)) from None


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
        for pair in equations.comparator_pairs(spec, sizes, config.read_column(args.sizes)):
            print(f"cmp {pair.side:<5}  {pair.kind} pair, window {pair.window_mv:.0f} mV: sigma budget "
                  f"{pair.sigma_budget_mv:.1f} mV, least W L {pair.least_wl_um2:.3f} um2; committed pair "
                  f"{pair.sigma_mv:.1f} mV")
        columns = int(spec["row"]["columns"])
        found = equations.decoupling(spec, columns)
        counts = config.read_reference(args.sizes)["decoupling"]
        print(f"thresholds  {columns} x {spec['reference']['kickback_fc']:g} fC on half a step: {found.c_pf:.2f} pF "
              f"each; a 2 ns tap needs {found.string_ua:.0f} uA; at {equations.STRING_LIMIT_UA:.0f} uA tau "
              f"{found.tau_ns:.1f} ns, wait {found.wait_ns:.0f} ns; committed {counts['cap_vh']} and "
              f"{counts['cap_vl']} units")
    except (equations.SizingError, fit.FitError, ValueError) as error:
        raise config.ConfigError(str(error)) from None


def energy(args):
    """Each comparator's energy per decision from the bench against a C V squared count."""
    from . import energy as counting

    spec = config.read_spec(args.spec)
    header = f".lib {spice.kit_models()}/cornerMOSlv.lib mos_tt\n.temp 27\n{spice.SEED_LINE}"
    try:
        results = counting.compare(args.netlists, args.benches / "comparator.sp", args.out, header,
                                   spec["supply"]["vdd_v"])
    except (counting.EnergyError, spice.SpiceError) as error:
        raise config.ConfigError(str(error)) from None
    for side, (bench, counted, nodes) in results.items():
        largest = ", ".join(f"{node} {value:.2f}" for node, value in sorted(nodes.items(), key=lambda item: -item[1])[:4])
        print(f"{side:<5} bench {bench:5.1f} fJ   count {counted:5.1f} fJ ({counted / bench:.0%})   fF: {largest}")


CROSSING_RUNS = {
    "comparator": (benches.comparator, ("tcim_cmp_high", "tcim_cmp_low"),
                   ("decision_high_ps", "decision_low_ps", "kickback_fc", "energy_high_fj", "energy_low_fj")),
    "offset":     (benches.offset, ("tcim_cmp_high", "tcim_cmp_low"), ("offset_high_mv", "offset_low_mv")),
    "column":     (benches.column, ("tcim_bitcell_16x1", "tcim_column", "tcim_precharge", "tcim_cmp_high",
                                    "tcim_cmp_low", "tcim_write_driver", "tcim_ladder", "tcim_vmid"),
                   ("write_errors", "errors", "margin_mv", "latch_pct", "p_m1", "p_m0", "p_p1", "n_m1", "n_m0",
                    "n_p1")),
    "ladder":     (refbenches.ladder, ("tcim_ladder",), ("error_mv", "step_mv", "current_ua", "vref_error_mv")),
    "settle":     (refbenches.settle, ("tcim_ladder",), ("settle_ns", "h_up_ns", "h_down_ns", "l_up_ns",
                                                          "l_down_ns", "tail_mv")),
    "vmid_load":  (refbenches.vmid_load, ("tcim_ladder", "tcim_vmid"), ("rise_mv", "first_mv", "set_error_mv",
                                                                        "sensed_pc", "read_pc")),
    "sae":        (logicbenches.sae, ("tcim_sae8", "tcim_sae16", "tcim_bitcell_16x1", "tcim_column"),
                   ("step_ps", "cover_ps", "dev_ps", "d0_16_ps", "d7_16_ps", "range_16_ps")),
    "cycle":      (logicbenches.cycle, ("tcim_control8", "tcim_rowdec8", "tcim_sae8", "tcim_rowenc",
                                        "tcim_bitcell_1x9", "tcim_column"),
                   ("errors", "spacing_ps", "write_ready_ns", "read_ready_ns", "read_write_ready_ns")),
}


def crossing(args):
    """Benches on the extracted netlists at one process, temperature, resistor corner and supply."""
    spec = config.read_spec(args.spec)

    # The ladder's taps are fractions of the supply, so the thresholds, VMID and the step follow it
    scale = args.vdd / spec["supply"]["vdd_v"]
    spec["supply"]["vdd_v"] = args.vdd
    for table, key in (("read", "vh_v"), ("read", "vl_v"), ("read", "vmid_v"), ("reference", "vh_low_v"),
                       ("reference", "vl_low_v"), ("reference", "step_mv")):
        spec[table][key] *= scale
    folder = args.out / f"{args.process}_{args.temp:g}_{args.res}_{args.vdd:g}"
    models = spice.kit_models()
    header = [f".lib {models}/cornerMOSlv.lib mos_{args.process}", f".lib {models}/cornerRES.lib res_{args.res}",
              f".temp {args.temp:g}", spice.SEED_LINE]
    failed = []
    for name in args.benches:
        render, cells, shown = CROSSING_RUNS[name]
        try:
            deck = render(spec, folder / f"{name}_deck.sp")
        except ValueError as error:
            raise config.ConfigError(f"{name} at {args.vdd:g} V: {error}") from None
        title, _, rest = deck.partition("\n")

        # An extracted block names a subcell's inner nets with the instance joined by an underscore
        rest = re.sub(r"\b(x[a-z]+)\.(x\w+)\.(\w+)\b", r"\1.\2_\3", rest)
        includes = []
        for cell in cells:
            path = args.netlists / f"{cell}.spice"
            if not path.is_file():
                raise config.ConfigError(f"{path}: no such netlist; run signoff first")
            includes.append(f".include {path}")
        try:
            figures = spice.run(folder / name, name, "\n".join([title, *header, *includes, rest]))
        except spice.SpiceError:
            failed.append(name)
            print(f"{name:<10} failed; see {_shown(folder / name / (name + '.sp'))} and its run")
            continue
        for key in shown:
            print(f"{name:<10} {key:<15} {figures[key]:.4g}")
    if failed:
        raise config.ConfigError(f"{', '.join(failed)} failed at {args.process}, {args.temp:g} C, res {args.res}, "
                                 f"{args.vdd:g} V")


def solvers(args):
    """Each bench at one corner on KLU and on the default solver, from the folders of a signoff run."""
    from . import solvers as comparison

    corners = {"*": args.corner}
    for item in args.at:
        bench, sign, corner = item.partition("=")
        if not sign or not bench or not corner:
            raise config.ConfigError(f"--at {item}: expected BENCH=CORNER")
        corners[bench] = corner
    try:
        if args.reference:
            if len(args.benches) != 1:
                raise config.ConfigError("--reference compares one bench at a time")
            comparison.steps(args.config, args.spec, args.runs, args.benches[0], args.reference,
                             args.corners.split(","), args.out, args.table, args.jobs)
        else:
            comparison.run(args.config, args.spec, args.runs, corners, args.out, args.table, args.benches, args.jobs)
    except comparison.SolverError as error:
        raise config.ConfigError(str(error)) from None


def runtimes(args):
    """Seconds that each bench of a signoff run took, summed over its runs, largest first."""
    from . import solvers as comparison

    try:
        found = comparison.bench_seconds(args.runs / "spec")
    except comparison.SolverError as error:
        raise config.ConfigError(str(error)) from None
    for name, (count, seconds) in found.items():
        print(f"{name:<11} {count:3d} runs {seconds:8.1f} s")
    print(f"{'total':<11} {sum(count for count, _ in found.values()):3d} runs "
          f"{sum(seconds for _, seconds in found.values()):8.1f} s")


def comparators(args):
    """The comparator designs on the comparator and offset benches at every corner and over samples."""
    from . import comparators as candidates

    try:
        if args.rows:
            rows = candidates.read_csv(args.rows)
        else:
            rows = candidates.study(ROOT, args.out, args.samples, args.jobs)
            candidates.write_csv(rows, args.out / "comparators.csv")
        text = candidates.tables(rows)
    except candidates.StudyError as error:
        raise config.ConfigError(str(error)) from None
    failed = sorted({(row[0], row[1], row[2], row[3], row[6]) for row in rows if row[6]})
    for design, bench, corner, seed, reason in failed:
        print(f"failed: {design} {bench} at {corner} seed {seed}: {reason}")
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text, end="")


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
    count = commands.add_parser("energy", help="comparator energy at tt against a C V squared count")
    count.add_argument("--spec", type=Path, default=ROOT / "specs/tcim.toml")
    count.add_argument("--netlists", type=Path, default=ROOT / "build/signoff/tcim_cell/netlists")
    count.add_argument("--benches", type=Path, default=ROOT / "benches")
    count.add_argument("--out", type=Path, default=ROOT / "build/energy")
    count.set_defaults(run=energy)
    cross = commands.add_parser("crossing", help="benches on the extracted netlists at a corner crossing")
    cross.add_argument("--process", choices=config.PROCESSES, required=True)
    cross.add_argument("--temp", type=float, required=True)
    cross.add_argument("--vdd", type=float, required=True)
    cross.add_argument("--res", choices=("typ", "bcs", "wcs"), default="typ", help="corner of the kit's resistors")
    cross.add_argument("--benches", nargs="+", choices=sorted(CROSSING_RUNS), default=["comparator", "column"])
    cross.add_argument("--spec", type=Path, default=ROOT / "specs/tcim.toml")
    cross.add_argument("--netlists", type=Path, default=ROOT / "build/signoff/tcim_cell/netlists")
    cross.add_argument("--out", type=Path, default=ROOT / "build/crossing")
    cross.set_defaults(run=crossing)
    solver = commands.add_parser("solvers", help="bench figures on KLU against the default solver, or "
                                                 "against a reference transient")
    solver.add_argument("benches", nargs="*", help="benches to compare; all of the configuration by default")
    solver.add_argument("--config", default="signoff/tcim_cell.toml")
    solver.add_argument("--corner", default="ss_cold")
    solver.add_argument("--at", action="append", default=[], metavar="BENCH=CORNER",
                        help="another corner for one bench")
    solver.add_argument("--reference", metavar="TRAN",
                        help="arguments of a reference transient, run against the committed one on KLU")
    solver.add_argument("--corners", default="tt,ss_cold,ff_hot,sf_cold,fs_hot",
                        help="corners of the reference comparison")
    solver.add_argument("--jobs", type=int, default=1, help="runs at a time, one thread each")
    solver.add_argument("--spec", type=Path, default=ROOT / "specs/tcim.toml")
    solver.add_argument("--runs", type=Path, default=ROOT / "build/signoff/tcim_cell",
                        help="folder of the signoff run whose decks are run again")
    solver.add_argument("--out", type=Path, default=ROOT / "build/solvers")
    solver.add_argument("--table", type=Path, default=ROOT / "build/solvers/solvers.csv")
    solver.set_defaults(run=solvers)
    study = commands.add_parser("comparators", help="comparator designs on the comparator and offset benches")
    study.add_argument("--samples", type=int, default=16, help="mismatch samples at tt, seeds 1 to N")
    study.add_argument("--jobs", type=int, default=1, help="runs at a time, one thread each")
    study.add_argument("--out", type=Path, default=ROOT / "build/comparators")
    study.add_argument("--table", type=Path, default=ROOT / "build/comparators/comparators.md")
    study.add_argument("--rows", type=Path, help="tables from the CSV of an earlier run, with no simulation")
    study.set_defaults(run=comparators)
    cost = commands.add_parser("runtimes", help="seconds of each bench in a signoff run, largest first")
    cost.add_argument("--runs", type=Path, default=ROOT / "build/signoff/tcim_cell")
    cost.set_defaults(run=runtimes)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (config.ConfigError, OSError) as error:
        print(f"alrit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
