# Tests of the channel model on synthetic parameters with known answers.

import json
import math

import numpy as np
import pytest

from model import comparators, figures, gray, noise, offset
from model.channel import MILLER, OUT, STAGE1, Channel, Stimulus
from model.comparators import KEEP_SHARE, Enable, Node
from model.ladder import Ladder
from model.loop import Loop
from model.parameters import ParameterError, check, load
from model.run import gray_lines, settle, settle_stimulus, write_lines, write_settle
from model.solver import integrate
from model.tables import Surface

TAIL = 7.5e-6
GM1 = 9e-5
CC = 5e-12
RZ = 5.09e4
UP_TRIP = 0.0075
DOWN_TRIP = -0.0285
UP_CURRENT = 0.8e-3
DOWN_CURRENT = 0.35e-3
UP_DELAY = 60e-9
DOWN_DELAY = 90e-9
M9 = 19e-6

# Comparator nodes: each is pulled towards its static voltage through 2 uS into 100 fF, a 50 ns
# time constant, and its static voltage crosses from rest to driven over 2 mV past the trip
NODE_CONDUCTANCE = 2e-6
NODE_CAPACITANCE = 100e-15
UP_REST, UP_DRIVEN = 3.0, 1.0
DOWN_REST, DOWN_DRIVEN = 0.1, 2.3
SWING = 2e-3

# Holds: engaged through a 20 ns lag and let go with a 15 ns hang
HOLD_LAG = 20e-9
HOLD_HANG = 15e-9
RELEASE = 1.5e-6


# Synthetic corner

def m10_current(out, stage1):
    """EKV-like sink of about 19 uA at 0.6 V on stage1, with some output conductance."""
    x = (stage1 - 0.642) / 0.07
    return 100e-6 * math.log1p(math.exp(x)) ** 2 * (1 + 0.5 * (out - 0.85))


def clip(value):
    return min(max(value, 0.0), 1.0)


def up_static(error):
    return UP_REST + (UP_DRIVEN - UP_REST) * clip((error - UP_TRIP) / SWING)


def down_static(error):
    return DOWN_REST + (DOWN_DRIVEN - DOWN_REST) * clip((DOWN_TRIP - error) / SWING)


def up_share(v):
    """The pull-up and its enable open below 2.5 V and are fully open at 1.5 V."""
    return clip(2.5 - v)


def down_share(v):
    return clip(v - 0.8)


def hold_current(share, miller):
    return share * min(max(-200e-6 * (miller - 0.6), -100e-6), 100e-6)


def node_data(static, share, full, step, delay, aid):
    voltage = [round(0.05 * k, 6) for k in range(67)]
    error = list(np.linspace(-0.1, 0.1, 401))
    outs = [0.2, 0.85, 1.5]
    levels = [round(0.1 * k, 6) for k in range(34)]
    return {
        "voltage": voltage, "error": error,
        "net": [[NODE_CONDUCTANCE * (static(e) - v) for e in error] for v in voltage],
        "out": outs, "driver": [[aid * full(o) * share(v) for v in voltage] for o in outs],
        "levels": levels, "capacitance": [NODE_CAPACITANCE] * len(levels),
        "step": step, "delay": delay,
    }


def hold_data(share, rest, driven, aid):
    voltage = [round(0.05 * k, 6) for k in range(67)]
    shares = [0.0, 0.25, 0.5, 0.75, 1.0]
    miller = list(np.linspace(0.0, 1.2, 13))
    return {
        "voltage": voltage, "set": [share(v) for v in voltage], "kept": [share(v) for v in voltage],
        "share": shares, "miller": miller,
        "current": [[aid * hold_current(s, m) for m in miller] for s in shares],
        # the node's voltage through the block step: driven at the step, back at rest at the release
        "time": [-1e-9, 0.0, 1e-12, RELEASE, RELEASE + 1e-12, 3e-6],
        "node": [rest, rest, driven, driven, rest, rest],
        "release": RELEASE, "engage": HOLD_LAG * math.log(2), "hang": 9 * HOLD_HANG,
    }


