#!/usr/bin/env python3
# Stability bench: phase margin at every unity-gain crossing of each loop.

import argparse
import math
import os
import sys

import numpy as np

from wrdata import BenchError, add_run_folder, read_columns, run, run_folder

LOADS = ("ladder", "lumped")


def crossings(frequency, magnitude, phase):
    """Frequency and phase at each point where |T| passes 1, interpolated in log-log."""
    if np.any(magnitude <= 0):
        raise BenchError("loop gain magnitude is not positive")
    level = np.log10(magnitude)
    octave = np.log10(frequency)
    found = []
    for index in range(len(level) - 1):
        here, there = level[index], level[index + 1]
        if here == 0 or here * there < 0:
            share = here / (here - there)
            found.append((10 ** (octave[index] + share * (octave[index + 1] - octave[index])),
                          phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def loop_margins(table, load):
    frequency = table["frequency"]
    magnitude = table[f"{load}_mag"]
    phase = table[f"{load}_phase"]

    # The sweep must start above unity gain and end below it, or a crossing may lie outside.
    if magnitude[0] <= 1:
        raise BenchError(f"{load}: gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, the sweep starts below unity")
    if magnitude[-1] >= 1:
        raise BenchError(f"{load}: gain {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the sweep ends above unity")

    return [(hertz, 180 + degrees) for hertz, degrees in crossings(frequency, magnitude, phase)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst phase margin over every unity crossing.")
    add_run_folder(parser)
    parser.add_argument("--levels", nargs="+", required=True, help="input levels, as in the file names")
    args = parser.parse_args(argv)

    def work():
        folder = run_folder(args.dir)
        worst = {load: math.inf for load in LOADS}
        first_crossing = math.inf
        for level in args.levels:
            names = ["frequency"] + [f"{load}_{part}" for load in LOADS for part in ("mag", "phase")]
            table = read_columns(os.path.join(folder, f"stability_{level}.txt"), names)
            for load in LOADS:
                margins = loop_margins(table, load)
                for hertz, degrees in margins:
                    print(f"level {level} V, {load}: {degrees:.2f} deg at {hertz / 1e3:.4g} kHz")
                worst[load] = min(worst[load], min(degrees for _, degrees in margins))
                if load == "ladder":
                    first_crossing = min(first_crossing, margins[0][0])
        return {"ladder_deg": worst["ladder"], "lumped_deg": worst["lumped"],
                "ladder_crossover_khz": first_crossing / 1e3}

    return run("phase_margin", work)


if __name__ == "__main__":
    sys.exit(main())
