"""The model's figures for one corner: settling, gray-level error, offset sigma, noise, dead band."""

import csv
from pathlib import Path

from . import figures as measure
from . import gray, noise, offset
from .channel import Channel, ChannelError, Stimulus
from .parameters import load

# Settle bench: 0.2 V, 1.5 V, 0.2 V for 25 us each
SETTLE_LOW = 0.2
SETTLE_HIGH = 1.5
SETTLE_LEVEL = 25e-6
SETTLE_MAX_STEP = 20e-9

# Function of the column: gray lines after a lead-in at mid scale
LINES = 256
LINE_PERIOD = 10.225e-6
LEAD_IN = 30e-6
LEAD_IN_LEVEL = 0.85


class ModelError(RuntimeError):
    pass


def settle_stimulus():
    edge = measure.EDGE
    rise, fall, end = SETTLE_LEVEL, 2 * SETTLE_LEVEL, 3 * SETTLE_LEVEL
    return Stimulus([0.0, rise, rise + edge, fall, fall + edge, end],
                    [SETTLE_LOW, SETTLE_LOW, SETTLE_HIGH, SETTLE_HIGH, SETTLE_LOW, SETTLE_LOW])


def gray_stimulus(levels):
    times, values = [0.0], [LEAD_IN_LEVEL]
    previous = LEAD_IN_LEVEL
    for line, level in enumerate(levels):
        start = LEAD_IN + line * LINE_PERIOD
        times += [start, start + measure.EDGE]
        values += [previous, level]
        previous = level
    times.append(LEAD_IN + len(levels) * LINE_PERIOD)
    values.append(previous)
    return Stimulus(times, values)


def settle(channel):
    trace = channel.simulate(settle_stimulus(), 3 * SETTLE_LEVEL, max_step=SETTLE_MAX_STEP)
    rise = measure.settling_time(trace.time, trace.far, SETTLE_LEVEL, 2 * SETTLE_LEVEL - 10e-9, 2 * SETTLE_LEVEL)
    fall = measure.settling_time(trace.time, trace.far, 2 * SETTLE_LEVEL, 3 * SETTLE_LEVEL - 10e-9, 3 * SETTLE_LEVEL)
    return rise, fall, trace


def gray_lines(channel, parameters, lines=LINES):
    levels = gray.levels(lines)
    samples = [LEAD_IN + (line + 1) * LINE_PERIOD - measure.SAMPLE_BEFORE_END for line in range(lines)]
    trace = channel.simulate(gray_stimulus(levels), LEAD_IN + lines * LINE_PERIOD, samples=samples)
    far = [trace.at(instant, trace.far) for instant in samples]
    offsets = [offset.systematic(parameters, level) for level in levels]
    errors = measure.line_errors(samples, far, levels, offsets)
    return levels, offsets, errors


def figures(parameters_path, folder=None):
    parameters = load(parameters_path)
    channel = Channel(parameters)
    try:
        rise, fall, trace = settle(channel)
        levels, offsets, errors = gray_lines(channel, parameters)
        up_trip, down_trip = channel.trips()
    except (ChannelError, measure.MeasureError) as error:
        raise ModelError(str(error)) from None
    worst, _ = measure.worst(errors)

    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_settle(Path(folder) / "model_settle.csv", trace)
        write_lines(Path(folder) / "model_lines.csv", levels, offsets, errors)

    return {
        "model_rise_us": float(rise * 1e6),
        "model_fall_us": float(fall * 1e6),
        "gray_error_mv": float(abs(worst) * 1e3),
        "offset_sigma_mv": offset.sigma(parameters) * 1e3,
        "noise_uvrms": noise.output_rms(parameters.noise["frequency"], parameters.noise["density"]) * 1e6,
        "dead_band_mv": float((up_trip - down_trip) * 1e3),
    }


# Records

def write_settle(path, trace):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "inp_v", "out_v", "far_v", "stage1_v", "miller_v",
                         "pull_up_ma", "pull_down_ma", "m10_ma"])
        columns = zip(trace.time, trace.inp, trace.out, trace.far, trace.stage1, trace.miller,
                      trace.pull_up, trace.pull_down, trace.m10)
        for t, inp, out, far, stage1, miller, up, down, m10 in columns:
            writer.writerow([f"{t * 1e6:.6f}", f"{inp:.6f}", f"{out:.6f}", f"{far:.6f}", f"{stage1:.6f}",
                             f"{miller:.6f}", f"{up * 1e3:.6f}", f"{down * 1e3:.6f}", f"{m10 * 1e3:.6f}"])


def write_lines(path, levels, offsets, errors):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["line", "level_v", "offset_mv", "error_mv"])
        for line, (level, shift, error) in enumerate(zip(levels, offsets, errors), start=1):
            writer.writerow([line, f"{level:.6f}", f"{shift * 1e3:.4f}", f"{error * 1e3:.5f}"])
