#!/usr/bin/env python3
# Function bench: far-end error and opposite-driver charge per line period.

import argparse
import math
import os
import sys

import numpy as np

from wrdata import BenchError, add_run_folder, read_columns, run, run_folder

TRAN_FILE = "function_tran.txt"
DC_FILE = "function_dc.txt"
TABLE_FILE = "function_lines.csv"
TRAN_COLUMNS = ("time", "v(far)", "v(dac)", "i(vpull_up)", "i(vpull_down)")
DC_COLUMNS = ("v-sweep", "v(out)")

SAMPLE_BEFORE_END = 20e-9

# The last sample prints rounded to the nearest ps or so, so a line may end up to 1 ns past it.
END_TOLERANCE = 1e-9

# Levels at the ends of the sweep can print a few nV outside it, so we accept 1 uV.
LEVEL_TOLERANCE = 1e-6

COLUMN_FARADS = 680e-12


# Interpolation

def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def charge(time, current, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([value_at(time, current, start)], current[inside], [value_at(time, current, end)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


# Per-line figures

def line_figures(tran, dc, first, period, lines):
    time = tran["time"]
    sweep = dc["v-sweep"]
    offset_curve = dc["v(out)"] - sweep

    if first - SAMPLE_BEFORE_END < time[0]:
        raise BenchError(f"line 1 starts at {first * 1e6:.4f} us, before the data")
    last_end = first + lines * period
    if last_end > time[-1] + END_TOLERANCE:
        raise BenchError(f"line {lines} ends at {last_end * 1e6:.4f} us, after the last sample at {time[-1] * 1e6:.4f} us")

    figures = []
    for line in range(1, lines + 1):
        start = first + (line - 1) * period
        end = start + period
        level = value_at(time, tran["v(dac)"], end - SAMPLE_BEFORE_END)

        # The DAC edge starts exactly at the line start, so read the old level 20 ns before it.
        previous = value_at(time, tran["v(dac)"], start - SAMPLE_BEFORE_END)

        if level < sweep[0] - LEVEL_TOLERANCE or level > sweep[-1] + LEVEL_TOLERANCE:
            raise BenchError(f"line {line}: level {level:.6f} V outside the DC sweep {sweep[0]:.3f} to {sweep[-1]:.3f} V")
        offset = value_at(sweep, offset_curve, level)
        error = value_at(time, tran["v(far)"], end - SAMPLE_BEFORE_END) - level - offset

        pull_up = abs(charge(time, tran["i(vpull_up)"], start, end))
        pull_down = abs(charge(time, tran["i(vpull_down)"], start, end))
        if level > previous + LEVEL_TOLERANCE:
            opposite = pull_down
        elif level < previous - LEVEL_TOLERANCE:
            opposite = pull_up
        else:
            opposite = pull_up + pull_down

        # Against the charge that the step puts on the column; a line with no step has no share.
        step = abs(level - previous)
        share = opposite / (COLUMN_FARADS * step) * 100 if step > LEVEL_TOLERANCE else None

        figures.append({
            "line": line,
            "start_us": start * 1e6,
            "level_v": level,
            "offset_mv": offset * 1e3,
            "error_mv": error * 1e3,
            "opposite_pc": opposite * 1e12,
            "opposite_pct": share,
        })
    return figures


# Table and figures

def write_table(path, figures):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("line,start_us,level_v,offset_mv,error_mv,opposite_pc,opposite_pct\n")
        for row in figures:
            share = "" if row["opposite_pct"] is None else f"{row['opposite_pct']:.5f}"
            handle.write(
                f"{row['line']},{row['start_us']:.4f},{row['level_v']:.6f},"
                f"{row['offset_mv']:.4f},{row['error_mv']:.6f},{row['opposite_pc']:.4f},{share}\n"
            )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Line error and opposite charge of the function bench.")
    add_run_folder(parser)
    parser.add_argument("--first", type=float, required=True, help="start of line 1, s")
    parser.add_argument("--period", type=float, default=10.225e-6, help="line period, s")
    parser.add_argument("--lines", type=int, default=16, help="number of lines")
    args = parser.parse_args(argv)

    def work():
        folder = run_folder(args.dir)
        if not (math.isfinite(args.first) and math.isfinite(args.period) and args.period > 0 and args.lines > 0):
            raise BenchError("--first must be finite, --period and --lines positive")

        tran = read_columns(os.path.join(folder, TRAN_FILE), TRAN_COLUMNS)
        dc = read_columns(os.path.join(folder, DC_FILE), DC_COLUMNS)
        figures = line_figures(tran, dc, args.first, args.period, args.lines)
        shares = [row["opposite_pct"] for row in figures if row["opposite_pct"] is not None]
        if not shares:
            raise BenchError("no line has a step, so the opposite charge has no share")
        write_table(os.path.join(folder, TABLE_FILE), figures)
        return {"line_error_mv": max(abs(row["error_mv"]) for row in figures),
                "opposite_charge_pc": max(row["opposite_pc"] for row in figures),
                "opposite_charge_pct": max(shares)}

    return run("line_error", work)


if __name__ == "__main__":
    sys.exit(main())
