"""drylad command line"""

import argparse
import sys

from . import (cellmodel, corners, decompose, filter, gmfc, gmid, ideal, ladder, margins,
               netlist, ngspice, passives, proof, ratios, size, spec, synth, window, wiring)


def netlist(args):
    try:
        path = gmfc.write(args.sizes, args.out)
    except gmfc.SizesError as error:
        print(f"drylad netlist: {error}", file=sys.stderr)
        return 1
    print(f"drylad netlist: wrote {path}")
    return 0


def block(args):
    try:
        capacitors = filter.write(args.synth, args.size, args.bias, args.spec, args.tables,
                                  args.out, args.bias_out)
    except (filter.FilterError, netlist.NetlistError, spec.SpecError, gmfc.SizesError,
            passives.PassiveError) as error:
        print(f"drylad filter: {error}", file=sys.stderr)
        return 1
    worst = max(capacitors, key=lambda item: abs(item.drawn_ff / item.design_ff - 1))
    print(f"drylad filter: {len(capacitors)} capacitors, the farthest {worst.name} drawn at "
          f"{worst.drawn_ff:.3f} fF against {worst.design_ff:.3f} fF; wrote {args.out} and "
          f"{args.bias_out}")
    return 0


def synthesise(args):
    if args.workers is not None and not 1 <= args.workers <= margins.WORKERS:
        print(f"drylad synth: --workers {args.workers} is outside 1 to {margins.WORKERS}",
              file=sys.stderr)
        return 1
    try:
        synth.run(args.spec, args.build, figures=args.figures, workers=args.workers)
    except (spec.SpecError, synth.SynthError, margins.MarginError, ladder.LadderError,
            window.WindowError, ideal.IdealError, proof.ProofError,
            decompose.DecompositionError) as error:
        print(f"drylad synth: {error}", file=sys.stderr)
        return 1
    return 0


def tables(args):
    try:
        gmid.sweep(args.dut, args.out, args.devices, args.corners, args.kit, args.workers)
        tables = passives.sweep(args.dut, args.out, args.corners, args.kit, args.workers)
        if args.corners is None or "tt" in args.corners:
            print("\n".join(passives.ratio_lines(tables)))
    except (gmid.TableError, corners.KitError, ngspice.RunError, passives.PassiveError,
            ratios.RatioError) as error:
        print(f"drylad tables: {error}", file=sys.stderr)
        return 1
    return 0


def sizing(args):
    try:
        size.run(args.spec, args.synth, args.tables, args.sizes, args.build,
                 wiring_path=args.wiring, bias_path=args.bias)
    except (spec.SpecError, size.SizeError, margins.MarginError, ratios.RatioError,
            gmid.TableError, passives.PassiveError, corners.KitError, cellmodel.ModelError,
            gmfc.SizesError) as error:
        print(f"drylad size: {error}", file=sys.stderr)
        return 1
    return 0


def routing(args):
    try:
        path, pairs, elsewhere = wiring.write(args.extracted, args.out)
    except wiring.WiringError as error:
        print(f"drylad wiring: {error}", file=sys.stderr)
        return 1
    print(f"drylad wiring: {len(pairs)} pairs of nets, {sum(pairs.values()) * 1e15:.2f} fF, "
          f"{elsewhere * 1e15:.3f} fF on other nets left out; wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drylad")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("netlist", help="write the transistor schematics")
    step.add_argument("--sizes", default="cells/gm_fc.sizes.toml")
    step.add_argument("--out", default="cells/gm_fc.spice")
    step.set_defaults(run=netlist)
    step = commands.add_parser("filter", help="write the filter block and its bias cell")
    step.add_argument("spec", nargs="?", default="specs/bpf400k.toml")
    step.add_argument("--synth", default="build/synth/bpf400k.json")
    step.add_argument("--size", default="build/size/bpf400k.json")
    step.add_argument("--bias", default="cells/bpf400k_bias.sizes.toml")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--out", default="cells/bpf400k.spice")
    step.add_argument("--bias-out", default="cells/bpf400k_bias.spice")
    step.set_defaults(run=block)
    step = commands.add_parser("synth", help="derive the ladder, its matrices and sections")
    step.add_argument("spec", nargs="?", default="specs/bpf400k.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--figures", default=margins.FIGURES)
    step.add_argument("--workers", type=int, help="processes that score the search's prototypes, "
                      f"by default {margins.WORKERS} or the machine's cores if fewer")
    step.set_defaults(run=synthesise)
    step = commands.add_parser("tables", help="sweep the gm/ID tables of the hv devices")
    step.add_argument("--dut", default="build/gmid/dut")
    step.add_argument("--out", default="build/gmid")
    step.add_argument("--devices", nargs="+")
    step.add_argument("--corners", nargs="+")
    step.add_argument("--kit", default="ihp-sg13g2")
    step.add_argument("--workers", type=int)
    step.set_defaults(run=tables)
    step = commands.add_parser("size", help="trade Cu against current and noise from the tables")
    step.add_argument("spec", nargs="?", default="specs/bpf400k.toml")
    step.add_argument("--synth")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--sizes", default="cells/gm_fc.sizes.toml")
    step.add_argument("--build", default="build")
    step.add_argument("--wiring", default=size.WIRING)
    step.add_argument("--bias", help="the bias cell's sizes file, by default NAME_bias.sizes.toml "
                      "beside --sizes")
    step.set_defaults(run=sizing)
    step = commands.add_parser("wiring", help="keep the routing capacitance of an extraction")
    step.add_argument("extracted", nargs="?", default="build/extracted/gm_fc.spice")
    step.add_argument("--out", default=size.WIRING)
    step.set_defaults(run=routing)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
