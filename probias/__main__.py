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
    predict = commands.add_parser("predict", help="signoff bench: predict G_m, V_L and V_5%% of the pair at the "
                                  "corner and compare them with the cell's linrange bench")
    predict.add_argument("--runs", default=None, help="with --report: the predict folder of a signoff run")
    predict.add_argument("--report", default=None, help="write the table of every corner to this Markdown file")
    predict.add_argument("--source", default="make predict", help="with --report: the run that made the folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "theory":
            from probias import theory
            print(theory.report())
        elif args.command == "fit":
            from probias import fit as fitting
            fitting.main(args)
        elif args.command == "predict":
            from probias import predict
            if args.report is None:
                return predict.main()
            predict.write_report(args.runs, args.report, args.source)
    except ProbiasError as error:
        print(f"probias {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