def parameter_data(c1=4e-13, c_miller=1e-13, aided=True):
    first_error = np.linspace(-0.3, 0.3, 61)
    driver_error = np.linspace(-0.1, 0.1, 401)
    driver_out = [0.2, 0.85, 1.5]
    outs = np.linspace(0.1, 1.7, 17)
    stage1 = np.linspace(0.0, 1.6, 81)

    # without aid the drivers and the hold carry only pA, leaving the bare two-stage amplifier
    aid = 1.0 if aided else 1e-9

    # the drivers weaken as out nears their own rail
    def pull_up_full(out):
        return UP_CURRENT * (1.2 - 0.2 * out)

    def pull_down_full(out):
        return DOWN_CURRENT * (0.8 + 0.2 * out)

    def pull_up(out, e):
        return aid * pull_up_full(out) * clip((e - UP_TRIP) / 0.002)

    def pull_down(out, e):
        return aid * pull_down_full(out) * clip((DOWN_TRIP - e) / 0.002)

    frequency = np.logspace(0, 6, 61)
    return {
        "polarity": "low", "corner": "tt", "vdd": 3.3, "temp": 27.0,
        "first_stage": {
            "error": list(first_error),
            "current": [-TAIL * math.tanh(GM1 * e / TAIL) for e in first_error],
            "tail": TAIL, "gm1": GM1, "stage1_rest": 0.6, "conductance": 2e-7,
        },
        "drivers": {
            "out": driver_out, "error": list(driver_error),
            "pull_up": [[pull_up(o, e) for e in driver_error] for o in driver_out],
            "pull_down": [[pull_down(o, e) for e in driver_error] for o in driver_out],
            "up_trip": UP_TRIP, "down_trip": DOWN_TRIP,
            "up_node": "integrating", "down_node": "integrating",
        },
        "nodes": {
            "up": node_data(up_static, up_share, pull_up_full, UP_TRIP + 0.1, UP_DELAY, aid),
            "down": node_data(down_static, down_share, pull_down_full, DOWN_TRIP - 0.1, DOWN_DELAY, aid),
        },
        "holds": {
            "rise": hold_data(up_share, UP_REST, UP_DRIVEN, aid),
            "fall": hold_data(down_share, DOWN_REST, DOWN_DRIVEN, aid),
        },
        "output_stage": {
            "out": list(outs), "stage1": list(stage1),
            "m10": [[m10_current(o, s) for s in stage1] for o in outs],
            "m9": [M9 * (1 - 0.05 * (o - 0.85)) for o in outs],
        },
        "passives": {"cc": CC, "rz": RZ, "c1": c1, "c_miller": c_miller, "c_out": 2e-12},
        "offset": {"level": [0.2, 1.5], "systematic": [-1e-3, 1e-3]},
        "matching": {
            "pair_area": 1.6e-10, "load_area": 6.0e-11, "avt_p": 4.5e-9, "avt_n": 7.0e-9,
            "abeta_p": 4.0e-9, "abeta_n": 5.0e-9, "gm_load": 2.5e-5, "load_current": 3.8e-6,
        },
        "noise": {"frequency": list(frequency), "density": [20e-9] * len(frequency)},
    }


@pytest.fixture(scope="module")
def parameters():
    return check(parameter_data())


# Column

def ladder_closed_form(time, sections, resistance, capacitance):
    """Far end of an R-first ladder after a 1 V step, from its sine modes.

    With the source node grounded and the far end open, the node equations have the
    modes sin(j theta_k), theta_k = (2k - 1) pi / (2N + 1), at rates 4 sin^2(theta_k / 2) / RC.
    """
    j = np.arange(1, sections + 1)
    far = np.ones_like(time)
    for k in range(1, sections + 1):
        theta = (2 * k - 1) * math.pi / (2 * sections + 1)
        shape = np.sin(j * theta)
        weight = -np.sum(shape) / np.sum(shape ** 2)
        rate = 4 * math.sin(theta / 2) ** 2 / (resistance * capacitance)
        far += weight * shape[-1] * np.exp(-rate * time)
    return far


class LadderFromIdealSource:
    def __init__(self, ladder):
        self.conductance, self.drive = ladder.matrices()
        self.mass = np.eye(ladder.sections) * ladder.capacitance

    def evaluate(self, t, y):
        return -self.conductance @ y + self.drive, -self.conductance


def test_ladder_modes_match_closed_form():
    time = np.linspace(0, 5e-6, 501)
    expected = ladder_closed_form(time, 10, 100.0, 68e-12)
    assert np.max(np.abs(Ladder().far_step(time) - expected)) < 1e-9


def test_ladder_integrated_matches_closed_form():
    ladder = Ladder()
    times, states = integrate(LadderFromIdealSource(ladder), np.zeros(10), 0.0, 5e-6,
                              np.full(10, 5e-6), 100e-9, 1e-11, 20000)
    expected = ladder_closed_form(times, 10, 100.0, 68e-12)
    assert np.max(np.abs(states[:, -1] - expected)) < 0.01


def test_ladder_settles_to_two_per_mille_in_1964_ns():
    # an ideal source settles the column's far end to 2.6 mV of 1.3 V in 1.964 us
    time = np.linspace(0, 4e-6, 400001)
    far = ladder_closed_form(time, 10, 100.0, 68e-12)
    outside = np.where(np.abs(far - 1) > 2e-3)[0][-1]
    assert time[outside + 1] == pytest.approx(1.964e-6, abs=2e-9)


# Linear loop

def state_space_step(time, numerator, denominator):
    """Step of (n1 s + n0) / (s^2 + b s + c) from its companion-form state equations."""
    n1, n0 = numerator
    b, c = denominator
    a = np.array([[0.0, 1.0], [-c, -b]])
    rates, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    drive = np.array([0.0, 1.0])
    output = np.array([n0, n1])
    response = []
    for t in time:
        # x(t) = A^-1 (e^{At} - I) B
        growth = vectors @ np.diag((np.exp(rates * t) - 1) / rates) @ inverse
        response.append(np.real(output @ growth @ drive))
    return np.array(response)


def test_loop_without_zero_is_a_textbook_second_order():
    # zero at infinity and p1 tiny: H = wu p2 / (s^2 + p2 s + wu p2)
    loop = Loop(gm1=GM1, gm10=5e-4, g1=1e-12, g2=1e-12, cc=CC, rz=1 / 5e-4, c_load=100e-12)
    wn = math.sqrt(loop.crossover * loop.p2)
    zeta = loop.p2 / (2 * wn)
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    time = np.linspace(0, 2e-6, 201)
    expected = 1 - np.exp(-zeta * wn * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))
    assert np.max(np.abs(loop.step(time) - expected)) < 1e-6


def test_loop_step_matches_state_space():
    loop = Loop(gm1=GM1, gm10=5e-4, g1=2e-7, g2=1e-5, cc=CC, rz=RZ, c_load=100e-12)
    a = loop.gain * loop.p1 * loop.p2
    b = loop.p1 + loop.p2 + a / loop.zero
    c = (1 + loop.gain) * loop.p1 * loop.p2
    time = np.linspace(0, 2e-6, 81)
    expected = state_space_step(time, (a / loop.zero, a), (b, c))
    assert np.max(np.abs(loop.step(time) - expected)) < 1e-6
    assert loop.crossover == pytest.approx(GM1 / CC)
    assert loop.zero == pytest.approx(1 / (CC * (RZ - 1 / 5e-4)))


