#!/usr/bin/env python3
# Model bench: block simulations of the core, the model's parameter file, the settle bench on
# transistors, then the model against it. --polarity high runs it on the upper channel.

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wrdata import BenchError, read_rows

ROOT = Path(__file__).resolve().parents[1]

KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

OPEN_LOOP_FILES = (
    "model_rest.txt", "model_first_stage.txt",
    "model_drivers_coarse.txt", "model_drivers_up.txt", "model_drivers_down.txt",
    "model_node_up_coarse.txt", "model_node_up_fine.txt", "model_node_up_drive.txt", "model_node_up_ac.txt",
    "model_node_down_coarse.txt", "model_node_down_fine.txt", "model_node_down_drive.txt", "model_node_down_ac.txt",
    "model_hold_rise.txt", "model_hold_rise_kept.txt", "model_hold_fall.txt", "model_hold_fall_kept.txt",
    "model_output_coarse_low.txt", "model_output_coarse_high.txt",
    "model_output_fine_low.txt", "model_output_fine_high.txt",
    "model_ac_stage1.txt", "model_ac_miller.txt", "model_ac_out.txt", "model_ac_mirror.txt",
    "model_step_up.txt", "model_step_down.txt",
)
CLOSED_LOOP_FILES = ("model_offset.txt", "model_noise.txt")

# Trips and the balance point are read at this out, and the delays' steps are taken there.
OUT_REST = 0.85

# A driver or sink current is a magnitude, but leakage may print a few pA the other way.
LEAKAGE = 1e-9

TRIP_CURRENT = 1e-6

# An integrating comparator node takes its driver from 1 uA to half its current within a few mV
# of error, since only the node's own gain grades it. A diode on the node grades it over tens
# of mV (about 50 mV on the upper discharge comparator), so a wider span marks it proportional.
PROPORTIONAL_SPAN = 10e-3

# A hold has let go once its current falls to this share of its engaged current
HANG_SHARE = 0.1

# Hold currents below this share of the hold's full tail are leakage, written as zero
SHARE_FLOOR = 1e-3

# A hold's rows against its enable's share must rise at least this much from one to the next
SHARE_STEP = 1e-3

# A hold's row is kept only where the shares at its two miller ends agree this closely
SHARE_AGREEMENT = 0.05

# Points either side of balance for the first stage's slope (a cubic through them).
SLOPE_POINTS = 6

# Two sweeps share an axis point when they agree this closely.
SAME_POINT = 1e-7

# Log lines that void a run, since ngspice exits 0 after most of them.
LOG_FAULT = re.compile(r"^\s*Error\b|\bfailed!|\baborted\b|[Tt]imestep too small")


# Channels

@dataclass(frozen=True)
class Frame:
    """A channel's decks, and the columns that its block decks write for each quantity of the model."""

    polarity: str
    benches: str
    core: str
    out: str
    dac: str
    mirror: str
    pull_up: str
    pull_down: str
    sink: str
    pair: str
    load: str
    force_up: str
    force_down: str
    gate_up: str
    gate_down: str

    def force(self, side):
        return self.force_up if side == "up" else self.force_down

    def gate(self, side):
        return self.gate_up if side == "up" else self.gate_down

    def driver(self, side):
        return self.pull_up if side == "up" else self.pull_down

    @property
    def decks(self):
        return ROOT / self.benches / "model"

    @property
    def fixture(self):
        return f"{self.benches}/channel.spice"

    @property
    def settle(self):
        return ROOT / self.benches / "settle.sp"

    @property
    def wrapper(self):
        return f"spice/{self.core}.spice"


LOW = Frame("low", "benches", "buffer_core", out="v(out)", dac="v(dac)",
            mirror="v(xcore.mirror)", pull_up="vpull_up#branch", pull_down="vpull_down#branch",
            sink="vsink#branch", pair="sg13_hv_pmos", load="sg13_hv_nmos",
            force_up="v(force_up)", force_down="v(force_down)",
            gate_up="v(xcore.up_gate)", gate_down="v(xcore.down_gate)")

# The upper channel's decks write the lower channel's quantities: voltages as vdd less the node's,
# currents the other way, so that its pull-down, the driver of its slow edge, stands where the
# lower channel's pull-up does, and M10p where M10 does.
HIGH = Frame("high", "benches/high", "buffer_core_high", out="v(vdd,out)", dac="v(vdd,dac)",
             mirror="v(vdd,xcore.mirror)", pull_up="vpull_down#branch",
             pull_down="vpull_up#branch", sink="vsource#branch", pair="sg13_hv_nmos", load="sg13_hv_pmos",
             force_up="v(vdd,force_up)", force_down="v(vdd,force_down)",
             gate_up="v(vdd,xcore.down_gate)", gate_down="v(vdd,xcore.up_gate)")

