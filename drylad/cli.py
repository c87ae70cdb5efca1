"""drylad command line"""

import argparse
import sys

from . import decompose, gmfc, ideal, ladder, proof, spec, synth, window


def netlist(args):
    try:
        path = gmfc.write(args.sizes, args.out)
    except gmfc.SizesError as error:
        print(f"drylad netlist: {error}", file=sys.stderr)
        return 1
    print(f"drylad netlist: wrote {path}")
    return 0


def synthesise(args):
    try:
        synth.run(args.spec, args.build)
    except (spec.SpecError, synth.SynthError, ladder.LadderError, window.WindowError,
            ideal.IdealError, proof.ProofError, decompose.DecompositionError) as error:
        print(f"drylad synth: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drylad")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("netlist", help="write the transistor schematics")
    step.add_argument("--sizes", default="cells/gm_fc.sizes.toml")
    step.add_argument("--out", default="cells/gm_fc.spice")
    step.set_defaults(run=netlist)
    step = commands.add_parser("synth", help="derive the ladder, its matrices and sections")
    step.add_argument("spec", nargs="?", default="specs/bpf400k.toml")
    step.add_argument("--build", default="build")
    step.set_defaults(run=synthesise)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