def test_channel_small_step_follows_two_poles_and_a_zero():
    # with C1 and c_miller negligible the channel's small-signal loop is exactly second order
    small = check(parameter_data(c1=1e-17, c_miller=1e-17))
    level, step, edge = 0.85, 1e-3, 1e-6
    channel = Channel(small, ladder=None, load_capacitance=100e-12)
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12], [level, level, level + step]),
                             edge + 3e-6, max_step=5e-9)
    rest = trace.at(edge, trace.out)
    final = trace.at(edge + 3e-6, trace.out)
    loop = Loop.at_rest(small, level, 100e-12)
    time = np.linspace(0, 2e-6, 201)
    model = (np.interp(edge + time, trace.time, trace.out) - rest) / (final - rest)
    assert np.max(np.abs(model - loop.step(time) / loop.step(10e-6))) < 0.02


# First stage

@pytest.fixture(scope="module")
def bare():
    return check(parameter_data(aided=False))


@pytest.mark.parametrize("jump, sign", [(-0.3, 1), (0.3, -1)])
def test_first_stage_ramps_miller_at_tail_over_its_capacitance(bare, jump, sign):
    # out pinned by a huge load, so all of I flows through Rz and ramps miller, stage1 riding on it
    channel = Channel(bare, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 10e-9], [0.85, 0.85, 0.85 + jump]), edge + 0.6e-6,
                             max_step=5e-9)
    early, late = edge + 0.1e-6, edge + 0.5e-6
    slope = (trace.at(late, trace.miller) - trace.at(early, trace.miller)) / (late - early)
    assert slope == pytest.approx(sign * TAIL / (CC + 1e-13 + 4e-13), rel=0.03)


def test_fall_slews_cc_at_tail_over_cc(bare):
    # Into 100 pF M10 sinks what the fall needs, so miller moves against out at I/Cc. Out itself
    # first drops by the Rz step of stage1, so its own slope is not the measure.
    channel = Channel(bare, ladder=None, load_capacitance=100e-12)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 10e-9], [1.5, 1.5, 0.2]), edge + 0.6e-6, max_step=5e-9)
    early, late = edge + 0.15e-6, edge + 0.35e-6
    across = trace.miller - trace.out
    swing = (trace.at(late, across) - trace.at(early, across)) / (late - early)
    assert swing == pytest.approx(TAIL / CC, rel=0.03)
    assert trace.at(late, trace.out) < trace.at(early, trace.out) - 0.2


def test_hold_keeps_miller_on_a_rise(parameters):
    # with the hold the same pinned rise leaves miller within 50 mV of rest, not 0.6 V below it
    channel = Channel(parameters, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 10e-9], [0.85, 0.85, 1.15]), edge + 0.6e-6,
                             max_step=5e-9)
    assert abs(trace.at(edge + 0.5e-6, trace.miller) - trace.at(edge, trace.miller)) < 0.05


def test_hold_follows_its_enable_not_the_error(parameters):
    # miller held at 0.4 V, 0.2 V below the hold's centre, with no current in Rz
    channel = Channel(parameters, ladder=None)
    y = channel.guess(0.85)
    y[STAGE1] = y[MILLER] = 0.4

    # rise enable fully open while the error has already fallen back into the dead band
    channel.stimulus = Stimulus([0.0], [y[OUT]])
    y[channel.rise] = 1.0
    f, _ = channel.evaluate(0.0, y)
    assert f[MILLER] == pytest.approx(40e-6, rel=1e-6)

    # the fall enable half open, the rise enable shut although its node is driven far past the trip
    y[channel.rise], y[channel.fall] = 0.0, 0.5
    y[channel.up] = UP_DRIVEN
    channel.stimulus = Stimulus([0.0], [y[OUT] + 0.1])
    f, _ = channel.evaluate(0.0, y)
    assert f[MILLER] == pytest.approx(20e-6, rel=1e-6)


@pytest.mark.parametrize("inp, up, down, rise, fall", [
    (0.85, UP_REST, DOWN_REST, 0.02, 0.01),
    (0.95, 1.8, 0.4, 0.3, 0.01),
    (0.7, 2.9, 1.4, 0.05, 0.55),
])
def test_jacobian_matches_differences(parameters, inp, up, down, rise, fall):
    channel = Channel(parameters)
    channel.stimulus = Stimulus([0.0], [inp])
    y = channel.guess(0.85)
    y[[STAGE1, MILLER, OUT]] = [0.45, 0.55, 0.853]
    y[3:3 + channel.sections] = np.linspace(0.84, 0.8, channel.sections)
    y[channel.up], y[channel.down], y[channel.rise], y[channel.fall] = up, down, rise, fall
    y[channel.up_sense], y[channel.down_sense] = 0.2, -0.1
    f, jacobian = channel.evaluate(0.0, y)
    for k in range(channel.size):
        step = 1e-7
        shifted = y.copy()
        shifted[k] += step
        column = (channel.evaluate(0.0, shifted)[0] - f) / step
        assert column == pytest.approx(jacobian[:, k], rel=1e-3, abs=1e-9)