FRAMES = {frame.polarity: frame for frame in (LOW, HIGH)}


# Reading ngspice's wrdata tables

def read_table(path, names):
    """Columns of a wrdata table by name, each a real array or, for a complex vector, a complex one."""
    header, rows = read_rows(path)
    if not rows:
        raise BenchError(f"{path}: no data rows")
    table = np.array(rows)

    columns = {}
    for name in names:
        places = [index for index, title in enumerate(header) if title == name]
        if not places:
            raise BenchError(f"{path}: header lacks {name}")
        if len(places) == 1:
            columns[name] = table[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            columns[name] = table[:, places[0]] + 1j * table[:, places[1]]
        else:
            raise BenchError(f"{path}: {name} appears {len(places)} times")
    return columns


def increasing(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise BenchError(f"{what} is not increasing")
    return values


def blocks(inner, outer, what):
    """Split a nested sweep into its outer values and one shared inner axis, with rows as [outer][inner]."""
    starts = [0] + [index for index in range(1, len(inner)) if inner[index] <= inner[index - 1]]
    size = len(inner) // len(starts)
    if size < 2 or size * len(starts) != len(inner) or any(start != k * size for k, start in enumerate(starts)):
        raise BenchError(f"{what}: rows do not split into equal sweeps")
    axis = increasing(inner[:size], f"{what}: inner sweep")
    outers = []
    for k in range(len(starts)):
        part = slice(k * size, (k + 1) * size)
        if np.max(np.abs(inner[part] - axis)) > SAME_POINT:
            raise BenchError(f"{what}: sweep {k + 1} has another inner axis")
        if np.ptp(outer[part]) > SAME_POINT:
            raise BenchError(f"{what}: outer value moves within sweep {k + 1}")
        outers.append(float(np.mean(outer[part])))
    return np.array(outers), axis, size


def reshape(values, count, size):
    return np.asarray(values).reshape(count, size)


def merge_axes(coarse, fine_parts):
    """One increasing axis from a coarse sweep and fine windows: coarse points inside a window give way."""
    keep_coarse = np.ones(len(coarse), dtype=bool)
    for fine in fine_parts:
        keep_coarse &= (coarse < fine[0] - SAME_POINT) | (coarse > fine[-1] + SAME_POINT)
    pieces = [("coarse", np.flatnonzero(keep_coarse), coarse[keep_coarse])]
    for number, fine in enumerate(fine_parts):
        pieces.append((number, np.arange(len(fine)), np.asarray(fine)))
    points = sorted((value, source, index) for source, indices, values in pieces
                    for index, value in zip(indices, values))
    axis = np.array([point[0] for point in points])
    if np.any(np.diff(axis) <= SAME_POINT):
        raise BenchError("fine windows overlap")
    return axis, [(point[1], point[2]) for point in points]


def pick(order, coarse_row, fine_rows):
    return np.array([coarse_row[index] if source == "coarse" else fine_rows[source][index]
                     for source, index in order])


def magnitude(values, what):
    values = np.asarray(values, dtype=float)
    if np.min(values) < -LEAKAGE:
        raise BenchError(f"{what} runs the wrong way ({np.min(values):.3g} A)")
    return np.maximum(values, 0.0)


# Crossings

def crossing(x, y, level, what, log=False):
    """First x where y passes level, from the first point, interpolated (in log(y) when asked)."""
    y = np.asarray(y, dtype=float)
    above = y >= level
    if above[0]:
        raise BenchError(f"{what}: already past {level:.3g} at the start of the sweep")
    if not np.any(above):
        raise BenchError(f"{what}: never reaches {level:.3g}")
    index = int(np.argmax(above))
    y0, y1 = y[index - 1], y[index]
    if log and y0 > 0:
        fraction = math.log(level / y0) / math.log(y1 / y0)
    else:
        fraction = (level - y0) / (y1 - y0)
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


def trip_from_balance(error, current, what):
    """Error where a driver passes 1 uA, walking away from balance: up for a positive trip, down for a negative one."""
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    up = current[error >= 0]
    down = current[error <= 0]
    if np.any(up >= TRIP_CURRENT) and not np.any(down >= TRIP_CURRENT):
        side = error >= 0
        return crossing(error[side], current[side], TRIP_CURRENT, what, log=True)
    if np.any(down >= TRIP_CURRENT) and not np.any(up >= TRIP_CURRENT):
        side = error <= 0
        return -crossing(-error[side][::-1], current[side][::-1], TRIP_CURRENT, what, log=True)
    raise BenchError(f"{what}: no single trip (on at balance, on both sides or never on)")


def slope_at(x, y, at, points=SLOPE_POINTS):
    """Slope of a cubic through the points nearest to at."""
    order = np.argsort(np.abs(np.asarray(x) - at))[:2 * points + 1]
    if len(order) < 5:
        raise BenchError("too few points for a slope")
    near_x = np.asarray(x)[order] - at
    coefficients = np.polyfit(near_x, np.asarray(y)[order], 3)
    return float(coefficients[2])


def edges(instants, drive, what):
    """Half points of an input pulse, on and back off, and the drive between them."""
    low, high = drive[0], drive[np.argmax(np.abs(drive))]
    if abs(high - low) < 1e-3:
        raise BenchError(f"{what}: the input does not step")
    share = (drive - low) / (high - low)
    on = crossing(instants, share, 0.5, f"{what} input")
    after = instants >= instants[np.argmax(share >= 0.99)]
    back = crossing(instants[after], 1 - share[after], 0.5, f"{what} input's return")
    held = drive[(instants > on) & (instants < back)]
    if held.size < 2:
        raise BenchError(f"{what}: the input returns at once")
    return on, back, float(np.median(held))


def passing(instants, values, level, start, what, rising=True):
    """First instant after start where values pass level, interpolated."""
    after = instants >= start
    sign = 1.0 if rising else -1.0
    return crossing(instants[after], sign * values[after], sign * level, what)


# Blocks

def first_stage(folder):
    rest = read_table(folder / "model_rest.txt", ["v-sweep", "i(vout)"])
    stage1 = increasing(rest["v-sweep"], "model_rest.txt: stage1")
    out_current = rest["i(vout)"]

    # M10 sinks more from out as stage1 rises, so what out's source takes falls through zero
    if not out_current[0] > 0 > out_current[-1]:
        raise BenchError("model_rest.txt: M9 and M10 do not cancel inside the sweep")
    stage1_rest = crossing(stage1, -out_current, 0.0, "stage1 at rest")

    sweep = read_table(folder / "model_first_stage.txt", ["v-sweep", "pair"])
    error = increasing(sweep["v-sweep"], "model_first_stage.txt: error")
    current = sweep["pair"]
    if not (error[0] < 0 < error[-1]):
        raise BenchError("model_first_stage.txt: the error sweep does not span balance")
    if current[0] <= current[-1]:
        raise BenchError("model_first_stage.txt: the pair's current does not fall as the error rises")
    tail = (np.max(current) - np.min(current)) / 2
    gm1 = abs(slope_at(error, current, 0.0))
    at_balance = float(np.interp(0.0, error, current))
    return {
        "error": error.tolist(),
        "current": current.tolist(),
        "tail": float(tail),
        "gm1": gm1,
        "stage1_rest": stage1_rest,
    }, at_balance


def drivers(folder, frame=LOW):
    names = ["v-sweep", frame.out, frame.pull_up, frame.pull_down]
    parts = {}
    for part in ("coarse", "up", "down"):
        path = folder / f"model_drivers_{part}.txt"
        table = read_table(path, names)
        outs, axis, size = blocks(table["v-sweep"], table[frame.out], path.name)
        parts[part] = {
            "outs": outs,
            "axis": axis,
            "up": reshape(table[frame.pull_up], len(outs), size),
            "down": reshape(table[frame.pull_down], len(outs), size),
        }
    outs = parts["coarse"]["outs"]
    for part in ("up", "down"):
        if len(parts[part]["outs"]) != len(outs) or np.max(np.abs(parts[part]["outs"] - outs)) > 1e-6:
            raise BenchError(f"model_drivers_{part}.txt: out levels differ from the coarse sweep")
    outs = increasing(outs, "drivers: out")

    error, order = merge_axes(parts["coarse"]["axis"], [parts["up"]["axis"], parts["down"]["axis"]])
    pull_up = [magnitude(pick(order, parts["coarse"]["up"][k], [parts["up"]["up"][k], parts["down"]["up"][k]]),
                         f"pull-up at out = {out:.2f} V") for k, out in enumerate(outs)]
    pull_down = [magnitude(pick(order, parts["coarse"]["down"][k], [parts["up"]["down"][k], parts["down"]["down"][k]]),
                           f"pull-down at out = {out:.2f} V") for k, out in enumerate(outs)]

    rest = int(np.argmin(np.abs(outs - OUT_REST)))
    if abs(outs[rest] - OUT_REST) > 1e-3:
        raise BenchError(f"drivers: no sweep at out = {OUT_REST} V")
    up_trip = trip_from_balance(error, pull_up[rest], "pull-up trip")
    down_trip = trip_from_balance(error, pull_down[rest], "pull-down trip")
    if not down_trip < 0 < up_trip:
        raise BenchError(f"drivers: trips on the wrong sides ({up_trip * 1e3:.2f} and {down_trip * 1e3:.2f} mV)")
    return {
        "up_node": node_kind(error, pull_up[rest], up_trip, "pull-up"),
        "down_node": node_kind(error, pull_down[rest], down_trip, "pull-down"),
        "out": outs.tolist(),
        "error": error.tolist(),
        "pull_up": [row.tolist() for row in pull_up],
        "pull_down": [row.tolist() for row in pull_down],
        "up_trip": up_trip,
        "down_trip": down_trip,
    }


def node_kind(error, current, trip, what):
    """Integrating or proportional, from the error span between the trip and half the driver's end current."""
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    if trip > 0:
        half = crossing(error, current / current[-1], 0.5, f"{what} half current")
    else:
        half = -crossing(-error[::-1], current[::-1] / current[0], 0.5, f"{what} half current")
    return "proportional" if abs(half - trip) > PROPORTIONAL_SPAN else "integrating"


def steps(folder, frame=LOW):
    """Each comparator's step beyond its trip and back: the driver's delay, its hold's engage and hang, and
    the node's voltage from the step on, which the hold's enable follows."""
    found = {}
    for side in ("up", "down"):
        path = folder / f"model_step_{side}.txt"
        table = read_table(path, ["time", frame.dac, frame.out, frame.driver(side), "i(vmiller)", frame.gate(side)])
        instants = increasing(table["time"], f"{path.name}: time")
        if np.ptp(table[frame.out]) > 1e-6:
            raise BenchError(f"{path.name}: out is not held")
        drive = table[frame.dac] - table[frame.out]
        on, back, step = edges(instants, drive, path.name)
        if (side == "up") != (step > 0):
            raise BenchError(f"{path.name}: the input steps the wrong way")

        # the gates' charge shows as a few tens of nA the other way while a driver lets go
        driver = np.maximum(table[frame.driver(side)], 0.0)
        hold = np.abs(table["i(vmiller)"])
        driven = float(np.interp(back, instants, driver))
        engaged = float(np.interp(back, instants, hold))
        if driven < 10e-6:
            raise BenchError(f"{path.name}: the driver ends at {driven:.3g} A, it never turned on")
        if engaged < 1e-6:
            raise BenchError(f"{path.name}: the hold ends at {engaged:.3g} A, it never engaged")
        delay = passing(instants, driver, driven / 2, on, f"{path.name} driver") - on
        engage = passing(instants, hold, engaged / 2, on, f"{path.name} hold") - on
        hang = passing(instants, hold, HANG_SHARE * engaged, back, f"{path.name} hold's release", rising=False) - back
        if not 0 < delay < back - on or not 0 < engage < back - on:
            raise BenchError(f"{path.name}: the driver or the hold does not engage before the input returns")
        after = instants >= instants[instants <= on][-1]
        found[side] = {"step": step, "release": back - on, "delay": delay, "engage": engage, "hang": hang,
                       "time": (instants[after] - on).tolist(), "node": table[frame.gate(side)][after].tolist()}
    return found


def output_stage(folder, frame=LOW):
    names = {"sink": frame.sink, "out": "i(vout)", "pull_up": frame.pull_up, "pull_down": frame.pull_down}
    groups = []
    for group in ("low", "high"):
        parts = {}
        for part in ("coarse", "fine"):
            path = folder / f"model_output_{part}_{group}.txt"
            table = read_table(path, ["v-sweep", frame.out, *names.values()])
            outs, axis, size = blocks(table["v-sweep"], table[frame.out], path.name)
            parts[part] = {"outs": outs, "axis": axis,
                           **{role: reshape(table[name], len(outs), size) for role, name in names.items()}}
        if len(parts["fine"]["outs"]) != len(parts["coarse"]["outs"]) or \
                np.max(np.abs(parts["fine"]["outs"] - parts["coarse"]["outs"])) > 1e-6:
            raise BenchError(f"model_output_fine_{group}.txt: out levels differ from the coarse sweep")
        groups.append(parts)

    stage1 = None
    outs, m10, m9 = [], [], []
    for parts in groups:
        axis, order = merge_axes(parts["coarse"]["axis"], [parts["fine"]["axis"]])
        if stage1 is not None and (len(axis) != len(stage1) or np.max(np.abs(axis - stage1)) > SAME_POINT):
            raise BenchError("output stage: the two out groups have other stage1 axes")
        stage1 = axis
        for k, out in enumerate(parts["coarse"]["outs"]):
            sink = magnitude(pick(order, parts["coarse"]["sink"][k], [parts["fine"]["sink"][k]]),
                             f"M10 at out = {out:.2f} V")
            outs.append(out)
            m10.append(sink)

            # M9 from out's balance where M10 is off, the drivers' leakage taken out
            source = (parts["coarse"]["out"][k] + parts["coarse"]["sink"][k]
                      + parts["coarse"]["pull_down"][k] - parts["coarse"]["pull_up"][k])
            m9.append(float(source[0]))
    outs = increasing(outs, "output stage: out")
    stage1 = increasing(stage1, "output stage: stage1")
    if min(m9) <= 0:
        raise BenchError("output stage: M9 does not source into out")
    return {"out": outs.tolist(), "stage1": stage1.tolist(),
            "m10": [row.tolist() for row in m10], "m9": m9}


def nodes(folder, frame=LOW):
    """Each comparator node held: net current into it against its voltage and the error, its driver against
    out and its voltage, and its capacitance against its voltage."""
    found = {}
    for side in ("up", "down"):
        force, current = frame.force(side), f"i(vforce_{side})"
        parts = []
        for part in ("coarse", "fine"):
            path = folder / f"model_node_{side}_{part}.txt"
            table = read_table(path, ["v-sweep", force, current])
            voltages, axis, size = blocks(table["v-sweep"], table[force], path.name)
            parts.append({"voltages": voltages, "axis": axis, "net": reshape(table[current], len(voltages), size)})
        coarse, fine = parts
        voltage = increasing(coarse["voltages"], f"model_node_{side}_coarse.txt: node")
        if len(fine["voltages"]) != len(voltage) or np.max(np.abs(fine["voltages"] - voltage)) > SAME_POINT:
            raise BenchError(f"model_node_{side}_fine.txt: node voltages differ from the coarse sweep")
        error, order = merge_axes(coarse["axis"], [fine["axis"]])
        net = [pick(order, coarse["net"][k], [fine["net"][k]]) for k in range(len(voltage))]

        path = folder / f"model_node_{side}_drive.txt"
        table = read_table(path, ["v-sweep", frame.out, frame.driver(side)])
        outs, axis, size = blocks(table["v-sweep"], table[frame.out], path.name)
        if len(axis) != len(voltage) or np.max(np.abs(axis - voltage)) > SAME_POINT:
            raise BenchError(f"{path.name}: node voltages differ from the net current's sweep")
        driver = reshape(table[frame.driver(side)], len(outs), size)
        outs = increasing(outs, f"{path.name}: out")

        path = folder / f"model_node_{side}_ac.txt"
        table = read_table(path, ["node", "capacitance"])
        levels = increasing(table["node"], f"{path.name}: node")
        if np.min(table["capacitance"]) <= 0:
            raise BenchError(f"{path.name}: a capacitance is not positive")
        found[side] = {
            "voltage": voltage.tolist(),
            "error": error.tolist(),
            "net": [row.tolist() for row in net],
            "out": outs.tolist(),
            "driver": [magnitude(row, f"{side} driver at out = {out:.2f} V").tolist()
                       for row, out in zip(driver, outs)],
            "levels": levels.tolist(),
            "capacitance": table["capacitance"].tolist(),
        }
    return found


def shares(current, what):
    """Hold currents as shares of the largest, leakage written as zero."""
    current = np.abs(np.asarray(current, dtype=float))
    full = np.max(current)
    if not full > 0:
        raise BenchError(f"{what}: the hold never carries current")
    share = current / full
    share[share < SHARE_FLOOR] = 0.0
    return share


def holds(folder, frame=LOW):
    """Each hold against its node and miller, from rest towards the driver, and its tail on the way back."""
    found = {}
    for edge, side in (("rise", "up"), ("fall", "down")):
        path = folder / f"model_hold_{edge}.txt"
        table = read_table(path, ["v-sweep", frame.force(side), "i(vmiller)"])
        voltages, miller, size = blocks(table["v-sweep"], table[frame.force(side)], path.name)
        current = reshape(table["i(vmiller)"], len(voltages), size)
        going = shares(current[:, 0], path.name)

        kept_path = folder / f"model_hold_{edge}_kept.txt"
        kept = read_table(kept_path, ["v-sweep", "i(vmiller)"])
        if len(kept["v-sweep"]) != len(voltages) or np.max(np.abs(kept["v-sweep"][::-1] - voltages)) > SAME_POINT:
            raise BenchError(f"{kept_path.name}: node voltages are not those of {path.name} on the way back")
        coming = shares(kept["i(vmiller)"][::-1], kept_path.name)

        # Rows of the table in the order the enable opens, each a new share. A row whose two miller
        # ends ask for other shares holds a state of the enable that miller set itself (the upper
        # rise's keep switch latches as miller is swept towards its kept end), so it is left out.
        # With no share the tail carries nothing.
        ends = shares(current[:, -1], path.name)
        rows, levels = [np.zeros(size)], [0.0]
        for share, other, row in zip(going, ends, current):
            if share > levels[-1] + SHARE_STEP and abs(share - other) <= SHARE_AGREEMENT:
                levels.append(float(share))
                rows.append(row)
        if levels[-1] < 1 - SHARE_AGREEMENT:
            raise BenchError(f"{path.name}: the hold does not open along the sweep")

        order = np.argsort(voltages)
        voltage = increasing(voltages[order], f"{path.name}: node")
        found[edge] = {
            "voltage": voltage.tolist(),
            "set": going[order].tolist(),
            "kept": coming[order].tolist(),
            "share": levels,
            "miller": miller.tolist(),
            "current": [row.tolist() for row in rows],
        }
    return found


def passives(folder, frame=LOW):
    def driven(name, columns):
        table = read_table(folder / f"model_ac_{name}.txt", ["frequency"] + columns)
        if len(table["frequency"]) != 1:
            raise BenchError(f"model_ac_{name}.txt: expected one frequency")
        omega = 2 * math.pi * float(np.real(table["frequency"][0]))
        values = {column: complex(table[column][0]) for column in columns}
        return omega, values

    currents = ["i(vstage1)", "i(vmiller)", "i(vout)"]

    # Each run drives one node by 1 V with the others held. A source's current is the current
    # that the core delivers into the node it holds, and vmiller's also passes into stage1.
    omega, driven_stage1 = driven("stage1", currents)
    stage1_admittance = -(driven_stage1["i(vstage1)"] - driven_stage1["i(vmiller)"])

    omega_miller, driven_miller = driven("miller", currents)
    miller_admittance = -driven_miller["i(vmiller)"]
    into_stage1 = driven_miller["i(vstage1)"] - driven_miller["i(vmiller)"]
    cc = driven_miller["i(vout)"].imag / omega_miller
    rz = 1 / into_stage1.real

    omega_out, driven_out = driven("out", currents)
    out_admittance = -driven_out["i(vout)"]

    omega_mirror, driven_mirror = driven("mirror", ["i(vstage1)", "i(vmiller)", frame.mirror])
    load_current_change = driven_mirror["i(vstage1)"] - driven_mirror["i(vmiller)"]
    gm_load = -(load_current_change / driven_mirror[frame.mirror]).real

    found = {
        "cc": cc,
        "rz": rz,
        "c1": stage1_admittance.imag / omega,
        "c_miller": miller_admittance.imag / omega_miller - cc,
        "c_out": out_admittance.imag / omega_out - cc,
    }
    for name, value in found.items():
        if not value > 0:
            raise BenchError(f"passives: {name} = {value:.3g} is not positive")
    conductance = stage1_admittance.real - into_stage1.real
    if gm_load <= 0:
        raise BenchError(f"passives: gm_load = {gm_load:.3g} is not positive")
    return found, conductance, gm_load


def offset(folder, frame=LOW):
    table = read_table(folder / "model_offset.txt", ["v-sweep", frame.out])
    level = increasing(np.round(table["v-sweep"], 6), "model_offset.txt: level")
    return {"level": level.tolist(), "systematic": (table[frame.out] - level).tolist()}


def noise(folder):
    table = read_table(folder / "model_noise.txt", ["frequency", "onoise_spectrum"])
    frequency = increasing(table["frequency"], "model_noise.txt: frequency")
    density = table["onoise_spectrum"]
    if np.min(density) <= 0:
        raise BenchError("model_noise.txt: a density is not positive")
    return {"frequency": frequency.tolist(), "density": density.tolist()}


# Matching, from the netlist and the kit

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def devices(netlist_text):
    """MOS instances as (drain, gate, source, model, parameters), '+' continuations joined."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith(("x", "m")) or len(fields) < 6:
            continue
        model = fields[5].lower()
        if not model.startswith("sg13_hv_"):
            continue
        parameters = {}
        for field in fields[6:]:
            if "=" in field:
                key, value = field.split("=", 1)
                parameters[key.lower()] = value
        found.append((fields[1].lower(), fields[2].lower(), fields[3].lower(), model, parameters))
    return found


def gate_area(mos, model, keep):
    area = 0.0
    for drain, gate, source, name, parameters in mos:
        if name != model or not keep(drain, gate, source):
            continue
        try:
            width = spice_number(parameters["w"])
            length = spice_number(parameters["l"])
        except KeyError as missing:
            raise BenchError(f"a {model} on {gate} has no {missing.args[0]}")
        multiplier = spice_number(parameters.get("m", "1"))
        area += width * length * multiplier
    return area


def areas(netlist_text, frame=LOW):
    mos = devices(netlist_text)
    pair = gate_area(mos, frame.pair, lambda drain, gate, source: gate == "inp")
    load = gate_area(mos, frame.load, lambda drain, gate, source: gate == "mirror" and "mirror" in (drain, source))
    if pair <= 0:
        raise BenchError(f"netlist: no {frame.pair} with its gate on inp")
    if load <= 0:
        raise BenchError(f"netlist: no {frame.load} diode on mirror")
    return pair, load


def mismatch_coefficients(library_text):
    values = {}
    for name in ("nmos_delvto_mm", "nmos_factuo_mm", "pmos_delvto_mm", "pmos_factuo_mm"):
        match = re.search(rf"^\s*\.param\s+sg13g2_hv_{name}\s*=\s*(\S+)", library_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"mismatch library: no sg13g2_hv_{name}")
        values[name] = spice_number(match.group(1))

    # One-sigma values for a 1 um^2 device, so times 1 um they are Pelgrom coefficients
    micron = 1e-6
    return {
        "avt_p": values["pmos_delvto_mm"] * micron,
        "avt_n": values["nmos_delvto_mm"] * micron,
        "abeta_p": values["pmos_factuo_mm"] * micron,
        "abeta_n": values["nmos_factuo_mm"] * micron,
    }


# Running ngspice

def osdi_models(kit_spiceinit_text):
    """File names of the compiled models that the kit's own .spiceinit loads."""
    names = re.findall(r"^\s*osdi\s+'?[^'\s]*/([^/'\s]+\.osdi)'?\s*$", kit_spiceinit_text, re.MULTILINE)
    if not names:
        raise BenchError("the kit's .spiceinit loads no osdi model")
    return names


# signoff gives a command no .spiceinit, so the compiled models that the kit's own file loads
# are loaded from a copy in the run folder, with paths on this machine's kit.
def write_spiceinit(folder, pdk_root):
    kit_file = Path(pdk_root) / KIT_SPICEINIT
    try:
        names = osdi_models(kit_file.read_text(encoding="ascii"))
    except OSError as error:
        raise BenchError(f"cannot read {kit_file}: {error.strerror}")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in names:
        path = osdi / name
        if not path.is_file():
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n", encoding="ascii")


def core_includes(header, netlist, netlist_text, frame=LOW):
    """The lines that bring in the models and the core. A netlist of the leaves alone gets the core's wiring."""
    lines = f".include {header}\n.include {netlist}\n"
    if not re.search(rf"^\s*\.subckt\s+{frame.core}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        lines += f".include {ROOT / frame.wrapper}\n"
    return lines


def expand_template(text, header, netlist, netlist_text="", frame=LOW):
    needed = (".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", f".include {frame.fixture}\n")
    for line in needed:
        if line not in text:
            raise BenchError(f"deck lacks the lines {line.strip()}")
    text = text.replace(needed[0], core_includes(header, netlist, netlist_text, frame))
    return text.replace(needed[1], f".include {ROOT / frame.fixture}\n")


def settle_deck(text, header, netlist, netlist_text="", frame=LOW):
    needed = (f".include {frame.wrapper}\n", f".include {frame.fixture}\n")
    for line in needed:
        if line not in text:
            raise BenchError(f"settle deck lacks the line {line.strip()}")
    text = text.replace(needed[0], core_includes(header, netlist, netlist_text, frame))
    return text.replace(needed[1], f".include {ROOT / frame.fixture}\n")


def check_log(text, name):
    for line in text.splitlines():
        if LOG_FAULT.search(line):
            raise BenchError(f"{name}: ngspice reports: {line.strip()}")


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(text, encoding="ascii")
    try:
        with open(log, "w", encoding="ascii") as handle:
            finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    text = log.read_text(encoding="ascii", errors="replace")
    if finished.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {finished.returncode}, see {log}")
    check_log(text, name)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {' '.join(missing)}")
    return text


def echoed(text, names, what):
    """Figures echoed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{what}: {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{what}: {name} = {values[0]} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{what}: {name} is not finite")
        found[name] = value
    return found


# Steps

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    return found


def parameters_from_blocks(folder, settings, netlist_text, library_text, frame=LOW):
    stage, at_balance = first_stage(folder)
    found_passives, conductance, gm_load = passives(folder, frame)
    stage["conductance"] = conductance
    driver_tables = drivers(folder, frame)
    node_tables = nodes(folder, frame)
    hold_tables = holds(folder, frame)
    step_tables = steps(folder, frame)
    for side, edge in (("up", "rise"), ("down", "fall")):
        step = step_tables[side]
        node_tables[side].update(step=step["step"], delay=step["delay"])
        hold_tables[edge].update(release=step["release"], engage=step["engage"], hang=step["hang"],
                                 time=step["time"], node=step["node"])
    pair_area, load_area = areas(netlist_text, frame)
    matching = {"pair_area": pair_area, "load_area": load_area, **mismatch_coefficients(library_text),
                "gm_load": gm_load, "load_current": (stage["tail"] - at_balance) / 2}
    return {
        "polarity": frame.polarity,
        "corner": settings["SIGNOFF_CORNER"],
        "vdd": float(settings["SIGNOFF_VDD"]),
        "temp": float(settings["SIGNOFF_TEMP"]),
        "first_stage": stage,
        "drivers": driver_tables,
        "nodes": node_tables,
        "holds": hold_tables,
        "output_stage": output_stage(folder, frame),
        "passives": found_passives,
        "offset": offset(folder, frame),
        "matching": matching,
        "noise": noise(folder),
    }


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of one channel, run by signoff at each corner.")
    parser.add_argument("--polarity", choices=sorted(FRAMES), default="low",
                        help="low: column_buffer_low (the default), high: column_buffer_high")
    frame = FRAMES[parser.parse_args(argv).polarity]

    step = "environment"
    started = time.monotonic()
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text(encoding="ascii")
        write_spiceinit(folder, settings["PDK_ROOT"])

        step = "open-loop blocks"
        text = (frame.decks / "open_loop.sp").read_text(encoding="ascii")
        simulate(folder, "model_open_loop", expand_template(text, header, netlist, netlist_text, frame), OPEN_LOOP_FILES)

        step = "closed-loop blocks"
        text = (frame.decks / "closed_loop.sp").read_text(encoding="ascii")
        simulate(folder, "model_closed_loop", expand_template(text, header, netlist, netlist_text, frame),
                 CLOSED_LOOP_FILES)

        step = "parameter file"
        library = Path(settings["PDK_ROOT"]) / MISMATCH_LIB
        try:
            library_text = library.read_text(encoding="ascii")
        except OSError as error:
            raise BenchError(f"cannot read {library}: {error.strerror}")
        parameters = parameters_from_blocks(folder, settings, netlist_text, library_text, frame)
        parameters_path = folder / "parameters.json"
        parameters_path.write_text(json.dumps(parameters, indent=1) + "\n", encoding="ascii")
        print(f"model: blocks done in {time.monotonic() - started:.1f} s", file=sys.stderr)

        step = "settle bench on transistors"
        text = settle_deck(frame.settle.read_text(encoding="ascii"), header, netlist, netlist_text, frame)
        log = simulate(folder, "model_settle", text, ())
        transistors = echoed(log, ("rise_us", "fall_us"), "settle")
        for name, value in transistors.items():
            if value <= 0:
                raise BenchError(f"settle: {name} = {value} is not positive")
        print(f"model: settle done in {time.monotonic() - started:.1f} s", file=sys.stderr)

        step = "model"
        sys.path.insert(0, str(ROOT))
        import model.parameters
        import model.run
        try:
            model.parameters.load(parameters_path)
            figures = model.run.figures(parameters_path, folder=folder)
        except model.parameters.ParameterError as error:
            raise BenchError(f"parameter file rejected: {error}")
        except model.run.ModelError as error:
            raise BenchError(f"model run failed: {error}")
        print(f"model: model done in {time.monotonic() - started:.1f} s", file=sys.stderr)

        step = "figures"
        needed = ("model_rise_us", "model_fall_us", "gray_error_mv", "offset_sigma_mv", "noise_uvrms", "dead_band_mv")
        for name in needed:
            value = figures.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the model gave no finite {name}")
        results = {
            "rise_error_pct": error_pct(figures["model_rise_us"], transistors["rise_us"]),
            "fall_error_pct": error_pct(figures["model_fall_us"], transistors["fall_us"]),
            "gray_error_mv": abs(figures["gray_error_mv"]),
            "model_rise_us": figures["model_rise_us"],
            "transistor_rise_us": transistors["rise_us"],
            "model_fall_us": figures["model_fall_us"],
            "transistor_fall_us": transistors["fall_us"],
            "offset_sigma_mv": figures["offset_sigma_mv"],
            "noise_uvrms": figures["noise_uvrms"],
            "dead_band_mv": figures["dead_band_mv"],
        }
    except (BenchError, OSError) as error:
        print(f"model bench, {step}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model bench, {step}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
