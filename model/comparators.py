"""Comparator nodes with their drivers, and the Miller hold's enables.

A comparator node is a capacitor that integrates the net current of the devices on it: the copy
against the reference through the lock, and on a proportional node its diode as well. The block
sweeps give that current against the node's voltage and the error with the node held, the driver's
current against out and the node, and the node's capacitance against its voltage (it carries the
driver's gate, which grows as the driver turns on).

The copy takes the inn branch's current through the load mirror, whose pole lags it. We keep the
sensed share u of the pair's current, which follows tanh(gm1 e / I) through a lag, and the node
sees the error whose share that is. The lag is the one that brings the driver to half its final
current at the delay of the block step.

Each hold has an enable that opens a share s of the hold's tail. Its target S is the share that its
node asks for: the share on the way in, and once the enable holds, the share on the way back (the
upper rise's keep switch makes them differ). The enable follows a rising target through a lag.
A falling target it follows as a diode recharging its gate's capacitor in weak inversion does, so
ds/dt = -(s - S) s / t_hang, and the hold's current decays as 1/t once its node has let go. The lag
and t_hang come from the same block step, the enable following the node's voltage recorded there:
the hold's half current after the step, and its fall to a tenth after the input returns.
"""

import math

import numpy as np

from .solver import SolverError, integrate
from .tables import Curve, Surface

# The block steps are taken with out held here
STEP_OUT = 0.85

# A hold has let go once its share falls to this
HANG_SHARE = 0.1

# The keep switch counts in full once the hold carries this share of its tail. The upper channel's
# figures move by less than 1.5 points between 0.03 and 0.5.
KEEP_SHARE = 0.1

# The sensed share stays this far inside +-1, where the error it stands for is far off the tables
SENSE_LIMIT = 1 - 1e-9

# Fitted times: bounds, and bisection steps on their logarithm (to 0.01%)
FIT_LOW = 1e-11
FIT_HIGH = 1e-5
FIT_STEPS = 18

# Integration of the block step for the fits
FIT_VOLTS = 1e-4
FIT_SHARE = 1e-4
FIT_MAX_STEP = 2e-9
FIT_STEP_LIMIT = 100_000


class NodeError(ValueError):
    pass


class Node:
    def __init__(self, voltage, error, net, out, driver, levels, capacitance, tail, gm1, step, delay):
        self.net = Surface(voltage, error, net)
        self.driver = Surface(out, voltage, driver)
        self.capacitance = Curve(levels, capacitance)
        self.tail = tail
        self.gm1 = gm1
        self.step = step
        self.lag = 1.0
        self.lag = _bisect(lambda lag: self._late(lag, delay), rising=True)

    # Sensing through the mirror

    def share(self, error):
        """Share of the pair's current at an error, and its slope."""
        ratio = math.tanh(self.gm1 * error / self.tail)
        return ratio, self.gm1 / self.tail * (1 - ratio * ratio)

    def sensed(self, u):
        """Error that a sensed share stands for, and its slope."""
        if abs(u) >= SENSE_LIMIT:
            return math.copysign(math.atanh(SENSE_LIMIT), u) * self.tail / self.gm1, 0.0
        return math.atanh(u) * self.tail / self.gm1, self.tail / self.gm1 / (1 - u * u)

    def sense(self, u, error):
        """du/dt and its slopes against u and the error."""
        share, share_error = self.share(error)
        return (share - u) / self.lag, -1 / self.lag, share_error / self.lag

    # The node and its driver

    def rest(self, error):
        """Voltage where the net current falls through zero as the node rises, or the rail it presses on."""
        axis = self.net.rows
        values = [self.net(v, error) for v in axis]
        if values[0] < 0:
            return axis[0]
        if values[-1] > 0:
            return axis[-1]
        for k in range(len(axis) - 1):
            if values[k] >= 0 > values[k + 1]:
                return axis[k] + values[k] / (values[k] - values[k + 1]) * (axis[k + 1] - axis[k])
        return axis[-1]

    def travel(self, v, u):
        """dv/dt and its slopes against v and the sensed share."""
        error, error_u = self.sensed(u)
        value, value_v, value_error = self.net.evaluate(v, error)
        capacitance, capacitance_v = self.capacitance.evaluate(v)
        rate = value / capacitance
        return rate, (value_v - rate * capacitance_v) / capacitance, value_error * error_u / capacitance

    def current(self, v, out):
        """Driver current, and its slopes against v and out."""
        value, value_out, value_v = self.driver.evaluate(out, v)
        return value, value_v, value_out

    # Fit to the block step

    def _late(self, lag, delay):
        """Time from the step to the driver's half current with this lag, less the delay."""
        self.lag = lag
        end = self.rest(self.step)
        final = self.driver(STEP_OUT, end)
        if not final > 0:
            raise NodeError("the driver carries nothing at the end of the step")
        response = _StepResponse(self, 2 * delay)
        current = np.array([self.driver(STEP_OUT, v) for v in response.voltage])
        passed = np.flatnonzero(current >= final / 2)
        if passed.size == 0:
            return math.inf
        k = passed[0]
        if k == 0:
            return -delay
        fraction = (final / 2 - current[k - 1]) / (current[k] - current[k - 1])
        return response.time[k - 1] + fraction * (response.time[k] - response.time[k - 1]) - delay