def test_operating_point_carries_the_systematic_offset(parameters):
    channel = Channel(parameters)
    for level, shift in [(0.2, -1e-3), (0.85, 0.0), (1.5, 1e-3)]:
        point = channel.operating_point(level)
        assert point[2] == pytest.approx(level + shift, abs=1e-4)
        assert point[channel.far] == pytest.approx(point[2], abs=1e-9)
        assert point[channel.up] == pytest.approx(UP_REST, abs=1e-6)
        assert point[channel.down] == pytest.approx(DOWN_REST, abs=1e-6)
        assert point[channel.rise] == 0 and point[channel.fall] == 0


def test_trips_from_driver_tables(parameters):
    up_trip, down_trip = Channel(parameters).trips()
    # 1 uA on a 2 mV ramp to 0.8 mA x 1.03 at 0.85 V, and to 0.35 mA x 0.97 on the other side
    assert up_trip == pytest.approx(UP_TRIP + 0.002 * 1e-6 / (UP_CURRENT * 1.03), abs=1e-7)
    assert down_trip == pytest.approx(DOWN_TRIP - 0.002 * 1e-6 / (DOWN_CURRENT * 0.97), abs=1e-7)


@pytest.mark.parametrize("jump, delay, final", [
    (UP_TRIP + 0.1, UP_DELAY, UP_CURRENT * (1.2 - 0.2 * 0.6)),
    (DOWN_TRIP - 0.1, DOWN_DELAY, DOWN_CURRENT * (0.8 + 0.2 * 0.6)),
])
def test_driver_passes_half_current_at_its_delay(parameters, jump, delay, final):
    # out pinned at 0.6 V, inp stepped 100 mV beyond the trip as the delays are measured
    channel = Channel(parameters, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12], [0.6, 0.6, 0.6 + jump]), edge + 1e-6,
                             max_step=1e-9)
    current = trace.pull_up if jump > 0 else trace.pull_down
    assert trace.at(edge + 1e-6, current) == pytest.approx(final, rel=0.01)
    after = np.where(current >= final / 2)[0][0]
    crossing = np.interp(final / 2, current[after - 1:after + 1], trace.time[after - 1:after + 1])
    assert crossing - edge == pytest.approx(delay, rel=0.03)


# Comparator nodes

def up_node(capacitance=NODE_CAPACITANCE, delay=UP_DELAY, sloped=False):
    data = node_data(up_static, up_share, lambda out: UP_CURRENT, UP_TRIP + 0.1, delay, 1.0)
    top = 2 * capacitance if sloped else capacitance
    return Node(data["voltage"], data["error"], data["net"], data["out"], data["driver"], [0.0, 3.3],
                [capacitance, top], TAIL, GM1, data["step"], delay)


@pytest.mark.parametrize("error, expected", [(0.0, UP_REST), (UP_TRIP + SWING / 2, 2.0), (0.1, UP_DRIVEN)])
def test_node_rests_at_its_static_voltage(error, expected):
    assert up_node().rest(error) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sign, expected", [(1.0, 3.3), (-1.0, 0.0)])
def test_node_pressed_on_either_rail_rests_there(sign, expected):
    # a net current of one sign at every voltage presses the node onto that end of its axis
    node = up_node()
    rows, columns = node.net.rows, node.net.columns
    node.net = Surface(rows, columns, [[sign * 1e-6] * len(columns)] * len(rows))
    assert node.rest(0.0) == expected


def test_node_moves_at_its_net_current_over_its_capacitance():
    node = up_node()
    v, u = 2.4, math.tanh(GM1 * (UP_TRIP + 0.1) / TAIL)
    rate, _, _ = node.travel(v, u)
    assert rate == pytest.approx(NODE_CONDUCTANCE * (UP_DRIVEN - v) / NODE_CAPACITANCE, rel=1e-9)


def test_node_slopes_match_differences_with_a_sloped_capacitance():
    # the capacitance doubles from 0 V to 3.3 V, so dv/dt carries its slope as well
    node = up_node(capacitance=50e-15, sloped=True)
    # shares of 0.095 and 0.102 stand for errors of 7.9 and 8.5 mV, where the static voltage moves
    for v, u in ((2.4, 0.102), (1.2, 0.095), (2.9, -0.3)):
        rate, rate_v, rate_u = node.travel(v, u)
        step = 1e-7
        assert (node.travel(v + step, u)[0] - rate) / step == pytest.approx(rate_v, rel=1e-3)
        assert (node.travel(v, u + step)[0] - rate) / step == pytest.approx(rate_u, rel=1e-3, abs=1.0)
        sense, sense_u, sense_error = node.sense(u, 0.01)
        assert (node.sense(u, 0.01 + step)[0] - sense) / step == pytest.approx(sense_error, rel=1e-3)
        assert sense_u == pytest.approx(-1 / node.lag)


def test_sensed_share_stands_for_its_error():
    node = up_node()
    for error in (-0.05, 0.0, UP_TRIP, 0.2):
        assert node.sensed(node.share(error)[0])[0] == pytest.approx(error, rel=1e-6, abs=1e-12)
    # a share at the rail stands for an error far off the tables, not an infinite one
    assert node.sensed(1.0)[0] == pytest.approx(math.atanh(comparators.SENSE_LIMIT) * TAIL / GM1)
    assert node.sensed(-1.0)[0] == pytest.approx(-math.atanh(comparators.SENSE_LIMIT) * TAIL / GM1)


def test_mirror_lag_of_a_fast_node():
    # A node of 0.1 fF sits at its static voltage, so the driver reaches half its current where the
    # sensed share passes that of trip + 1 mV: t = lag ln(u_step / (u_step - u_half)).
    delay = 50e-9
    node = up_node(capacitance=0.1e-15, delay=delay)
    step, half = math.tanh(GM1 * (UP_TRIP + 0.1) / TAIL), math.tanh(GM1 * (UP_TRIP + 1e-3) / TAIL)
    assert node.lag == pytest.approx(delay / math.log(step / (step - half)), rel=0.02)


