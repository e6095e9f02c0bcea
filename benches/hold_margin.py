#!/usr/bin/env python3
# Hold bench: phase margin of the Miller hold's loop at every unity crossing, worst over all cases.

import argparse
import itertools
import math
import os
import sys

from phase_margin import loop_margins
from wrdata import add_run_folder, read_columns, run, run_folder

LOADS = ("ladder", "lumped")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst phase margin of the hold over every case and unity crossing.")
    add_run_folder(parser)
    parser.add_argument("--directions", nargs="+", help="edges whose comparator enables the hold, as in the file names")
    parser.add_argument("--levels", nargs="+", required=True, help="output levels, as in the file names")
    parser.add_argument("--errors", nargs="+", required=True, help="input steps past the output, as in the file names")
    parser.add_argument("--enables", nargs="+", required=True, help="enable drives, as in the file names")
    args = parser.parse_args(argv)

    def work():
        folder = run_folder(args.dir)
        worst = math.inf
        fastest = 0.0
        names = ["frequency"] + [f"{load}_{part}" for load in LOADS for part in ("mag", "phase")]
        # without directions the file names carry none
        directions = [f"{direction}_" for direction in args.directions] if args.directions else [""]
        for direction, level, error, enable in itertools.product(directions, args.levels, args.errors, args.enables):
            case = f"hold_{direction}{level}_{error}_{enable}"
            table = read_columns(os.path.join(folder, case + ".txt"), names)
            for load in LOADS:
                for hertz, degrees in loop_margins(table, load):
                    print(f"{case}, {load}: {degrees:.2f} deg at {hertz / 1e6:.4g} MHz")
                    worst = min(worst, degrees)
                    fastest = max(fastest, hertz)
        return {"margin_deg": worst, "crossover_mhz": fastest / 1e6}

    return run("hold_margin", work)


if __name__ == "__main__":
    sys.exit(main())
