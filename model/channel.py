"""Large-signal transient of the channel: stage1, miller, out, the column, the comparators and the hold.

The first stage is a tanh transconductor into C1 at stage1, Rz joins stage1 to miller and
Cc joins miller to out. M10, M9, the drivers and the Miller hold are the block tables of
the corner. Each driver follows its comparator node, a capacitor charged by the node's own
devices, which sense the error through the load mirror's lag (see comparators). The hold's rise
enable follows the up node and its fall enable the down node, each opening a share of the hold's
tail, which the hold's pair then splits by miller.

The upper channel runs in the lower channel's frame (see parameters), where its pull-down
and its hold take the pull-up's place, so the same equations serve for either polarity.
"""

import math
from bisect import bisect_right

import numpy as np

from . import comparators
from .ladder import Ladder
from .solver import SolverError, integrate
from .tables import Curve, Surface

STAGE1, MILLER, OUT = 0, 1, 2

# Local error allowed per step: amplifier and column, comparator nodes, sensed and enable shares
VOLTS = 5e-6
NODE_VOLTS = 1e-3
SHARE = 1e-3

MAX_STEP = 200e-9
FIRST_STEP = 1e-11
STEP_LIMIT = 400_000

# Trips: the driver current and the out level of the trip sweep
TRIP_CURRENT = 1e-6
TRIP_OUT = 0.85

# Operating point: largest Newton step of the amplifier's voltages and of the comparator nodes
NEWTON_LIMIT = 100
NEWTON_VOLTS = 0.05
NEWTON_NODE_VOLTS = 0.2
SETTLED_VOLTS = 1e-9


class ChannelError(RuntimeError):
    pass


def _crossing(axis, values, level, rising):
    """First rising or last falling crossing of level along axis, by linear interpolation."""
    pairs = list(zip(axis, values))
    found = None
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if rising and y0 < level <= y1:
            return x0 + (level - y0) / (y1 - y0) * (x1 - x0)
        if not rising and y0 >= level > y1:
            found = x0 + (y0 - level) / (y0 - y1) * (x1 - x0)
    return found


class Stimulus:
    """Piecewise-linear voltage at inp."""

    def __init__(self, times, values):
        self.times = [float(t) for t in times]
        self.values = [float(v) for v in values]
        if len(self.times) != len(self.values) or len(self.times) < 1:
            raise ValueError("a stimulus needs matching times and values")
        if any(b <= a for a, b in zip(self.times, self.times[1:])):
            raise ValueError("stimulus times must increase")

    def __call__(self, t):
        times, values = self.times, self.values
        if t <= times[0]:
            return values[0]
        if t >= times[-1]:
            return values[-1]
        k = bisect_right(times, t) - 1
        return values[k] + (values[k + 1] - values[k]) * (t - times[k]) / (times[k + 1] - times[k])


class Trace:
    def __init__(self, channel, stimulus, times, states):
        self.channel = channel
        self.stimulus = stimulus
        self.time = times
        self.states = states

    @property
    def stage1(self):
        return self.states[:, STAGE1]

    @property
    def miller(self):
        return self.states[:, MILLER]

    @property
    def out(self):
        return self.states[:, OUT]

    @property
    def far(self):
        return self.states[:, self.channel.far]

    @property
    def pull_up(self):
        return self._driver(self.channel.pull_up, self.channel.up)

    @property
    def pull_down(self):
        return self._driver(self.channel.pull_down, self.channel.down)

    @property
    def hold(self):
        channel = self.channel
        return np.array([channel.rise_enable.current(rise, miller)[0] + channel.fall_enable.current(fall, miller)[0]
                         for rise, fall, miller in zip(self.states[:, channel.rise], self.states[:, channel.fall],
                                                       self.miller)])

    def _driver(self, node, index):
        return np.array([node.current(v, out)[0] for v, out in zip(self.states[:, index], self.out)])

    @property
    def inp(self):
        return np.array([self.stimulus(t) for t in self.time])

    @property
    def m10(self):
        return np.array([self.channel.m10(o, s) for o, s in zip(self.out, self.stage1)])

    def at(self, instant, values):
        return float(np.interp(instant, self.time, values))


