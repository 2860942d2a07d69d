import argparse
import sys
from pathlib import Path

from nonfire import ROOT, render, spice


def command_render(args):
    sizes = render.sizes_for(args.block, args.sizes)
    render.write(ROOT / "cells" / f"{args.block}.spice", render.cell_netlist(sizes))
    from nonfire.lif import benches
    for name, text in benches.signoff_decks(sizes).items():
        render.write(ROOT / "benches" / f"{name}.sp", text)
    return 0


def command_layout(args):
    from nonfire.lif import layout as lif_layout
    sizes = render.sizes_for(args.block, args.sizes)
    source = named(args.sizes) if args.sizes else lif_layout.SOURCE
    if args.out:
        text = lif_layout.tcl(sizes, source=source, gds=lif_layout.GDS_BESIDE)
        render.write(args.out, text)
    else:
        render.write(ROOT / "layout" / f"{args.block}.tcl", lif_layout.tcl(sizes, source=source))
    return 0


def named(path):
    """A path as the project names it: from its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command_measure(args):
    from nonfire import measure
    return measure.main([args.bench] + args.files)


def command_spike(args):
    from nonfire.lif import spike
    sizes = render.sizes_for(args.block, args.sizes)
    return spike.run_spike_command(sizes, args.corner, args.workdir, args.sizes)


def command_ndr(args):
    from nonfire.lif import ndr
    return ndr.command(args.block, args.vs, args.corner, args.out, with_m1=not args.without_m1,
                       sizes_path=args.sizes)


def command_equations(args):
    from nonfire.lif import equations
    return equations.command(args.block, args.corner, args.workdir, args.sizes)


def command_threshold(args):
    from nonfire.lif import equations
    return equations.threshold_command(args.block, args.start, args.corner, args.workdir, args.sizes)


def command_size(args):
    if args.candidate:
        from nonfire.lif import stagesearch
        return stagesearch.command(args)
    given = [option for option, value in (("--stage-spec", args.stage_spec), ("--samples", args.samples),
                                          ("--workers", args.workers)) if value is not None]
    if given:
        raise ValueError(f"{given[0]} goes with --candidate")
    from nonfire.lif import search
    return search.command(args)


def command_grid(args):
    from nonfire.lif import grid
    return grid.command(args)


def command_bench(args):
    from nonfire.lif import workloads
    return workloads.command(args)


def command_crossings(args):
    if args.options is not None and not args.full:
        raise ValueError("--options goes with --full")
    if args.full:
        from nonfire.lif import fullgrid
        return fullgrid.command(args)
    from nonfire.lif import crossings
    return crossings.command(args)


def command_candidate(args):
    from nonfire.lif import candidate
    return candidate.command(args)


def parser():
    top = argparse.ArgumentParser(prog="nonfire", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    one = commands.add_parser("render", help="write cells/NAME.spice and benches/*.sp")
    one.add_argument("block", choices=["lif"])
    one.add_argument("--sizes", help="sizes file (default designs/NAME.sizes.toml)")
    one.set_defaults(run=command_render)

    one = commands.add_parser("layout", help="write layout/NAME.tcl for Magic")
    one.add_argument("block", choices=["lif"])
    one.add_argument("--sizes")
    one.add_argument("--out", help="script to write in place of layout/NAME.tcl; "
                     "its GDS goes beside it, with the same name")
    one.set_defaults(run=command_layout)

    one = commands.add_parser("measure", help="print a bench's figures from its saved waveforms")
    one.add_argument("bench", choices=["spike"])
    one.add_argument("files", nargs="*")
    one.set_defaults(run=command_measure)

    one = commands.add_parser("spike", help="run the spike bench on the schematic at sign-off corners")
    one.add_argument("block", choices=["lif"])
    one.add_argument("--corner", default="all", help="a corner name, a comma list, or all")
    one.add_argument("--sizes")
    one.add_argument("--workdir", default=str(ROOT / "build" / "spike"))
    one.set_defaults(run=command_spike)

    one = commands.add_parser("ndr", help="IA-VA curves of the firing stage with rS returned to VS")
    one.add_argument("--block", required=True)
    one.add_argument("--vs", required=True, help="START:STOP:STEP in volts, or one value")
    one.add_argument("--corner", default="tt")
    one.add_argument("--without-m1", action="store_true", help="leave M1 out of the stage")
    one.add_argument("--sizes")
    one.add_argument("--out", default=str(ROOT / "build" / "ndr"), help="folder for the PNG")
    one.set_defaults(run=command_ndr)

    one = commands.add_parser("equations", help="hand figures beside the stage's DC sweep at sign-off corners")
    one.add_argument("block")
    one.add_argument("--corner", default="all", help="a corner name, a comma list, or all")
    one.add_argument("--sizes")
    one.add_argument("--workdir", default=str(ROOT / "build" / "equations"))
    one.set_defaults(run=command_equations)

    one = commands.add_parser("threshold", help="bisect the smallest DC input that fires, beside the hand figure")
    one.add_argument("block")
    one.add_argument("--start", choices=["rest", "op"], default="rest",
                     help="from vmem = 0 (rheobase) or from the DC operating point (onset)")
    one.add_argument("--corner", default="tt", help="a corner name, a comma list, or all")
    one.add_argument("--sizes")
    one.add_argument("--workdir", default=str(ROOT / "build" / "threshold"))
    one.set_defaults(run=command_threshold)
    one = commands.add_parser("size", help="search the sizes that meet the spec's targets at every corner")
    one.add_argument("--spec", required=True, help="spec file, e.g. specs/lif.toml")
    one.add_argument("--corners", default="tt,ss,ff,sf,fs", help="process corners, a comma list")
    one.add_argument("--temps", default="-40,27,85", help="temperatures in C, a comma list")
    one.add_argument("--budget", type=int, default=40, help="number of evaluations")
    one.add_argument("--seed", type=int, default=1, help="seed of the sampler")
    one.add_argument("--compare-unseeded", action="store_true",
                     help="also run the search from a random start until its first candidate meets every target")
    one.add_argument("--candidate", help="search this sizes file's firing stage of kind reset from its own sizes, "
                     "at the hardest cells of its full grid (--corners and --temps do not apply)")
    one.add_argument("--stage-spec", help="with --candidate: bounds and extra targets "
                     "(default specs/lif-stage.toml)")
    one.add_argument("--samples", type=int, help="with --candidate: mismatch samples per corner (default 2)")
    one.add_argument("--workers", help="with --candidate: ngspice processes side by side (default: the cores)")
    one.add_argument("--out", help="sizes file to write (default WORKDIR/lif.sizes.toml)")
    one.add_argument("--workdir", default=str(ROOT / "build" / "size"))
    one.set_defaults(run=command_size)

    one = commands.add_parser("grid", help="onset, hold, swing, energy and output peak over the spec's full grid")
    one.add_argument("block", choices=["lif"])
    one.add_argument("--spec", default=str(ROOT / "specs" / "lif.toml"))
    one.add_argument("--sizes")
    one.add_argument("--corners", default="tt,ss,ff,sf,fs", help="process corners, a comma list")
    one.add_argument("--temps", default="-40,27,85", help="temperatures in C, a comma list")
    one.add_argument("--workers", type=int, default=spice.cores(), help="ngspice processes side by side")
    one.add_argument("--workdir", default=str(ROOT / "build" / "grid"))
    one.set_defaults(run=command_grid)

    one = commands.add_parser("bench", help="DC, pulse-train, ripple and window workloads at sign-off corners")
    one.add_argument("block", help="the block, lif")
    one.add_argument("--dc", default="65n,95n,130n", help="DC inputs into vmem in A, a comma list (65n,95n)")
    one.add_argument("--pulses", default="750n,1u,1.25u@500k", help="pulse amplitudes in A and their rate in Hz")
    one.add_argument("--ripple", default="100m@10meg", help="supply ripple in V and its frequency in Hz")
    one.add_argument("--corner", default="all", help="a corner name, a comma list, or all")
    one.add_argument("--extracted", action="store_true", help="run on build/extracted/NAME.spice")
    one.add_argument("--sizes")
    one.add_argument("--workers", default=str(spice.cores()), help="ngspice processes side by side")
    one.add_argument("--workdir", default=str(ROOT / "build" / "bench"))
    one.set_defaults(run=command_bench)

    one = commands.add_parser("crossings", help="the spike bench at the crossings of process, sheet, cap, "
                              "temperature and supply, with the kit's rS and the silicon's")
    one.add_argument("block", help="the block, lif")
    one.add_argument("--extracted", action="store_true", help="run on build/extracted/NAME.spice")
    one.add_argument("--sizes")
    one.add_argument("--workers", default=str(spice.cores()), help="ngspice processes side by side")
    one.add_argument("--full", action="store_true", help="every process, temperature, supply, sheet and cap")
    one.add_argument("--processes", default="tt,ss,ff,sf,fs", help="with --full: process corners, a comma list")
    one.add_argument("--options", help="with --full: ngspice options after sign-off's, such as reltol=1e-4")
    one.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    one.set_defaults(run=command_crossings)

    one = commands.add_parser("candidate", help="a firing stage at the binding cells, quiet and forced, and over "
                              "mismatch at ff_hot and ss_cold")
    one.add_argument("block", help="the block, lif")
    one.add_argument("--sizes", required=True, help="the candidate's sizes file")
    one.add_argument("--samples", type=int, default=40, help="mismatch samples per corner")
    one.add_argument("--netlist", help="run this netlist of the candidate (an extraction) in place of its schematic")
    one.add_argument("--options", help="ngspice options after sign-off's, such as reltol=1e-4")
    one.add_argument("--workers", default=str(spice.cores()), help="ngspice processes side by side")
    one.add_argument("--workdir", default=str(ROOT / "build" / "candidate"))
    one.set_defaults(run=command_candidate)
    return top


def joined(argv):
    """--temps -40,27,85 as one argument; argparse would take the list for an option."""
    argv = list(sys.argv[1:] if argv is None else argv)
    for index, item in enumerate(argv[:-1]):
        if item == "--temps" and argv[index + 1].startswith("-"):
            argv[index:index + 2] = [f"--temps={argv[index + 1]}"]
            break
    return argv


def main(argv=None):
    args = parser().parse_args(joined(argv))
    from nonfire.sizes import SizesError
    from nonfire.lif.ndr import NdrError
    from nonfire.lif.devices import DeviceError
    from nonfire.lif.search import SearchError
    from nonfire.spec import SpecError
    try:
        return args.run(args)
    except (SizesError, NdrError, DeviceError, SearchError, SpecError, RuntimeError, ValueError) as error:
        print(f"nonfire: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
