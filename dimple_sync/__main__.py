# ============================================================================
# __main__.py: command line of the generator
# ============================================================================
import argparse
import glob
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import (area, bench_runs, block, circuit_study, clocked_bench, draw, energy_bench, layout, magic, metastability,
               recipes, size, verilog)
from .cells import CELLS, LOGIC_CELLS
from .characterise import CharacteriseError
from .characterise import jobs, liberty
from . import template as tp
from .template import LIBRARY
from .netlist import NetlistError, read_netlist
from .schematics import SIZING_FILE, SchematicError, xschem_netlist
from .spice import SpiceError


def command_netlist(args):
    os.makedirs(args.out, exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=4) as pool:
            list(pool.map(lambda cell: xschem_netlist(cell, args.schematics, args.out), args.cells or CELLS))
    except SchematicError as error:
        raise SystemExit(f"error: {error}")


def command_layout(args):
    os.makedirs(args.out, exist_ok=True)
    failed = False
    for cell in args.cells or CELLS:
        try:
            netlist = read_netlist(os.path.join(args.netlists, f"{cell}.spice"), cell)
            drawn = draw.draw(cell, recipes.recipe_for(cell, netlist), netlist)
            layout.write_mag(drawn, os.path.join(args.out, f"{cell}.mag"))
            print(f"{cell:32s} {drawn.width / 1000:6.2f} um  {drawn.area_um2:7.4f} um2")
        except (NetlistError, layout.LayoutError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
    if failed:
        raise SystemExit(1)


def command_views(args):
    magic.write_views(args.cells or CELLS, args.mag, args.gds, args.lef, args.work)


def command_site(args):
    with open(args.out, "w") as handle:
        handle.write(magic.SITE_LEF)


def command_area(args):
    try:
        results = area.check(args.cells or CELLS, args.lef, args.limits)
        misses = area.listed_misses(args.pending)
    except area.AreaError as error:
        raise SystemExit(f"error: {error}")
    print(area.report(results, misses))
    unlisted, stale = area.judge(results, misses)
    if stale:
        print(f"error: listed in {args.pending} but met: {', '.join(stale)}", file=sys.stderr)
    if unlisted or stale:
        raise SystemExit(1)


def command_characterise(args):
    cells = args.cells or LOGIC_CELLS
    try:
        areas = {cell: area.lef_area(args.lef.format(cell=cell), cell) for cell in cells}
        results = jobs.run_all(cells, args.corners, args.extracted, args.work, args.jobs)
        os.makedirs(args.lib, exist_ok=True)
        for corner in args.corners:
            path = os.path.join(args.lib, f"{liberty.library_name(LIBRARY, corner)}.lib")
            liberty.write_library(path, LIBRARY, corner, [results[(cell, corner)] for cell in cells], areas,
                                  "python -m dimple_sync characterise")
            print(f"wrote {path}")
    except (CharacteriseError, area.AreaError) as error:
        raise SystemExit(f"error: {error}")


def command_energy_bench(args):
    with open(args.out, "w") as handle:
        handle.write(energy_bench.deck(energy_bench.ENTRIES))
    print(f"wrote {args.out}")
    with open(args.clocked_out, "w") as handle:
        handle.write(clocked_bench.bench_deck())
    print(f"wrote {args.clocked_out}")


def print_figures(run, *arguments):
    try:
        printed = run(*arguments)
    except bench_runs.BenchError as error:
        raise SystemExit(f"error: {error}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


def command_energy(args):
    print_figures(bench_runs.run_energy)


def command_sync_reset(args):
    print_figures(bench_runs.run_reset, args.cells)


def command_verilog(args):
    try:
        for path in verilog.write_models(args.cells or LOGIC_CELLS, args.liberty, args.out):
            print(f"wrote {path}")
    except verilog.VerilogError as error:
        raise SystemExit(f"error: {error}")


def command_platform(args):
    try:
        block.assemble_platform(args.out, args.flow_home, args.own, args.lef, args.lib, args.gds, args.cells or CELLS)
    except (block.BlockError, OSError) as error:
        raise SystemExit(f"error: {error}")
    print(f"wrote {args.out}")


def command_block_cells(args):
    try:
        counts = block.check_netlist(args.netlist, CELLS)
        if args.odb:
            problems = block.compare_counts(counts, *block.routed_cells(args.odb))
            if problems:
                raise block.BlockError("routed block differs from the netlist:\n  " + "\n  ".join(problems))
    except block.BlockError as error:
        raise SystemExit(f"error: {error}")
    for cell, count in sorted(counts.items()):
        print(f"{cell:32s} {count:4d}")


def command_block_report(args):
    results = os.path.join(args.flow, "results", block.PLATFORM, "bridge", "base")
    logs = os.path.join(args.flow, "logs", block.PLATFORM, "bridge", "base")
    try:
        netlist = block.check_netlist(args.netlist, CELLS)
        routed, tree = block.routed_cells(args.odb)
        problems = block.compare_counts(netlist, routed, tree)
        metrics = block.flow_metrics(logs)
        problems += block.cross_check(metrics, routed, args.lef, os.path.join(results, "6_final.def"),
                                      tp.SITE_WIDTH * tp.ROW_HEIGHT / 1e6)
        clock = block.sdc_clock(args.sdc)
        timing = {}
        for corner in ("tt", "ss"):
            liberty_path = glob.glob(os.path.join(args.lib, f"{LIBRARY}__{corner}_*.lib"))
            if len(liberty_path) != 1:
                raise block.BlockError(f"{args.lib}: not one {corner} Liberty")
            text = block.run_sta(args.odb, os.path.join(results, "6_final.spef"), args.sdc, liberty_path[0])
            timing[corner] = block.parse_timing(text, clock)
            with open(liberty_path[0]) as handle:
                problems += [f"{corner}: {problem}"
                             for problem in block.check_stages(timing[corner]["path"]["stages"], handle.read())]
        if problems:
            raise block.BlockError("\n  ".join(["block report refused:"] + problems))
        block.write_report(args.out, args.made_by, metrics, netlist, routed, tree, timing,
                           block.sdc_budget(args.sdc), block.sdc_period(args.sdc))
    except block.BlockError as error:
        raise SystemExit(f"error: {error}")
    print(f"wrote {args.out}")


def command_size(args):
    if args.function == circuit_study.FUNCTION:
        command_circuit_study(args)
        return
    try:
        results, winners = size.run(args.function, os.path.join(args.work, args.function), args.extracted,
                                    args.limits, args.pending, args.lef, args.jobs, args.sizing,
                                    args.schematics, args.made_by)
    except (SpiceError, ValueError) as error:
        raise SystemExit(f"error: {error}")
    for drive, (verdicts, _, _) in results.items():
        winner = winners[drive]
        print(f"{args.function}_{drive}: {len(verdicts)} candidates, winner {winner.candidate.name} "
              f"{winner.energy_fj:.2f} fJ ({winner.energy_ratio:.3f} of the kit), delay "
              f"{winner.delay_ratios['tt']:.3f} tt / {winner.delay_ratios['ss']:.3f} ss")
    print(f"wrote {os.path.join(args.work, args.function + '.rst')} and {args.sizing}")


def command_circuit_study(args):
    try:
        verdicts, winner = circuit_study.run(os.path.join(args.work, args.function), args.extracted, args.limits,
                                             args.jobs, args.made_by)
        paths = circuit_study.write_schematics(winner.choice, args.schematics)
    except (SpiceError, metastability.MetastabilityError, ValueError) as error:
        raise SystemExit(f"error: {error}")
    figures = winner.figures
    area = " (area row missed)" if winner.misses else ""
    print(f"sync2: {len(verdicts)} candidates, winner {winner.choice.tag}{area}: tau {figures.tau('ss') * 1e12:.1f} ps "
          f"at ss ({winner.tau_ratios['ss']:.3f} of two dfrtp_1), MTBF {figures.mtbf_years['ss']:.3g} years at ss, "
          f"{figures.energy_fj:.1f} fJ ({winner.energy_ratio:.3f}), {figures.sites} sites")
    print(f"wrote {os.path.join(args.work, args.function + '.rst')} and {', '.join(str(p) for p in paths)}")


def command_metastability(args):
    try:
        printed = metastability.run_signoff(args.cells)
    except metastability.MetastabilityError as error:
        raise SystemExit(f"error: {error}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


def command_offset(args):
    try:
        result = metastability.offset_run(args.netlist, args.cell, args.corner, args.slave, args.work)
    except metastability.MetastabilityError as error:
        raise SystemExit(f"error: {error}")
    latch = f"first slave, CLK high for {result['pulse'] * 1e12:.1f} ps" if args.slave else "first master"
    print(f"{args.cell} {args.corner}, {latch}: offset-method tau {result['tau'] * 1e12:.2f} ps "
          f"(boundary {result['boundary'] * 1e12:.4f} ps)")
    for distance, delay in result["points"]:
        print(f"  {distance:10.3e} s  {delay * 1e12:9.3f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dimple_sync")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="xschem netlists of the schematics")
    netlist.add_argument("cells", nargs="*")
    netlist.add_argument("--schematics", default="schematics")
    netlist.add_argument("--out", default="build/netlist")
    netlist.set_defaults(run=command_netlist)

    draw = commands.add_parser("layout", help="Magic layouts from netlists and recipes")
    draw.add_argument("cells", nargs="*")
    draw.add_argument("--netlists", default="build/netlist")
    draw.add_argument("--out", default="build/mag")
    draw.set_defaults(run=command_layout)

    views = commands.add_parser("views", help="GDS and LEF through Magic")
    views.add_argument("cells", nargs="*")
    views.add_argument("--mag", default="build/mag")
    views.add_argument("--gds", default="build/gds")
    views.add_argument("--lef", default="build/lef")
    views.add_argument("--work", default="build/magic")
    views.set_defaults(run=command_views)

    site = commands.add_parser("site", help="the site LEF")
    site.add_argument("--out", default="build/lef/sky130_ds_sc_7t.site.lef")
    site.set_defaults(run=command_site)

    areas = commands.add_parser("area", help="LEF areas against the area rows")
    areas.add_argument("cells", nargs="*")
    areas.add_argument("--lef", default="lef/{cell}.lef")
    areas.add_argument("--limits", default="signoff/library.limits.toml")
    areas.add_argument("--pending", default="signoff/pending")
    areas.set_defaults(run=command_area)

    characterise = commands.add_parser("characterise", help="Liberty from ngspice runs on extracted netlists")
    characterise.add_argument("cells", nargs="*")
    characterise.add_argument("--corners", nargs="+", default=["tt", "ss"])
    characterise.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    characterise.add_argument("--extracted", default="build/extracted/{cell}.spice")
    characterise.add_argument("--lef", default="build/lef/{cell}.lef")
    characterise.add_argument("--work", default="build/characterise")
    characterise.add_argument("--lib", default="build/lib")
    characterise.set_defaults(run=command_characterise)

    energy = commands.add_parser("energy-bench", help="the energy bench deck against sky130_fd_sc_hd")
    energy.add_argument("--out", default="benches/energy.sp")
    energy.add_argument("--clocked-out", default="benches/energy_sync2.sp")
    energy.set_defaults(run=command_energy_bench)

    run_energy = commands.add_parser("energy", help="the energy bench, run by signoff")
    run_energy.set_defaults(run=command_energy)

    sync_reset = commands.add_parser("sync-reset", help="supply current of synchronisers in reset, run by signoff")
    sync_reset.add_argument("cells", nargs="+")
    sync_reset.set_defaults(run=command_sync_reset)

    models = commands.add_parser("verilog", help="Verilog models with specify delays from Liberty")
    models.add_argument("cells", nargs="*")
    models.add_argument("--liberty", default=f"build/lib/{LIBRARY}__tt_025C_1v80.lib")
    models.add_argument("--out", default="build/verilog")
    models.set_defaults(run=command_verilog)

    platform = commands.add_parser("platform", help="flow platform of the library in build/platform")
    platform.add_argument("cells", nargs="*")
    platform.add_argument("--out", default="build/platform")
    platform.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    platform.add_argument("--own", default="block/platform")
    platform.add_argument("--lef", default="build/lef")
    platform.add_argument("--lib", default="lib")
    platform.add_argument("--gds", default="build/gds")
    platform.set_defaults(run=command_platform)

    cells = commands.add_parser("block-cells", help="cells of a block netlist, against the routed block")
    cells.add_argument("netlist")
    cells.add_argument("--odb", help="routed database whose cell counts must equal the netlist's")
    cells.set_defaults(run=command_block_cells)

    report = commands.add_parser("block-report", help="figures, clock and worst paths of the routed block")
    report.add_argument("--netlist", default="block/bridge.v")
    report.add_argument("--sdc", default="block/bridge.sdc")
    report.add_argument("--odb", default="build/block/6_final.odb")
    report.add_argument("--flow", default="build/block/flow")
    report.add_argument("--lib", default="build/lib")
    report.add_argument("--lef", default="build/lef/{cell}.lef")
    report.add_argument("--out", default="doc/block.rst")
    report.add_argument("--made-by", required=True, help="the run that made the figures, as the report names it")
    report.set_defaults(run=command_block_report)

    sizing = commands.add_parser("size", help="least-energy sizing study of one function")
    sizing.add_argument("function", choices=size.FUNCTIONS + (circuit_study.FUNCTION,))
    sizing.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    sizing.add_argument("--work", default="build/size")
    sizing.add_argument("--extracted", default="build/extracted/{cell}.spice",
                        help="the kit cells' extracted netlists")
    sizing.add_argument("--limits", default="signoff/library.limits.toml")
    sizing.add_argument("--pending", default="signoff/pending")
    sizing.add_argument("--lef", default="lef/{cell}.lef")
    sizing.add_argument("--sizing", default=SIZING_FILE)
    sizing.add_argument("--schematics", default="schematics")
    sizing.add_argument("--made-by", required=True, help="the run that made the figures, as the table names it")
    sizing.set_defaults(run=command_size)

    meta = commands.add_parser("metastability", help="tau, T_w and MTBF, run by signoff as a bench")
    meta.add_argument("cells", nargs="*", help="synchronisers besides two dfrtp_1 in series")
    meta.set_defaults(run=command_metastability)

    offset = commands.add_parser("offset", help="tau of the first stage by the offset method")
    offset.add_argument("cell", help="a synchroniser, or sky130_fd_sc_hd__dfrtp_1 for two in series")
    offset.add_argument("--netlist", required=True, help="a netlist holding the cell's subcircuit")
    offset.add_argument("--corner", default="tt")
    offset.add_argument("--slave", action="store_true",
                        help="CLK high only for the first stage's nominal delay, so that its slave resolves")
    offset.add_argument("--work", default="build/offset")
    offset.set_defaults(run=command_offset)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
