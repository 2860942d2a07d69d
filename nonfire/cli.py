import argparse
import sys

from nonfire import ROOT, render


def command_render(args):
    sizes = render.sizes_for(args.block, args.sizes)
    render.write(ROOT / "cells" / f"{args.block}.spice", render.cell_netlist(sizes))
    from nonfire import benches
    for name, text in benches.signoff_decks(sizes).items():
        render.write(ROOT / "benches" / f"{name}.sp", text)
    return 0


def command_layout(args):
    from nonfire.layout import lif as lif_layout
    sizes = render.sizes_for(args.block, args.sizes)
    render.write(ROOT / "layout" / f"{args.block}.tcl", lif_layout.tcl(sizes))
    return 0


def command_measure(args):
    from nonfire import measure
    return measure.main([args.bench] + args.files)


def command_spike(args):
    from nonfire import benches
    sizes = render.sizes_for(args.block, args.sizes)
    return benches.run_spike_command(sizes, args.corner, args.workdir)


def command_ndr(args):
    from nonfire import ndr
    return ndr.command(args.block, args.vs, args.corner, args.out, with_m1=not args.without_m1,
                       sizes_path=args.sizes)


def command_equations(args):
    from nonfire import equations
    return equations.command(args.block, args.corner, args.workdir, args.sizes)


def command_threshold(args):
    from nonfire import equations
    return equations.threshold_command(args.block, args.start, args.corner, args.workdir, args.sizes)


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
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    from nonfire.sizes import SizesError
    from nonfire.ndr import NdrError
    from nonfire.devices import DeviceError
    try:
        return args.run(args)
    except (SizesError, NdrError, DeviceError, RuntimeError, ValueError) as error:
        print(f"nonfire: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