def test_mirror_lag_held_at_its_bound_when_the_node_alone_is_late():
    # the node alone needs 50 ns x ln 2 = 34.7 ns to half current, longer than a 20 ns delay
    assert up_node(delay=20e-9).lag == comparators.FIT_LOW
    assert up_node(delay=60e-9).lag > 1e-9


# Hold enables

def enable(data):
    return Enable(data["voltage"], data["set"], data["kept"], data["share"], data["miller"], data["current"],
                  data["time"], data["node"], data["release"], data["engage"], data["hang"])


@pytest.mark.parametrize("share, rest, driven", [(up_share, UP_REST, UP_DRIVEN), (down_share, DOWN_REST, DOWN_DRIVEN)])
def test_enable_lag_and_hang_from_the_block_step(share, rest, driven):
    # the node jumps to full drive: s = 1 - exp(-t / lag), half at lag ln 2; and back to rest:
    # s = 1 / (1 + t / hang), a tenth at 9 hang
    found = enable(hold_data(share, rest, driven, 1.0))
    assert found.lag == pytest.approx(HOLD_LAG, rel=0.01)
    assert found.hang == pytest.approx(HOLD_HANG, rel=0.01)


def test_enable_lets_go_as_one_over_time():
    found = enable(hold_data(up_share, UP_REST, UP_DRIVEN, 1.0))
    for s in (1.0, 0.3, 0.01):
        rate, rate_s, rate_v = found.travel(s, UP_REST)
        assert rate == pytest.approx(-s * s / found.hang, rel=1e-9)
        assert rate_s == pytest.approx(-2 * s / found.hang, rel=1e-9)
    rate, _, _ = found.travel(0.2, 2.0)
    assert rate == pytest.approx((0.5 - 0.2) / found.lag, rel=1e-9)


def latch_data():
    # set only below 1.2 V, kept wherever the driver conducts
    data = hold_data(up_share, UP_REST, UP_DRIVEN, 1.0)
    data["set"] = [1.0 if v < 1.2 else 0.0 for v in data["voltage"]]
    return data


@pytest.mark.parametrize("s, expected", [(0.0, 0.0), (KEEP_SHARE / 2, 0.25), (0.5, 0.5), (1.0, 0.5)])
def test_latched_enable_asks_for_the_kept_share_once_it_holds(s, expected):
    found = enable(latch_data())
    assert found.target(2.0, s)[0] == pytest.approx(expected, rel=1e-9)
    # at full drive the set share wins whatever the enable holds
    assert found.target(1.0, s)[0] == pytest.approx(1.0)


def run_enable(found, times, voltages, end):
    class OnNode:
        mass = np.eye(1)

        def evaluate(self, t, y):
            rate, rate_s, _ = found.travel(y[0], float(np.interp(t, times, voltages)))
            return np.array([rate]), np.array([[rate_s]])

    return integrate(OnNode(), [0.0], 0.0, end, [1e-4], 5e-9, 1e-11, 100000, times)


def test_latch_holds_only_after_a_full_drive():
    found = enable(latch_data())
    # driven to 1.0 V, then back to 2.0 V where the driver still conducts: kept at half
    time, states = run_enable(found, [0.0, 1e-9, 1e-6, 1.001e-6, 3e-6], [3.0, 1.0, 1.0, 2.0, 2.0], 3e-6)
    assert states[-1, 0] == pytest.approx(0.5, abs=1e-3)
    # driven only to 2.0 V, it never sets
    time, states = run_enable(found, [0.0, 1e-9, 3e-6], [3.0, 2.0, 2.0], 3e-6)
    assert np.max(states[:, 0]) == 0


@pytest.mark.parametrize("s, v", [(0.9, 2.2), (0.2, 2.2), (0.9, UP_REST), (0.0, 1.8)])
def test_enable_held_target_is_the_exact_solution(s, v):
    # against small steps of ds/dt on either branch: falling to a share of 0.3, to none, and rising
    found = enable(hold_data(up_share, UP_REST, UP_DRIVEN, 1.0))
    aim, time = found.target(v, s)[0], 200e-9
    steps = 200000
    share = s
    for _ in range(steps):
        share += found.travel(share, v)[0] * time / steps
    assert found.held(s, aim, time) == pytest.approx(share, rel=1e-3, abs=1e-6)


@pytest.mark.parametrize("rising, root", [(True, 3e-8), (False, 3e-8), (True, 2e-6), (False, 4e-10)])
def test_bisection_finds_a_root_either_way(rising, root):
    sign = 1 if rising else -1
    assert comparators._bisect(lambda x: sign * math.log(x / root), rising) == pytest.approx(root, rel=1e-4)


@pytest.mark.parametrize("rising, root, bound", [
    (True, 1e-13, comparators.FIT_LOW), (True, 1e-3, comparators.FIT_HIGH),
    (False, 1e-13, comparators.FIT_LOW), (False, 1e-3, comparators.FIT_HIGH),
])
def test_bisection_without_a_root_holds_at_a_bound(rising, root, bound):
    sign = 1 if rising else -1
    assert comparators._bisect(lambda x: sign * math.log(x / root), rising) == bound


