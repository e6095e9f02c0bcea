"""The two transient-sensing comparators, each with the auxiliary driver on its node.

A comparator node is either integrating (copy against reference, nothing else on it) or
proportional (a diode on the node as well). An integrating node sits on its rail at rest. Its net current, a copy of the inn branch
against a copy of I/2 + dI, is k(I/2)(tanh(gm1 e/I) - tanh(gm1 e_trip/I)), so the node
moves at a rate proportional to that difference and stops at either rail. We keep the
node as its share x of the travel between the rails (0 at rest, 1 fully driven). The
driver conducts over the last part of the travel, linearly from x = dead to x = 1.

The rate and the dead share come from the delay step of the block sweep: the node runs
at a constant rate from the step on, reaching 10% of the driver's final current at
`start` and half of it at `delay`.

A proportional node holds the diode's voltage for the copy's excess over the reference, so
the driver carries its static table current for the error, through the node's RC lag. We keep
the node as the error it stands for, lagged and held within the table's error axis, which
stands in for the node's rails.
"""

import math

START_SHARE = 0.1
DELAY_SHARE = 0.5

# The step of the delay sweep lies this far beyond the trip
STEP_BEYOND = 0.1

# The delay steps are taken with out held here
STEP_OUT = 0.85

# Softness of the rails, as a share of the travel
RAIL = 0.01


KINDS = ("integrating", "proportional")


class Comparator:
    proportional = False

    def __init__(self, table, trip, start, delay, tail, gm1, rising):
        self.table = table
        self.trip = trip
        self.tail = tail
        self.gm1 = gm1
        self.sign = 1.0 if rising else -1.0
        self.full_error = table.columns[-1] if rising else table.columns[0]

        # Dead share from start/delay, rate from the delay. A ratio below 0.2 is faster than a
        # ramp from the rest rail allows, so the dead share is held at zero then.
        ratio = start / delay
        dead = (ratio * DELAY_SHARE - START_SHARE) / (1 - START_SHARE - ratio * (1 - DELAY_SHARE))
        self.dead = min(max(dead, 0.0), 0.9)
        halfway = self.dead + DELAY_SHARE * (1 - self.dead)
        drive, _ = self.drive(trip + self.sign * STEP_BEYOND)
        self.rate = halfway / (drive * delay)

    def drive(self, error):
        """Net current of the node over k I/2, positive towards the driving rail, and its slope."""
        ratio = math.tanh(self.gm1 * error / self.tail)
        value = self.sign * (ratio - math.tanh(self.gm1 * self.trip / self.tail))
        return value, self.sign * self.gm1 / self.tail * (1 - ratio * ratio)

    def travel(self, x, error):
        """dx/dt and its slopes against x and the error."""
        drive, drive_error = self.drive(error)
        if drive > 0:
            room, room_x = _room(1 - x)
            room_x = -room_x
        else:
            room, room_x = _room(x)
        return self.rate * drive * room, self.rate * drive * room_x, self.rate * drive_error * room

    def share(self, x):
        """Share of the driver's full current at node position x, and its slope."""
        if x <= self.dead:
            return 0.0, 0.0
        if x >= 1:
            return 1.0, 0.0
        return (x - self.dead) / (1 - self.dead), 1 / (1 - self.dead)

    def current(self, x, out):
        """Driver current, and its slopes against x and out."""
        share, share_x = self.share(x)
        full, full_out, _ = self.table.evaluate(out, self.full_error)
        return full * share, full * share_x, full_out * share


class Proportional:
    proportional = True

    def __init__(self, table, trip, delay, rising):
        self.table = table
        self.trip = trip
        self.sign = 1.0 if rising else -1.0
        self.low, self.high = table.columns[0], table.columns[-1]
        self.full_error = self.high if rising else self.low

        # Lag from the delay step: the node leaves balance towards the clipped step and the
        # driver passes half its final current at `delay`.
        step = self.clip(trip + self.sign * STEP_BEYOND)[0]
        half = self.half_error(step)
        self.lag = delay / -math.log(1 - half / step)

    def clip(self, error):
        """The error held within the table's axis, and its slope."""
        if error <= self.low:
            return self.low, 0.0
        if error >= self.high:
            return self.high, 0.0
        return error, 1.0

    def half_error(self, step, out=STEP_OUT):
        """Error between balance and the step where the driver passes half the step's current."""
        final = self.table(out, step)
        low, high = 0.0, step
        for _ in range(60):
            middle = (low + high) / 2
            if self.table(out, middle) < final / 2:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def travel(self, x, error):
        """dx/dt and its slopes against x and the error."""
        target, target_error = self.clip(error)
        return (target - x) / self.lag, -1 / self.lag, target_error / self.lag

    def current(self, x, out):
        """Driver current, and its slopes against x and out."""
        value, value_out, value_x = self.table.evaluate(out, x)
        return value, value_x, value_out


def build(kind, table, trip, start, delay, tail, gm1, rising):
    if kind == "integrating":
        return Comparator(table, trip, start, delay, tail, gm1, rising)
    if kind == "proportional":
        return Proportional(table, trip, delay, rising)
    raise ValueError(f"comparator node {kind!r} is neither integrating nor proportional")


def _room(distance):
    """Slows the node as it nears a rail: distance / (distance + RAIL), linear below zero."""
    if distance < 0:
        return distance / RAIL, 1 / RAIL
    return distance / (distance + RAIL), RAIL / (distance + RAIL) ** 2
