"""Command line of clenza."""
import argparse
import sys

from clenza import corners, netlist, sizing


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
    tab = commands.add_parser("tables", help="build the corner lookup tables with ngspice")
    tab.add_argument("--out", default="build/tables")
    tab.add_argument("--corners", default="signoff/corners.limits.toml")
    tab.add_argument("--sizing", default="design/lna/sizing.toml", help="gives each device's finger width")
    tab.add_argument("--device", action="append", help="one device only (repeatable)")
    tab.add_argument("--corner", action="append", help="one corner only (repeatable)")
    tab.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default 2)")
    pro = commands.add_parser("probe", help="operating point of one exact instance at every corner")
    pro.add_argument("device")
    pro.add_argument("length", type=float, metavar="L")
    pro.add_argument("width", type=float, metavar="W")
    pro.add_argument("fingers", type=int, metavar="NF")
    pro.add_argument("--corners", default="signoff/corners.limits.toml")
    pro.add_argument("--out", default="build/probe")
    pre = commands.add_parser("predict", help="the model's figures and noise terms at every corner")
    pre.add_argument("sizing", nargs="?", default="design/lna/sizing.toml")
    pre.add_argument("--tables", default="build/tables")
    pre.add_argument("--corners", default="signoff/corners.limits.toml")
    pre.add_argument("--layout", choices=("none", "estimate", "extracted"), default="none",
                     help="add the layout's share: the per-slice estimate or an extraction")
    pre.add_argument("--estimate", default="design/lna/layout_estimate.toml")
    pre.add_argument("--extraction", default="build/extracted/lna.spice",
                     help="the netlist that signoff extract wrote for this sizing's layout")
    est = commands.add_parser("estimate", help="fit the per-slice layout estimate to one extraction")
    est.add_argument("sizing", nargs="?", default="design/lna/sizing.toml")
    est.add_argument("--extraction", default="build/extracted/lna.spice")
    est.add_argument("--out", default="design/lna/layout_estimate.toml")
    mis = commands.add_parser("mismatch", help="the predicted mismatch sigmas against sign-off's samples")
    mis.add_argument("sizing", nargs="?", default="design/lna/sizing.toml")
    mis.add_argument("--values", required=True, help="a spec/values.csv with the per-half rows' samples")
    mis.add_argument("--dc-runs", help="the dc bench's run folders, whose samples give Idd")
    mis.add_argument("--tables", default="build/tables")
    mis.add_argument("--corners", default="signoff/corners.limits.toml")
    mis.add_argument("--layout", choices=("none", "estimate", "extracted"), default="none")
    mis.add_argument("--estimate", default="design/lna/layout_estimate.toml")
    mis.add_argument("--extraction", default="build/extracted/lna.spice")
    mis.add_argument("--pending", default="signoff/pending", help="the list whose clenza:misses rows are listed misses")
    args = parser.parse_args(argv)

    if args.command in ("tables", "probe"):
        return _simulate(args)
    if args.command in ("predict", "estimate", "mismatch"):
        return _predict(args)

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


def _predict(args):
    from clenza import passives, tables
    from clenza.lna import circuit, estimate, extracted, mismatch, op, predict
    try:
        if args.command == "mismatch":
            return _mismatch(args)
        if args.command == "estimate":
            design = circuit.from_sizing(args.sizing)
            share = extracted.load(args.extraction, design)
            written = estimate.write(estimate.fit(share, args.sizing, design), args.out, args.extraction)
            print(f"clenza estimate: wrote {written}")
            return 0
        print(predict.main(args.sizing, args.tables, args.corners, args.layout, args.estimate, args.extraction))
        return 0
    except (corners.CornerError, sizing.SizingError, tables.TableError, passives.PassivesError,
            circuit.CircuitError, op.OperatingPointError, predict.PredictError, extracted.ExtractedError,
            estimate.EstimateError, mismatch.MismatchError) as error:
        print(f"clenza {args.command}: {error}", file=sys.stderr)
        return 2


def _mismatch(args):
    from clenza.lna import mismatch, predict
    samples, netlist_kind = mismatch.read_samples(args.values, predict.MISMATCH_CORNER)
    idd = mismatch.read_dc_runs(args.dc_runs, predict.MISMATCH_CORNER) if args.dc_runs else None
    sampled = mismatch.sampled_sigmas(samples, idd)
    layout = predict.layout_source(args.layout, args.estimate, args.extraction)
    result = predict.spread(args.sizing, predict.MISMATCH_CORNER, args.tables, args.corners, layout)
    count = len(next(iter(samples.values())))
    lines, holds = mismatch.check(result, sampled, netlist_kind, mismatch.pending_keys(args.pending))
    print(f"clenza mismatch: {args.sizing}, model {predict.LAYOUTS[args.layout]}, {count} samples "
          f"from {args.values}" + (f" and {args.dc_runs}" if args.dc_runs else ""))
    print("\n".join(lines))
    return 0 if holds else 1


def _simulate(args):
    from clenza import probe, spice, tables
    try:
        if args.command == "tables":
            folder = tables.build(args.out, args.corners, args.sizing, args.device, args.corner, args.jobs)
            print(f"clenza tables: wrote {folder}")
            return 0
        rows = probe.run(args.device, args.length, args.width, args.fingers, args.corners, args.out)
        print(probe.report(rows))
        return 0 if probe.accepted_everywhere(rows) else 1
    except (corners.CornerError, tables.TableError, probe.ProbeError, spice.SpiceError) as error:
        print(f"clenza {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
