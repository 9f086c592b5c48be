"""probias command line."""

import argparse
import sys

from probias import ProbiasError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m probias", description="Sizing tool for ohmic-biased pairs")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("theory", help="print the closed forms and the thesis figures, recomputed")
    fit = commands.add_parser("fit", help="fit U_T, kappa, I_0 and an EKV model per device, length and corner")
    fit.add_argument("--out", default=None, help="CSV to write (default data/fits.csv)")
    fit.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    fit.add_argument("--run-dir", default=None, help="folder for the run folders (default build/fit)")
    fit.add_argument("--corners", default=None, help="specification with the corners (default signoff/ohmic_amp.limits.toml)")
    args = parser.parse_args(argv)

    try:
        if args.command == "theory":
            from probias import theory
            print(theory.report())
        elif args.command == "fit":
            from probias import fit as fitting
            fitting.main(args)
    except ProbiasError as error:
        print(f"probias {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