class Channel:
    def __init__(self, parameters, ladder=Ladder(), load_capacitance=0.0):
        first_stage = parameters.first_stage
        drivers = parameters.drivers
        nodes = parameters.nodes
        holds = parameters.holds
        output_stage = parameters.output_stage
        passives = parameters.passives
        self.polarity = parameters.polarity

        # first stage
        self.tail = first_stage["tail"]
        self.gm1 = first_stage["gm1"]
        self.conductance = first_stage["conductance"]
        self.stage1_rest = first_stage["stage1_rest"]
        self.systematic = Curve(parameters.offset["level"], parameters.offset["systematic"])

        # second stage, drivers and hold
        self.m10 = Surface(output_stage["out"], output_stage["stage1"], output_stage["m10"])
        self.m9 = Curve(output_stage["out"], output_stage["m9"])
        self.pull_up_table = Surface(drivers["out"], drivers["error"], drivers["pull_up"])
        self.pull_down_table = Surface(drivers["out"], drivers["error"], drivers["pull_down"])
        try:
            self.pull_up = _node(nodes["up"], self.tail, self.gm1)
            self.pull_down = _node(nodes["down"], self.tail, self.gm1)
            self.rise_enable = _enable(holds["rise"])
            self.fall_enable = _enable(holds["fall"])
        except comparators.NodeError as error:
            raise ChannelError(str(error)) from None

        # passives
        self.cc = passives["cc"]
        self.rz = passives["rz"]
        self.c1 = passives["c1"]
        self.c_miller = passives["c_miller"]
        self.c_out = passives["c_out"] + load_capacitance

        # state layout: stage1, miller, out, the column's nodes, both comparator nodes, both enables,
        # both sensed shares
        self.sections = 0 if ladder is None else ladder.sections
        self.size = 9 + self.sections
        self.far = OUT + self.sections
        self.up = 3 + self.sections
        self.down = 4 + self.sections
        self.rise = 5 + self.sections
        self.fall = 6 + self.sections
        self.up_sense = 7 + self.sections
        self.down_sense = 8 + self.sections
        self._build(ladder)
        self.tolerance = np.full(self.size, VOLTS)
        self.tolerance[[self.up, self.down]] = NODE_VOLTS
        self.tolerance[[self.rise, self.fall, self.up_sense, self.down_sense]] = SHARE
        self.stimulus = None

    def _build(self, ladder):
        n = self.size
        mass = np.zeros((n, n))
        linear = np.zeros((n, n))
        constant = np.zeros(n)

        # stage1: C1, first stage's output conductance, Rz
        mass[STAGE1, STAGE1] = self.c1
        linear[STAGE1, STAGE1] = -self.conductance - 1 / self.rz
        linear[STAGE1, MILLER] = 1 / self.rz
        constant[STAGE1] = self.conductance * self.stage1_rest

        # miller: Rz, own capacitance, Cc to out
        mass[MILLER, MILLER] = self.c_miller + self.cc
        mass[MILLER, OUT] = -self.cc
        linear[MILLER, STAGE1] = 1 / self.rz
        linear[MILLER, MILLER] = -1 / self.rz

        # out: c_out and Cc
        mass[OUT, OUT] = self.c_out + self.cc
        mass[OUT, MILLER] = -self.cc

        # column
        if self.sections:
            conductance, drive = ladder.matrices()
            nodes = slice(3, 3 + self.sections)
            mass[nodes, nodes] = np.eye(self.sections) * ladder.capacitance
            linear[nodes, nodes] = -conductance
            linear[3, OUT] = drive[0]
            linear[OUT, OUT] -= drive[0]
            linear[OUT, 3] += drive[0]

        # comparator nodes, enables and sensed shares
        for index in (self.up, self.down, self.rise, self.fall, self.up_sense, self.down_sense):
            mass[index, index] = 1.0

        self.mass = mass
        self.linear = linear
        self.constant = constant

    # Device equations

    def pair(self, error):
        """Current the pair drives into stage1, and its slope against the error."""
        ratio = math.tanh(self.gm1 * error / self.tail)
        return -self.tail * ratio, -self.gm1 * (1 - ratio * ratio)

    def evaluate(self, t, y):
        inp = self.stimulus(t)
        stage1, miller, out = y[STAGE1], y[MILLER], y[OUT]
        error = inp - out
        f = self.linear @ y + self.constant
        jacobian = self.linear.copy()

        # first stage, with the systematic offset applied at its input
        current, slope = self.pair(error + self.systematic(inp))
        f[STAGE1] += current
        jacobian[STAGE1, OUT] -= slope

        # comparator nodes and their drivers, each node sensing the error through the mirror's lag
        for index, sensed, node, sign in ((self.up, self.up_sense, self.pull_up, 1.0),
                                          (self.down, self.down_sense, self.pull_down, -1.0)):
            rate, rate_u, rate_error = node.sense(y[sensed], error)
            f[sensed] += rate
            jacobian[sensed, sensed] += rate_u
            jacobian[sensed, OUT] -= rate_error
            rate, rate_v, rate_u = node.travel(y[index], y[sensed])
            f[index] += rate
            jacobian[index, index] += rate_v
            jacobian[index, sensed] += rate_u
            current, current_v, current_out = node.current(y[index], out)
            f[OUT] += sign * current
            jacobian[OUT, index] += sign * current_v
            jacobian[OUT, OUT] += sign * current_out

        # Miller hold, each enable following its own node
        for index, enable, node in ((self.rise, self.rise_enable, self.up), (self.fall, self.fall_enable, self.down)):
            rate, rate_share, rate_v = enable.travel(y[index], y[node])
            f[index] += rate
            jacobian[index, index] += rate_share
            jacobian[index, node] += rate_v
            hold, hold_share, hold_miller = enable.current(y[index], miller)
            f[MILLER] += hold
            jacobian[MILLER, MILLER] += hold_miller
            jacobian[MILLER, index] += hold_share

        # M9 sources into out, M10 sinks from it
        m9, m9_out = self.m9.evaluate(out)
        m10, m10_out, m10_stage1 = self.m10.evaluate(out, stage1)
        f[OUT] += m9 - m10
        jacobian[OUT, OUT] += m9_out - m10_out
        jacobian[OUT, STAGE1] -= m10_stage1

        return f, jacobian

    # Dead band

    def trips(self, out=TRIP_OUT, current=TRIP_CURRENT):
        """Errors where the pull-up and the pull-down pass a current, out held, V.

        The dead band between them is 2 dI/gm1 for each comparator's dI.
        """
        errors = self.pull_up_table.columns
        up = [self.pull_up_table(out, e) for e in errors]
        down = [self.pull_down_table(out, e) for e in errors]
        up_trip = _crossing(errors, up, current, rising=True)
        down_trip = _crossing(errors, down, current, rising=False)
        if up_trip is None or down_trip is None:
            raise ChannelError(f"a driver table does not pass {current * 1e6:.1f} uA at out = {out:.2f} V")
        return up_trip, down_trip

    # Operating point

    def guess(self, inp):
        out = inp + self.systematic(inp)
        stage1 = self._stage1_for_rest(out)
        y = np.zeros(self.size)
        y[STAGE1] = y[MILLER] = stage1
        y[OUT] = out
        y[3:3 + self.sections] = out
        y[self.up] = self.pull_up.rest(inp - out)
        y[self.down] = self.pull_down.rest(inp - out)
        y[self.up_sense] = self.pull_up.share(inp - out)[0]
        y[self.down_sense] = self.pull_down.share(inp - out)[0]
        y[self.rise] = self.rise_enable.target(y[self.up], 0.0)[0]
        y[self.fall] = self.fall_enable.target(y[self.down], 0.0)[0]
        return y

    def _stage1_for_rest(self, out):
        """stage1 where M10 takes exactly M9's current, by bisection on the table's axis."""
        target = self.m9(out)
        low, high = self.m10.columns[0], self.m10.columns[-1]
        if self.m10(out, low) > target or self.m10(out, high) < target:
            raise ChannelError(f"M10's table does not reach M9's {target:.3e} A at out = {out:.3f} V")
        for _ in range(60):
            middle = (low + high) / 2
            if self.m10(out, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def operating_point(self, inp):
        self.stimulus = Stimulus([0.0], [inp])
        y = self.guess(inp)
        for _ in range(NEWTON_LIMIT):
            f, jacobian = self.evaluate(0.0, y)
            try:
                update = np.linalg.solve(jacobian, -f)
            except np.linalg.LinAlgError:
                raise ChannelError(f"singular operating point at inp = {inp:.4f} V") from None
            voltages = np.abs(update[:3 + self.sections])
            largest = float(np.max(voltages)) if voltages.size else 0.0
            nodes = float(np.max(np.abs(update[[self.up, self.down]])))
            scale = min(1.0, NEWTON_VOLTS / largest if largest > 0 else 1.0,
                        NEWTON_NODE_VOLTS / nodes if nodes > 0 else 1.0)
            y = y + scale * update
            if largest < SETTLED_VOLTS and nodes < SETTLED_VOLTS:
                return y
        raise ChannelError(f"no operating point at inp = {inp:.4f} V after {NEWTON_LIMIT} Newton steps")

    # Transient

    def simulate(self, stimulus, end, samples=(), start=0.0, step_limit=STEP_LIMIT, max_step=MAX_STEP):
        """Transient from the operating point at the stimulus's first value."""
        initial = self.operating_point(stimulus(start))
        self.stimulus = stimulus
        breakpoints = list(stimulus.times) + list(samples)
        try:
            times, states = integrate(self, initial, start, end, self.tolerance, max_step,
                                      FIRST_STEP, step_limit, breakpoints)
        except SolverError as error:
            raise ChannelError(str(error)) from None
        return Trace(self, stimulus, times, states)


def _node(table, tail, gm1):
    return comparators.Node(table["voltage"], table["error"], table["net"], table["out"], table["driver"],
                            table["levels"], table["capacitance"], tail, gm1, table["step"], table["delay"])


def _enable(table):
    return comparators.Enable(table["voltage"], table["set"], table["kept"], table["share"], table["miller"],
                              table["current"], table["time"], table["node"], table["release"], table["engage"],
                              table["hang"])
