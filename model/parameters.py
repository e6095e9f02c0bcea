"""Parameter file of the model, as written by the model bench.

Every value is in the lower channel's frame. For the upper channel (polarity "high") a voltage
is vdd less the node's and a current runs the other way, so its pull-down, the driver of its
slow edge, is the file's pull_up, M10p is m10 and M9n is m9, and its levels run from 0.2 to 1.5 V
as the lower channel's do. Its down_gate is then the file's up node and its rise's hold the
file's fall hold.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


# Layout of the file: scalars, axes (increasing), curves on one axis, surfaces on two

SCALARS = {
    "first_stage": ("tail", "gm1", "stage1_rest", "conductance"),
    "drivers": ("up_trip", "down_trip"),
    "passives": ("cc", "rz", "c1", "c_miller", "c_out"),
    "matching": ("pair_area", "load_area", "avt_p", "avt_n", "abeta_p", "abeta_n",
                 "gm_load", "load_current"),
}

AXES = {
    "first_stage": ("error",),
    "drivers": ("out", "error"),
    "output_stage": ("out", "stage1"),
    "offset": ("level",),
    "noise": ("frequency",),
}

CURVES = {
    ("first_stage", "current"): "error",
    ("output_stage", "m9"): "out",
    ("offset", "systematic"): "level",
    ("noise", "density"): "frequency",
}

SURFACES = {
    ("drivers", "pull_up"): ("out", "error"),
    ("drivers", "pull_down"): ("out", "error"),
    ("output_stage", "m10"): ("out", "stage1"),
}

POSITIVE = {
    ("first_stage", "tail"), ("first_stage", "gm1"),
    ("passives", "cc"), ("passives", "rz"), ("passives", "c1"),
    ("passives", "c_miller"), ("passives", "c_out"),
    ("matching", "pair_area"), ("matching", "load_area"), ("matching", "gm_load"),
    ("matching", "load_current"),
}

NOT_NEGATIVE = {
    ("matching", "avt_p"), ("matching", "avt_n"), ("matching", "abeta_p"), ("matching", "abeta_n"),
}

# Currents that are >= 0 by the file's sign convention. A few nA of leakage can come out
# negative from the sweeps, so we accept down to -1 uA, far above leakage and far below
# any driver or M9 current with its sign flipped.
SOURCING = {("drivers", "pull_up"), ("drivers", "pull_down"), ("output_stage", "m10"),
            ("output_stage", "m9")}
SIGN_TOLERANCE = 1e-6

NOISE_BAND = (1.0, 1e6)

POLARITIES = ("low", "high")

NODES = ("up_node", "down_node")
NODE_KINDS = ("integrating", "proportional")

# The driver tables must reach beyond both trips, so that a full step finds the drivers on.
TRIP_MARGIN = 5e-3

# Comparator nodes and the holds that follow them: the rise's hold on the up node, the fall's on the down node
SIDES = ("up", "down")
EDGES = {"rise": "up", "fall": "down"}

# Shares of a hold's tail are within 0 and 1, but for rounding
SHARE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Parameters:
    polarity: str
    corner: str
    vdd: float
    temp: float
    first_stage: dict
    drivers: dict
    output_stage: dict
    nodes: dict
    holds: dict
    passives: dict
    offset: dict
    matching: dict
    noise: dict
    path: str


# Checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    return float(value)


def _group(data, group):
    if group not in data:
        raise ParameterError(f"{group}: missing")
    if not isinstance(data[group], dict):
        raise ParameterError(f"{group}: not an object")
    return data[group]


def _field(data, group, key):
    fields = _group(data, group)
    if key not in fields:
        raise ParameterError(f"{group}.{key}: missing")
    return fields[key]


def _vector(name, value, length=None):
    if not isinstance(value, list):
        raise ParameterError(f"{name}: not a list")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name}: {len(value)} values, expected {length}")
    return np.array([_number(f"{name}[{k}]", item) for k, item in enumerate(value)])


def _axis(name, value):
    axis = _vector(name, value)
    if len(axis) < 2:
        raise ParameterError(f"{name}: an axis needs at least 2 values")
    if not np.all(np.diff(axis) > 0):
        raise ParameterError(f"{name}: not increasing")
    return axis


def _surface(name, value, rows, columns):
    if not isinstance(value, list):
        raise ParameterError(f"{name}: not a list")
    if len(value) != rows:
        raise ParameterError(f"{name}: {len(value)} rows, expected {rows}")
    return np.array([_vector(f"{name}[{k}]", row, columns) for k, row in enumerate(value)])


# Loading

def check(data, path="<data>"):
    """Validate the decoded JSON of a parameter file and return Parameters."""
    if not isinstance(data, dict):
        raise ParameterError("the file is not a JSON object")

    if "polarity" not in data:
        raise ParameterError("polarity: missing")
    if data["polarity"] not in POLARITIES:
        raise ParameterError(f"polarity: {data['polarity']!r} is neither 'low' nor 'high'")
    if "corner" not in data:
        raise ParameterError("corner: missing")
    if not isinstance(data["corner"], str):
        raise ParameterError("corner: not a string")
    vdd = _number("vdd", data["vdd"]) if "vdd" in data else None
    temp = _number("temp", data["temp"]) if "temp" in data else None
    if vdd is None:
        raise ParameterError("vdd: missing")
    if temp is None:
        raise ParameterError("temp: missing")

    groups = {name: {} for name in ("first_stage", "drivers", "output_stage",
                                     "passives", "offset", "matching", "noise")}

    for group, keys in SCALARS.items():
        for key in keys:
            groups[group][key] = _number(f"{group}.{key}", _field(data, group, key))
    for group, keys in AXES.items():
        for key in keys:
            groups[group][key] = _axis(f"{group}.{key}", _field(data, group, key))
    for (group, key), axis in CURVES.items():
        groups[group][key] = _vector(f"{group}.{key}", _field(data, group, key),
                                     len(groups[group][axis]))
    for (group, key), (rows, columns) in SURFACES.items():
        groups[group][key] = _surface(f"{group}.{key}", _field(data, group, key),
                                      len(groups[group][rows]), len(groups[group][columns]))

    for group, key in POSITIVE:
        if groups[group][key] <= 0:
            raise ParameterError(f"{group}.{key}: must be positive, got {groups[group][key]!r}")
    for group, key in NOT_NEGATIVE:
        if groups[group][key] < 0:
            raise ParameterError(f"{group}.{key}: must not be negative, got {groups[group][key]!r}")
    for group, key in SOURCING:
        if np.min(groups[group][key]) < -SIGN_TOLERANCE:
            raise ParameterError(f"{group}.{key}: negative current {np.min(groups[group][key])!r}, "
                                 f"the sign convention makes it >= 0")
    if np.min(groups["noise"]["density"]) < 0:
        raise ParameterError("noise.density: negative density")

    drivers = groups["drivers"]
    for key in NODES:
        kind = _field(data, "drivers", key)
        if kind not in NODE_KINDS:
            raise ParameterError(f"drivers.{key}: {kind!r} is neither 'integrating' nor 'proportional'")
        drivers[key] = kind
    if not drivers["down_trip"] < 0 < drivers["up_trip"]:
        raise ParameterError(f"drivers.up_trip, drivers.down_trip: expected down_trip < 0 < up_trip, "
                             f"got {drivers['down_trip']!r} and {drivers['up_trip']!r}")
    if drivers["error"][0] > drivers["down_trip"] - TRIP_MARGIN or \
            drivers["error"][-1] < drivers["up_trip"] + TRIP_MARGIN:
        raise ParameterError("drivers.error: does not reach 5 mV beyond both trips")
    for row, level in enumerate(drivers["out"]):
        if drivers["pull_up"][row][-1] <= 0:
            raise ParameterError(f"drivers.pull_up[{row}]: no current at the top of the error axis (out {level:g} V)")
        if drivers["pull_down"][row][0] <= 0:
            raise ParameterError(f"drivers.pull_down[{row}]: no current at the bottom of the error axis (out {level:g} V)")

    frequency = groups["noise"]["frequency"]
    low, high = NOISE_BAND
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ParameterError(f"noise.frequency: {frequency[0]:g} to {frequency[-1]:g} Hz "
                             f"does not cover {low:g} to {high:g} Hz")

    nodes = {side: _node(data, side) for side in SIDES}
    holds = {edge: _hold(data, edge) for edge in EDGES}

    return Parameters(polarity=data["polarity"], corner=data["corner"], vdd=vdd, temp=temp, path=str(path),
                      nodes=nodes, holds=holds, **groups)


def _part(data, group, key):
    part = _field(data, group, key)
    if not isinstance(part, dict):
        raise ParameterError(f"{group}.{key}: not an object")
    return part


def _entry(part, name, key):
    if key not in part:
        raise ParameterError(f"{name}.{key}: missing")
    return part[key]


def _node(data, side):
    name = f"nodes.{side}"
    part = _part(data, "nodes", side)
    found = {}
    for key in ("voltage", "error", "out", "levels"):
        found[key] = _axis(f"{name}.{key}", _entry(part, name, key))
    found["capacitance"] = _vector(f"{name}.capacitance", _entry(part, name, "capacitance"), len(found["levels"]))
    if np.min(found["capacitance"]) <= 0:
        raise ParameterError(f"{name}.capacitance: must be positive")
    found["net"] = _surface(f"{name}.net", _entry(part, name, "net"), len(found["voltage"]), len(found["error"]))
    found["driver"] = _surface(f"{name}.driver", _entry(part, name, "driver"), len(found["out"]), len(found["voltage"]))
    for key in ("step", "delay"):
        found[key] = _number(f"{name}.{key}", _entry(part, name, key))
    if np.min(found["driver"]) < -SIGN_TOLERANCE:
        raise ParameterError(f"{name}.driver: negative current {np.min(found['driver'])!r}, "
                             f"the sign convention makes it >= 0")
    if (side == "up") != (found["step"] > 0):
        raise ParameterError(f"{name}.step: {found['step']!r} steps away from the {side} driver")
    if found["delay"] <= 0:
        raise ParameterError(f"{name}.delay: must be positive, got {found['delay']!r}")

    # the node's own devices must bring it back inside the swept voltages
    if np.min(found["net"][0]) < 0 or np.max(found["net"][-1]) > 0:
        raise ParameterError(f"{name}.net: does not push the node back from both ends of its voltage axis")
    return found


def _hold(data, edge):
    name = f"holds.{edge}"
    part = _part(data, "holds", edge)
    found = {}
    for key in ("voltage", "share", "miller", "time"):
        found[key] = _axis(f"{name}.{key}", _entry(part, name, key))
    found["node"] = _vector(f"{name}.node", _entry(part, name, "node"), len(found["time"]))
    for key in ("set", "kept"):
        found[key] = _vector(f"{name}.{key}", _entry(part, name, key), len(found["voltage"]))
    found["current"] = _surface(f"{name}.current", _entry(part, name, "current"),
                                len(found["share"]), len(found["miller"]))
    for key in ("release", "engage", "hang"):
        found[key] = _number(f"{name}.{key}", _entry(part, name, key))
        if found[key] <= 0:
            raise ParameterError(f"{name}.{key}: must be positive, got {found[key]!r}")
    for key in ("set", "kept", "share"):
        if np.min(found[key]) < -SHARE_TOLERANCE or np.max(found[key]) > 1 + SHARE_TOLERANCE:
            raise ParameterError(f"{name}.{key}: shares must lie within 0 and 1")
    if found["engage"] >= found["release"]:
        raise ParameterError(f"{name}.engage: must come before {name}.release")
    if found["time"][0] > 0 or found["time"][-1] < found["release"] + found["hang"]:
        raise ParameterError(f"{name}.time: does not cover the step to the hold's release")
    return found


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(data, path)