@pytest.mark.parametrize("s, v", [(0.02, 2.0), (0.3, 2.0), (0.8, 1.1), (0.6, 2.2)])
def test_enable_slopes_match_differences(s, v):
    found = enable(latch_data())
    rate, rate_s, rate_v = found.travel(s, v)
    step = 1e-7
    assert (found.travel(s + step, v)[0] - rate) / step == pytest.approx(rate_s, rel=1e-3)
    assert (found.travel(s, v + step)[0] - rate) / step == pytest.approx(rate_v, rel=1e-3, abs=1e-3)


def test_settle_rise_and_fall_are_between_ideal_and_slew(parameters):
    rise, fall, trace = settle(Channel(parameters))
    # no faster than an ideal source, and faster than M9 alone (1.3 V x 680 pF / 19 uA = 46 us)
    assert 1.96e-6 < rise < 5e-6
    assert 1.96e-6 < fall < 5e-6
    assert np.max(trace.pull_up) > 0.5 * UP_CURRENT
    assert np.max(trace.pull_down) > 0.5 * DOWN_CURRENT


# Polarity

@pytest.fixture(scope="module")
def upper():
    data = parameter_data()
    data["polarity"] = "high"
    return check(data)


def test_settle_stimulus_of_each_polarity():
    # the upper channel's rise, vdd - 1.5 V to vdd - 0.2 V, is a fall from 1.5 V to 0.2 V in the frame
    low, high = settle_stimulus("low"), settle_stimulus("high")
    assert [low(t) for t in (1e-6, 30e-6, 60e-6)] == pytest.approx([0.2, 1.5, 0.2])
    assert [high(t) for t in (1e-6, 30e-6, 60e-6)] == pytest.approx([1.5, 0.2, 1.5])


def test_upper_rise_and_fall_are_the_frame_fall_and_rise(parameters, upper):
    # the same tables in the upper channel: its rise is the frame's fast fall and its fall the slow rise
    low_rise, low_fall, _ = settle(Channel(parameters))
    high_rise, high_fall, trace = settle(Channel(upper))
    assert low_rise != pytest.approx(low_fall, rel=0.02)
    assert high_rise == pytest.approx(low_fall, rel=0.02)
    assert high_fall == pytest.approx(low_rise, rel=0.02)

    # the frame's pull-up, the upper channel's pull-down, drives the second edge
    second = trace.time > 50e-6
    assert np.max(trace.pull_up[second]) > 0.5 * UP_CURRENT
    assert np.max(trace.pull_up[~second]) < 1e-3 * UP_CURRENT


def test_upper_records_are_in_the_channel_volts(upper, tmp_path):
    _, _, trace = settle(Channel(upper))
    path = tmp_path / "model_settle.csv"
    write_settle(path, trace, upper)
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows["out_v"][0] == pytest.approx(3.3 - 1.5 - 1e-3, abs=1e-4)
    assert np.max(rows["inp_v"]) == pytest.approx(3.1)
    assert "m10p_ma" in rows.dtype.names

    # the channel's pull-down carries the frame's pull-up, and its down_gate is the frame's up node
    assert np.max(rows["pull_down_ma"]) == pytest.approx(np.max(trace.pull_up) * 1e3, rel=1e-3)
    assert np.max(rows["pull_up_ma"]) == pytest.approx(np.max(trace.pull_down) * 1e3, rel=1e-3)
    assert rows["down_gate_v"][0] == pytest.approx(3.3 - UP_REST, abs=1e-4)
    assert rows["up_gate_v"][0] == pytest.approx(3.3 - DOWN_REST, abs=1e-4)

    # the channel's rise is the frame's fall, so its rise share is the frame's fall enable
    rise = trace.time < 50e-6
    assert np.max(rows["rise_share"][rise]) == pytest.approx(np.max(trace.states[rise, trace.channel.fall]), abs=1e-5)
    assert np.max(rows["fall_share"][~rise]) == pytest.approx(np.max(trace.states[~rise, trace.channel.rise]), abs=1e-5)
    assert np.max(rows["rise_share"][rise]) > 0.5
    assert np.max(np.abs(rows["hold_ua"])) == pytest.approx(np.max(np.abs(trace.hold)) * 1e6, rel=1e-3)

    path = tmp_path / "model_lines.csv"
    write_lines(path, [0.2, 1.5], [-1e-3, 1e-3], [0.4e-3, -0.2e-3], upper)
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows["level_v"] == pytest.approx([3.1, 1.8])
    assert rows["offset_mv"] == pytest.approx([1.0, -1.0])
    assert rows["error_mv"] == pytest.approx([-0.4, 0.2])

    write_lines(path, [0.2, 1.5], [-1e-3, 1e-3], [0.4e-3, -0.2e-3], check(parameter_data()))
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows["level_v"] == pytest.approx([0.2, 1.5])
    assert rows["error_mv"] == pytest.approx([0.4, -0.2])


def test_gray_lines_settle_to_their_levels(parameters):
    levels, offsets, errors = gray_lines(Channel(parameters), parameters, lines=3)
    assert levels == pytest.approx(gray.levels(3))
    assert offsets[0] == pytest.approx(-1e-3 + 2e-3 * (levels[0] - 0.2) / 1.3)
    assert max(abs(e) for e in errors) < 0.5e-3


# Gray sequence

def test_lfsr_first_states_and_levels():
    # by hand: feedback = s0 ^ s2 ^ s3 ^ s5, shifted in at bit 15
    # 0xACE1: bits 0,2,3,5 = 1,0,0,1 -> 0, so 0x5670
    # 0x5670: 0,0,0,1 -> 1, so 0x2B38 | 0x8000 = 0xAB38
    # 0xAB38: 0,0,1,1 -> 0, so 0x559C
    # 0x559C: 0,1,1,0 -> 0, so 0x2ACE
    assert gray.lfsr_states(4) == [0x5670, 0xAB38, 0x559C, 0x2ACE]
    assert gray.codes(4) == [0x56, 0xAB, 0x55, 0x2A]
    assert gray.levels(2) == pytest.approx([0.2 + 1.3 * 86 / 255, 0.2 + 1.3 * 171 / 255])
    assert gray.level(0) == pytest.approx(0.2) and gray.level(255) == pytest.approx(1.5)


