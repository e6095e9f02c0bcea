"""The model's figures for one corner: settling, gray-level error, offset sigma, noise, dead band.

The model runs in the lower channel's frame (see parameters), and the records are written in
the channel's own voltages and drivers.
"""

import csv
from pathlib import Path

import numpy as np

from . import figures as measure
from . import gray, noise, offset
from .channel import Channel, ChannelError, Stimulus
from .parameters import load

# Settle bench: a full-scale rise then a fall, 25 us each. The upper channel's rise, vdd - 1.5 V
# to vdd - 0.2 V, runs from 1.5 V to 0.2 V in the frame.
SETTLE_LEVELS = {"low": (0.2, 1.5), "high": (1.5, 0.2)}
SETTLE_LEVEL = 25e-6
SETTLE_MAX_STEP = 20e-9

# Function of the column: gray lines after a lead-in at mid scale
LINES = 256
LINE_PERIOD = 10.225e-6
LEAD_IN = 30e-6
LEAD_IN_LEVEL = 0.85


class ModelError(RuntimeError):
    pass


def settle_stimulus(polarity="low"):
    edge = measure.EDGE
    rise, fall, end = SETTLE_LEVEL, 2 * SETTLE_LEVEL, 3 * SETTLE_LEVEL
    bottom, top = SETTLE_LEVELS[polarity]
    return Stimulus([0.0, rise, rise + edge, fall, fall + edge, end],
                    [bottom, bottom, top, top, bottom, bottom])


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
    """Settling times of the channel's rise and fall, each from its own edge, and the trace."""
    trace = channel.simulate(settle_stimulus(channel.polarity), 3 * SETTLE_LEVEL, max_step=SETTLE_MAX_STEP)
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
        write_settle(Path(folder) / "model_settle.csv", trace, parameters)
        write_lines(Path(folder) / "model_lines.csv", levels, offsets, errors, parameters)

    return {
        "model_rise_us": float(rise * 1e6),
        "model_fall_us": float(fall * 1e6),
        "gray_error_mv": float(abs(worst) * 1e3),
        "offset_sigma_mv": offset.sigma(parameters) * 1e3,
        "noise_uvrms": noise.output_rms(parameters.noise["frequency"], parameters.noise["density"]) * 1e6,
        "dead_band_mv": float((up_trip - down_trip) * 1e3),
    }


# Records

def channel_volts(parameters, values):
    """Frame voltages as the channel's own."""
    values = np.asarray(values, dtype=float)
    return values if parameters.polarity == "low" else parameters.vdd - values


def channel_difference(parameters, values):
    """A frame difference (an offset or an error) as the channel's own."""
    values = np.asarray(values, dtype=float)
    return values if parameters.polarity == "low" else -values


def write_settle(path, trace, parameters):
    high = parameters.polarity == "high"
    channel = trace.channel
    volts = [channel_volts(parameters, values)
             for values in (trace.inp, trace.out, trace.far, trace.stage1, trace.miller)]
    pull_up, pull_down = (trace.pull_down, trace.pull_up) if high else (trace.pull_up, trace.pull_down)

    # each channel's own gates and edges: the upper's up_gate is the frame's down node
    up_gate, down_gate = (trace.states[:, channel.down], trace.states[:, channel.up]) if high else \
        (trace.states[:, channel.up], trace.states[:, channel.down])
    rise, fall = (trace.states[:, channel.fall], trace.states[:, channel.rise]) if high else \
        (trace.states[:, channel.rise], trace.states[:, channel.fall])
    gates = [channel_volts(parameters, values) for values in (up_gate, down_gate)]
    hold = channel_difference(parameters, trace.hold)

    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "inp_v", "out_v", "far_v", "stage1_v", "miller_v",
                         "pull_up_ma", "pull_down_ma", "m10p_ma" if high else "m10_ma",
                         "up_gate_v", "down_gate_v", "rise_share", "fall_share", "hold_ua"])
        for row in zip(trace.time, *volts, pull_up, pull_down, trace.m10, *gates, rise, fall, hold):
            t, inp, out, far, stage1, miller, up, down, m10, up_v, down_v, rise_share, fall_share, miller_ua = row
            writer.writerow([f"{t * 1e6:.6f}", f"{inp:.6f}", f"{out:.6f}", f"{far:.6f}", f"{stage1:.6f}",
                             f"{miller:.6f}", f"{up * 1e3:.6f}", f"{down * 1e3:.6f}", f"{m10 * 1e3:.6f}",
                             f"{up_v:.4f}", f"{down_v:.4f}", f"{rise_share:.5f}", f"{fall_share:.5f}",
                             f"{miller_ua * 1e6:.4f}"])


def write_lines(path, levels, offsets, errors, parameters):
    levels = channel_volts(parameters, levels)
    offsets = channel_difference(parameters, offsets)
    errors = channel_difference(parameters, errors)
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["line", "level_v", "offset_mv", "error_mv"])
        for line, (level, shift, error) in enumerate(zip(levels, offsets, errors), start=1):
            writer.writerow([line, f"{level:.6f}", f"{shift * 1e3:.4f}", f"{error * 1e3:.5f}"])