class Enable:
    def __init__(self, voltage, set_share, kept_share, share, miller, current, time, node, release, engage, hang):
        self.set = Curve(voltage, set_share)
        self.kept = Curve(voltage, kept_share)
        self.hold = Surface(share, miller, current)
        self.lag = 1.0
        self.hang = 1.0
        step = _Recorded(time, node, release)
        self.lag = _bisect(lambda lag: self._engaged(step, lag, engage), rising=False)
        self.hang = _bisect(lambda time: self._released(step, time, release, hang), rising=True)

    def target(self, v, s):
        """Share that the node asks for, and its slopes against v and s."""
        going, going_v = self.set.evaluate(v)
        coming, coming_v = self.kept.evaluate(v)
        if s <= 0:
            keep, keep_s = 0.0, 0.0
        elif s < KEEP_SHARE:
            keep, keep_s = s / KEEP_SHARE, 1 / KEEP_SHARE
        else:
            keep, keep_s = 1.0, 0.0
        value = going + keep * (coming - going)
        return value, going_v + keep * (coming_v - going_v), keep_s * (coming - going)

    def travel(self, s, v):
        """ds/dt and its slopes against s and v."""
        aim, aim_v, aim_s = self.target(v, s)
        if aim >= s:
            return (aim - s) / self.lag, (aim_s - 1) / self.lag, aim_v / self.lag
        return -(s - aim) * s / self.hang, -((1 - aim_s) * s + (s - aim)) / self.hang, aim_v * s / self.hang

    def current(self, s, miller):
        """Hold current into miller, and its slopes against s and miller."""
        return self.hold.evaluate(s, miller)

    def held(self, s, aim, time):
        """Share after a time with the target held at aim, the exact solution of either branch."""
        if aim >= s:
            return aim + (s - aim) * math.exp(-time / self.lag)
        if aim <= 0:
            return s / (1 + s * time / self.hang)
        return aim / (1 - (1 - aim / s) * math.exp(-aim * time / self.hang))

    # Fits to the block step

    def _engaged(self, step, lag, engage):
        """Share at the engage time over the share at the release, less a half."""
        self.lag = lag
        shares = step.enable(self, step.release)
        at = float(np.interp(engage, shares.time, shares.share))
        return at / shares.share[-1] - 0.5

    def _released(self, step, hang, release, time):
        """Share a hang time after the release over the share at the release, less the hang share."""
        self.hang = hang
        shares = step.enable(self, release + time)
        held = float(np.interp(release, shares.time, shares.share))
        return shares.share[-1] / held - HANG_SHARE


def _bisect(function, rising):
    """Root of a monotone function between the fit bounds, on a log scale, held at a bound without one."""
    if (function(FIT_LOW) > 0) == rising:
        return FIT_LOW
    if (function(FIT_HIGH) < 0) == rising:
        return FIT_HIGH
    low, high = math.log(FIT_LOW), math.log(FIT_HIGH)
    for _ in range(FIT_STEPS):
        middle = (low + high) / 2
        if (function(math.exp(middle)) < 0) == rising:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


class _Trace:
    def __init__(self, time, share):
        self.time = time
        self.share = share


class _Recorded:
    """The node's voltage recorded through the block step, from the step on."""

    def __init__(self, time, voltage, release):
        self.time = np.asarray(time, dtype=float)
        self.voltage = np.asarray(voltage, dtype=float)
        self.release = release

    def enable(self, enable, end):
        """The enable's share from the step to end, following this node's voltage.

        The target is held over each interval of the record, cut to FIT_MAX_STEP, at the node's
        voltage in its middle, and the share moves by the exact solution of its equation.
        """
        inside = self.time[(self.time > 0) & (self.time < end)]
        edges = np.unique(np.concatenate(([0.0], inside, [self.release] if self.release < end else [], [end])))
        pieces = np.maximum(np.ceil(np.diff(edges) / FIT_MAX_STEP), 1).astype(int)
        time = np.concatenate([np.linspace(a, b, n, endpoint=False) for a, b, n in zip(edges, edges[1:], pieces)]
                              + [[end]])
        middles = np.interp((time[:-1] + time[1:]) / 2, self.time, self.voltage)
        share = np.empty(len(time))
        share[0] = enable.target(float(np.interp(0.0, self.time, self.voltage)), 0.0)[0]
        for k, (v, step) in enumerate(zip(middles, np.diff(time))):
            share[k + 1] = enable.held(share[k], enable.target(v, share[k])[0], step)
        return _Trace(time, share)


class _StepResponse:
    """The node from rest through the block step's error, out held."""

    def __init__(self, node, end):
        self.node = node
        self.mass = np.eye(2)
        start = [0.0, node.rest(0.0)]
        try:
            time, states = integrate(self, start, 0.0, end, [FIT_SHARE, FIT_VOLTS], FIT_MAX_STEP, 1e-11,
                                     FIT_STEP_LIMIT)
        except SolverError as error:
            raise NodeError(f"the block step of the node does not integrate: {error}") from None
        self.time = time
        self.voltage = states[:, 1]

    def evaluate(self, t, y):
        u, v = y
        sense, sense_u, _ = self.node.sense(u, self.node.step)
        rate, rate_v, rate_u = self.node.travel(v, u)
        return np.array([sense, rate]), np.array([[sense_u, 0.0], [rate_u, rate_v]])
