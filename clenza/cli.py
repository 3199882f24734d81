"""Command line of clenza."""
import argparse
import sys

from clenza import netlist, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clenza")
    commands = parser.add_subparsers(dest="command", required=True)
    net = commands.add_parser("netlist", help="write the LNA netlist from a sizing file")
    net.add_argument("sizing")
    net.add_argument("out")
    net.add_argument("--dc-bench", help="also write the dc bench, whose replicas follow the sizing")
    lay = commands.add_parser("layout", help="write the LNA's Magic Tcl script from a sizing file")
    lay.add_argument("sizing")
    lay.add_argument("out")
    lay.add_argument("--gds", default="build/gds/lna.gds")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            netlist.write(args.sizing, args.out)
            if args.dc_bench:
                netlist.write(args.sizing, args.dc_bench, "dc.sp.j2")
        elif args.command == "layout":
            from clenza import layout
            try:
                layout.write(args.sizing, args.out, args.gds)
            except layout.LayoutError as error:
                print(f"clenza layout: {error}", file=sys.stderr)
                return 2
    except sizing.SizingError as error:
        print(f"clenza {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