def test_lfsr_is_maximal_length():
    state, period = gray.SEED, 0
    while True:
        state = gray.lfsr_step(state)
        period += 1
        if state == gray.SEED or period > 70000:
            break
    assert period == 65535


# Measurements

@pytest.mark.parametrize("values, expected", [
    ([0.5, -1.2, 0.8], -1.2),
    ([0.8, -1.2, 0.5], -1.2),
    ([0.3, 1.5, -1.1], 1.5),
    ([-1.1, 1.5, 0.3], 1.5),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    value, index = figures.worst(values)
    assert value == expected and values[index] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(figures.MeasureError):
        figures.worst([])


def test_line_errors_take_out_level_and_offset():
    errors = figures.line_errors([1, 2], [0.6015, 1.2985], [0.6, 1.3], [1e-3, -1e-3])
    assert errors == pytest.approx([0.5e-3, -0.5e-3])
    with pytest.raises(figures.MeasureError):
        figures.line_errors([1, 2], [0.6], [0.6, 1.3], [0.0, 0.0])


def exponential_settle():
    # rise with tau 0.4 us and fall with tau 0.25 us, from the 50% points of the edges
    time = np.linspace(0, 75e-6, 37501)
    value = np.full_like(time, 0.2)
    rising = (time >= 25.005e-6) & (time < 50.005e-6)
    falling = time >= 50.005e-6
    value[rising] = 1.5 - 1.3 * np.exp(-(time[rising] - 25.005e-6) / 0.4e-6)
    value[falling] = 0.2 + 1.3 * np.exp(-(time[falling] - 50.005e-6) / 0.25e-6)
    return time, value


def test_settling_time_of_exponentials():
    time, value = exponential_settle()
    rise = figures.settling_time(time, value, 25e-6, 49.99e-6, 50e-6)
    fall = figures.settling_time(time, value, 50e-6, 74.99e-6, 75e-6)
    assert rise == pytest.approx(0.4e-6 * math.log(1.3 / 2.6e-3), abs=2e-9)
    assert fall == pytest.approx(0.25e-6 * math.log(1.3 / 2.6e-3), abs=2e-9)


def test_settling_time_takes_the_last_crossing():
    time, value = exponential_settle()
    # a 10 mV bump at 30 us leaves the band again, so the rise ends after it
    bump = (time > 30e-6) & (time < 30.1e-6)
    value[bump] += 10e-3
    rise = figures.settling_time(time, value, 25e-6, 49.99e-6, 50e-6)
    assert rise == pytest.approx(30.1e-6 - 25.005e-6, abs=4e-9)


def test_settling_time_without_a_crossing_fails():
    time = np.linspace(0, 75e-6, 1001)
    with pytest.raises(figures.MeasureError):
        figures.settling_time(time, np.full_like(time, 0.2), 25e-6, 49.99e-6, 50e-6)


# Noise

def test_noise_of_white_density():
    frequency = np.logspace(0, 6, 61)
    rms = noise.output_rms(frequency, np.full_like(frequency, 1e-6))
    assert rms == pytest.approx(1e-6 * math.sqrt(1e6 - 1), rel=1e-9)


def test_noise_of_flicker_density():
    # S(f) = K / f integrates to K ln(f2 / f1)
    frequency = np.logspace(0, 6, 6001)
    k = 1e-12
    rms = noise.output_rms(frequency, np.sqrt(k / frequency))
    assert rms == pytest.approx(math.sqrt(k * math.log(1e6)), rel=1e-4)


def test_noise_band_not_covered_fails():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(ValueError):
        noise.output_rms(frequency, np.full_like(frequency, 1e-8))


# Offset

def test_offset_sigma_known_terms():
    data = parameter_data()
    matching = data["matching"]
    matching.update(pair_area=2e-10, load_area=2e-10, avt_p=1e-8, avt_n=0.0, abeta_p=0.0, abeta_n=0.0)
    # 2 (1e-8)^2 / 2e-10 = 1e-6, so 1 mV from the pair alone
    assert offset.sigma(check(data)) == pytest.approx(1e-3, rel=1e-9)

    matching.update(avt_p=0.0, avt_n=1e-8, gm_load=GM1 / 2)
    # the load's 1 mV comes in at half, through gm_load / gm1
    assert offset.sigma(check(data)) == pytest.approx(0.5e-3, rel=1e-9)

    matching.update(avt_n=0.0, abeta_p=1e-8)
    # (I/2 / gm1) 1e-3 = 41.7 mV x 1e-3
    assert offset.sigma(check(data)) == pytest.approx(TAIL / 2 / GM1 * 1e-3, rel=1e-9)

    matching.update(abeta_p=0.0, abeta_n=1e-8, load_current=GM1 * 0.01)
    assert offset.sigma(check(data)) == pytest.approx(1e-5, rel=1e-9)


def test_offset_sigma_takes_the_upper_pair_as_nmos():
    data = parameter_data()
    data["polarity"] = "high"
    matching = data["matching"]
    matching.update(pair_area=2e-10, load_area=2e-10, avt_p=0.0, avt_n=1e-8, abeta_p=0.0, abeta_n=0.0)
    # an NMOS pair's 1 mV, as the PMOS pair gives in the lower channel
    assert offset.sigma(check(data)) == pytest.approx(1e-3, rel=1e-9)

    matching.update(avt_p=1e-8, avt_n=0.0, gm_load=GM1 / 2)
    # a PMOS load's 1 mV at half
    assert offset.sigma(check(data)) == pytest.approx(0.5e-3, rel=1e-9)

    matching.update(avt_p=0.0, abeta_n=1e-8)
    assert offset.sigma(check(data)) == pytest.approx(TAIL / 2 / GM1 * 1e-3, rel=1e-9)

    # the same NMOS spread sits in the lower channel's load, at Id / gm1
    data["polarity"] = "low"
    assert offset.sigma(check(data)) == pytest.approx(3.8e-6 / GM1 * 1e-3, rel=1e-9)


def test_systematic_offset_interpolates_the_sweep(parameters):
    assert offset.systematic(parameters, 0.85) == pytest.approx(0.0, abs=1e-12)
    assert offset.systematic(parameters, 1.5) == pytest.approx(1e-3)


# Parameter file

def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_load_reads_a_good_file(tmp_path):
    loaded = load(write(tmp_path, parameter_data()))
    assert loaded.first_stage["gm1"] == GM1
    assert loaded.output_stage["m10"].shape == (17, 81)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such file"):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "vdd": 3.3,')
    with pytest.raises(ParameterError, match="not JSON"):
        load(path)


def break_data(change):
    data = parameter_data()
    change(data)
    return data


@pytest.mark.parametrize("change, key", [
    (lambda d: d["passives"].pop("cc"), "passives.cc"),
    (lambda d: d.pop("nodes"), "nodes: missing"),
    (lambda d: d["nodes"].pop("down"), "nodes.down: missing"),
    (lambda d: d["nodes"]["up"].pop("delay"), "nodes.up.delay: missing"),
    (lambda d: d["nodes"]["up"]["net"][3].pop(), r"nodes.up.net\[3\]"),
    (lambda d: d["nodes"]["up"].update(step=-0.1), "nodes.up.step"),
    (lambda d: d["nodes"]["down"]["capacitance"].__setitem__(2, 0.0), "nodes.down.capacitance"),
    (lambda d: d["nodes"]["up"].update(net=[[-x for x in row] for row in d["nodes"]["up"]["net"]]), "nodes.up.net"),
    (lambda d: d["nodes"]["down"]["driver"][1].__setitem__(9, -1e-3), "nodes.down.driver"),
    (lambda d: d["holds"].pop("rise"), "holds.rise: missing"),
    (lambda d: d["holds"]["rise"]["set"].__setitem__(5, 1.5), "holds.rise.set"),
    (lambda d: d["holds"]["fall"]["share"].reverse(), "holds.fall.share"),
    (lambda d: d["holds"]["rise"]["node"].pop(), "holds.rise.node"),
    (lambda d: d["holds"]["rise"].update(engage=2e-6), "holds.rise.engage"),
    (lambda d: d["holds"]["fall"]["time"].__setitem__(-1, 1.6e-6), "holds.fall.time"),
    (lambda d: d["holds"]["fall"].update(hang="135n"), "holds.fall.hang"),
    (lambda d: d["first_stage"]["current"].pop(), "first_stage.current"),
    (lambda d: d["output_stage"]["m10"].pop(), "output_stage.m10"),
    (lambda d: d["drivers"]["pull_up"][1].pop(), r"drivers.pull_up\[1\]"),
    (lambda d: d["passives"].update(rz="50.9k"), "passives.rz"),
    (lambda d: d["first_stage"].update(gm1=True), "first_stage.gm1"),
    (lambda d: d["output_stage"]["m9"].__setitem__(3, None), r"output_stage.m9\[3\]"),
    (lambda d: d["first_stage"].update(gm1=float("nan")), "first_stage.gm1"),
    (lambda d: d["noise"]["density"].__setitem__(5, float("inf")), r"noise.density\[5\]"),
    (lambda d: d["holds"]["fall"]["current"][2].__setitem__(4, float("nan")), r"holds.fall.current\[2\]\[4\]"),
    (lambda d: d["output_stage"]["stage1"].reverse(), "output_stage.stage1"),
    (lambda d: d["drivers"]["error"].__setitem__(10, d["drivers"]["error"][9]), "drivers.error"),
    (lambda d: d["passives"].update(cc=-5e-12), "passives.cc"),
    (lambda d: d["drivers"].update(pull_down=[[-x for x in row] for row in d["drivers"]["pull_down"]]),
     "drivers.pull_down"),
    (lambda d: d["noise"].update(frequency=list(np.logspace(1, 6, 61))), "noise.frequency"),
    (lambda d: d.pop("polarity"), "polarity: missing"),
    (lambda d: d.update(polarity="upper"), "polarity: 'upper'"),
    (lambda d: d.update(polarity=None), "polarity: None"),
    (lambda d: d["drivers"].pop("up_node"), "drivers.up_node: missing"),
    (lambda d: d["drivers"].update(down_node="diode"), "drivers.down_node: 'diode'"),
])
def test_bad_file_fails_naming_the_key(tmp_path, change, key):
    path = write(tmp_path, break_data(change))
    with pytest.raises(ParameterError, match=key):
        load(path)


def test_nan_written_by_json_fails(tmp_path):
    # Python's json writes NaN bare, which the loader must still refuse
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_data()).replace('"conductance": 2e-07', '"conductance": NaN'))
    with pytest.raises(ParameterError, match="first_stage.conductance"):
        load(path)
