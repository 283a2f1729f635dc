"""Lane model from block figures"""

import argparse
import sys

from model.analysis import analyse, best_width, summary
from model.drift import DriftError, load as load_drift_figures, report as drift_report
from model.eye import ModelError
from model.figures import FigureError, at_width, crossed_figures, load_figures, misaligned_figures
from model.table import TableError, write_table


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    parser.add_argument("figures", help="block figures (JSON) of the corner, or of the transmitting die")
    parser.add_argument("--receiver", help="block figures of the receiving die at another corner")
    parser.add_argument("--threshold-mv", type=float, help="threshold to judge the eye at (default: trained)")
    parser.add_argument("--table", help="write the table for the logic here")
    parser.add_argument("--drift", metavar="RUN_FIGURES",
                        help="strobe drift and ring counts of a link trained on the first figures and run at these")
    args = parser.parse_args()

    if args.drift:
        try:
            lines = drift_report(load_drift_figures(args.figures), load_drift_figures(args.drift), args.figures,
                                 args.drift)
        except DriftError as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
        for name, value in lines:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
        return 0

    try:
        # Load and combine the corners
        figures = load_figures(args.figures)
        if args.receiver:
            figures = crossed_figures(figures, load_figures(args.receiver))
        print(f"model: figures of the {figures['corner']} corner loaded", flush=True)

        # Choose the width code when the figures hold several
        if figures["widths"]:
            code, results = best_width(figures, args.threshold_mv)
            for width_code, result in sorted(results.items()):
                print(f"model: width code {width_code}: window {result['window_ui']:.3f} UI")
            figures = at_width(figures, code)
            print(f"model: width code {code} has the widest window")

        # Judge the window and write the table
        result = analyse(figures, args.threshold_mv)
        for line in summary(result):
            print(line)
        if figures["k"] is not None and figures["k_misaligned"] is not None:
            misaligned = analyse(misaligned_figures(figures), args.threshold_mv)
            print(f"window with 30 um misalignment: {misaligned['window_ui']:.3f} UI "
                  f"(k {figures['k_misaligned']:.4f} against {figures['k']:.4f})")
        if args.table:
            write_table(args.table, figures, result)
            print(f"model: wrote {args.table}")
    except (FigureError, ModelError, TableError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
