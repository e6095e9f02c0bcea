"""Input offset: the systematic part from the closed-loop sweep, the random part from matching."""

import math

import numpy as np

# pair and load device types of each channel
DEVICES = {"low": ("p", "n"), "high": ("n", "p")}


def systematic(parameters, level):
    """v(out) - level at a DAC level, from the closed-loop DC sweep, V."""
    table = parameters.offset
    return float(np.interp(level, table["level"], table["systematic"]))


def worst_systematic(parameters):
    values = parameters.offset["systematic"]
    return float(values[np.argmax(np.abs(values))])


def sigma(parameters):
    """Standard deviation of the input offset from the pair's and the load mirror's mismatch, V.

    Each side of the pair carries I/2 and each load device its own current Id. A threshold
    step dVt in a pair device is an input offset of dVt, and one in a load device moves the
    load current by gm_load dVt, which the pair balances with gm_load dVt / gm1. A relative
    current-factor error db moves a device's current by its current times db. Both sides of
    each pair of devices vary independently, so with sigma(dVt) = Avt / sqrt(WL) and
    sigma(db) = Abeta / sqrt(WL) for one device,

        sigma^2 = 2 Avt_pair^2 / A_pair + 2 (gm_load / gm1)^2 Avt_load^2 / A_load
                + (I/2 / gm1)^2 2 Abeta_pair^2 / A_pair + (Id / gm1)^2 2 Abeta_load^2 / A_load.

    The lower channel has a PMOS pair on an NMOS load, the upper channel the reverse.
    """
    matching = parameters.matching
    pair_type, load_type = DEVICES[parameters.polarity]
    gm1 = parameters.first_stage["gm1"]
    half_tail = parameters.first_stage["tail"] / 2
    pair = 2 / matching["pair_area"]
    load = 2 / matching["load_area"]

    threshold = pair * matching[f"avt_{pair_type}"] ** 2 \
        + load * (matching["gm_load"] / gm1) ** 2 * matching[f"avt_{load_type}"] ** 2
    current_factor = (half_tail / gm1) ** 2 * pair * matching[f"abeta_{pair_type}"] ** 2 \
        + (matching["load_current"] / gm1) ** 2 * load * matching[f"abeta_{load_type}"] ** 2
    return math.sqrt(threshold + current_factor)
