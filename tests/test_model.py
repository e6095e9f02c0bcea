# Tests of the channel model on synthetic parameters with known answers.

import json
import math

import numpy as np
import pytest

from model import figures, gray, noise, offset
from model.channel import MILLER, OUT, STAGE1, Channel, Stimulus
from model.ladder import Ladder
from model.loop import Loop
from model.parameters import ParameterError, check, load
from model.run import gray_lines, settle, settle_stimulus, write_lines, write_settle
from model.solver import integrate

TAIL = 7.5e-6
GM1 = 9e-5
CC = 5e-12
RZ = 5.09e4
UP_TRIP = 0.0075
DOWN_TRIP = -0.0285
UP_CURRENT = 0.8e-3
DOWN_CURRENT = 0.35e-3
UP_START = 40e-9
UP_DELAY = 60e-9
DOWN_START = 45e-9
DOWN_DELAY = 90e-9
M9 = 19e-6


# Synthetic corner

def m10_current(out, stage1):
    """EKV-like sink of about 19 uA at 0.6 V on stage1, with some output conductance."""
    x = (stage1 - 0.642) / 0.07
    return 100e-6 * math.log1p(math.exp(x)) ** 2 * (1 + 0.5 * (out - 0.85))


def parameter_data(c1=4e-13, c_miller=1e-13, aided=True):
    first_error = np.linspace(-0.3, 0.3, 61)
    driver_error = np.linspace(-0.1, 0.1, 401)
    driver_out = [0.2, 0.85, 1.5]
    outs = np.linspace(0.1, 1.7, 17)
    stage1 = np.linspace(0.0, 1.6, 81)
    hold_error = [-0.1, 0.0, UP_TRIP, UP_TRIP + 0.002, 0.1]
    miller = np.linspace(0.0, 1.2, 13)

    # without aid the drivers and the hold carry only pA, leaving the bare two-stage amplifier
    aid = 1.0 if aided else 1e-9

    # the drivers weaken as out nears their own rail
    def pull_up(out, e):
        return aid * UP_CURRENT * (1.2 - 0.2 * out) * min(max((e - UP_TRIP) / 0.002, 0.0), 1.0)

    def pull_down(out, e):
        return aid * DOWN_CURRENT * (0.8 + 0.2 * out) * min(max((DOWN_TRIP - e) / 0.002, 0.0), 1.0)

    def hold(e, m):
        share = min(max((e - UP_TRIP) / 0.002, 0.0), 1.0)
        return aid * share * min(max(-200e-6 * (m - 0.6), -100e-6), 100e-6)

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
            "up_trip": UP_TRIP, "down_trip": DOWN_TRIP, "up_start": UP_START, "down_start": DOWN_START,
            "up_delay": UP_DELAY, "down_delay": DOWN_DELAY,
            "up_node": "integrating", "down_node": "integrating",
        },
        "output_stage": {
            "out": list(outs), "stage1": list(stage1),
            "m10": [[m10_current(o, s) for s in stage1] for o in outs],
            "m9": [M9 * (1 - 0.05 * (o - 0.85)) for o in outs],
        },
        "hold": {
            "error": hold_error, "miller": list(miller),
            "current": [[hold(e, m) for m in miller] for e in hold_error],
            "miller_rest": 0.6,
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


def test_hold_follows_the_pull_up_not_the_error(parameters):
    # miller held at 0.4 V, 0.2 V below the hold's centre, with no current in Rz
    channel = Channel(parameters, ladder=None)
    y = channel.guess(0.85)
    y[STAGE1] = y[MILLER] = 0.4

    # pull-up node fully over while the error has already fallen back into the dead band
    channel.stimulus = Stimulus([0.0], [y[OUT]])
    y[channel.up] = 1.0
    f, _ = channel.evaluate(0.0, y)
    assert f[MILLER] == pytest.approx(40e-6, rel=1e-6)

    # pull-up node still at rest although the error is far beyond the trip
    channel.stimulus = Stimulus([0.0], [y[OUT] + 0.1])
    y[channel.up] = 0.0
    f, _ = channel.evaluate(0.0, y)
    assert abs(f[MILLER]) < 1e-12


@pytest.mark.parametrize("inp, up, down", [(0.85, 0.0, 0.0), (0.95, 0.7, 0.0), (0.7, 0.2, 0.8)])
def test_jacobian_matches_differences(parameters, inp, up, down):
    channel = Channel(parameters)
    channel.stimulus = Stimulus([0.0], [inp])
    y = channel.guess(0.85)
    y[[STAGE1, MILLER, OUT]] = [0.45, 0.55, 0.853]
    y[3:3 + channel.sections] = np.linspace(0.84, 0.8, channel.sections)
    y[channel.up], y[channel.down] = up, down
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
        assert point[channel.up] < 1e-9 and point[channel.down] < 1e-9


def test_trips_from_driver_tables(parameters):
    up_trip, down_trip = Channel(parameters).trips()
    # 1 uA on a 2 mV ramp to 0.8 mA x 1.03 at 0.85 V, and to 0.35 mA x 0.97 on the other side
    assert up_trip == pytest.approx(UP_TRIP + 0.002 * 1e-6 / (UP_CURRENT * 1.03), abs=1e-7)
    assert down_trip == pytest.approx(DOWN_TRIP - 0.002 * 1e-6 / (DOWN_CURRENT * 0.97), abs=1e-7)


@pytest.mark.parametrize("jump, start, delay, final", [
    (UP_TRIP + 0.1, UP_START, UP_DELAY, UP_CURRENT * (1.2 - 0.2 * 0.6)),
    (DOWN_TRIP - 0.1, DOWN_START, DOWN_DELAY, DOWN_CURRENT * (0.8 + 0.2 * 0.6)),
])
def test_driver_passes_its_start_and_delay(parameters, jump, start, delay, final):
    # out pinned at 0.6 V, inp stepped 100 mV beyond the trip as the delays are measured
    channel = Channel(parameters, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12], [0.6, 0.6, 0.6 + jump]), edge + 1e-6,
                             max_step=1e-9)
    current = trace.pull_up if jump > 0 else trace.pull_down
    assert trace.at(edge + 1e-6, current) == pytest.approx(final, rel=0.01)
    for share, instant in ((0.1, start), (0.5, delay)):
        after = np.where(current >= share * final)[0][0]
        crossing = np.interp(share * final, current[after - 1:after + 1], trace.time[after - 1:after + 1])
        assert crossing - edge == pytest.approx(instant, rel=0.03)


def test_pull_up_lets_go_at_the_rate_of_its_underdrive(parameters):
    # The node runs at a rate proportional to tanh(gm1 e/I) - tanh(gm1 e_trip/I). Starting and
    # delay at 40 and 60 ns put the driver's 10% and 50% at node shares 0.41 + 0.59 x (0.1, 0.5),
    # so the dead share is 0.41 and half current sits at 0.705 of the travel. Back from the
    # rail, half current is reached after 0.295 / 0.705 of the delay times the drive ratio.
    channel = Channel(parameters, ladder=None, load_capacitance=1.0)
    edge, release = 1e-6, 2e-6
    below = UP_TRIP - 0.005
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12, release, release + 1e-12],
                                      [0.6, 0.6, 0.6 + UP_TRIP + 0.1, 0.6 + UP_TRIP + 0.1, 0.6 + below]),
                             release + 3e-6, max_step=2e-9)

    def drive(e):
        return math.tanh(GM1 * e / TAIL) - math.tanh(GM1 * UP_TRIP / TAIL)

    dead = (40 / 60 * 0.5 - 0.1) / (0.9 - 40 / 60 * 0.5)
    halfway = dead + 0.5 * (1 - dead)
    # out rests 0.38 mV below 0.6 V, the systematic offset there
    shift = 0.6 - trace.at(release, trace.out)
    expected = UP_DELAY * (1 - halfway) / halfway * drive(UP_TRIP + 0.1 + shift) / -drive(below + shift)
    current = trace.pull_up
    full = trace.at(release, current)
    after = np.where((trace.time > release) & (current <= full / 2))[0][0]
    crossing = np.interp(full / 2, current[after:after - 2:-1], trace.time[after:after - 2:-1])
    assert crossing - release == pytest.approx(expected, rel=0.05)
    assert expected > 5 * UP_DELAY


# Proportional comparator node

GRADE = 0.05


def graded_data():
    """The pull-up on a diode-loaded node: its current grows over 50 mV past the trip."""
    data = parameter_data()
    drivers = data["drivers"]
    drivers["up_node"] = "proportional"
    drivers["pull_up"] = [[UP_CURRENT * (1.2 - 0.2 * out) * min(max((e - UP_TRIP) / GRADE, 0.0), 1.0)
                           for e in drivers["error"]] for out in drivers["out"]]
    return data


@pytest.fixture(scope="module")
def graded():
    return check(graded_data())


# The 100 mV step past the trip is held at the table's 0.1 V, and half of the full current is
# reached at 32.5 mV, so the lag is 60 ns / ln(1 / 0.675) = 152.7 ns.
GRADED_LAG = UP_DELAY / math.log(1 / (1 - (UP_TRIP + GRADE / 2) / 0.1))


def test_proportional_lag_from_the_delay(graded):
    channel = Channel(graded)
    assert channel.pull_up.proportional and not channel.pull_down.proportional
    assert channel.pull_up.lag == pytest.approx(GRADED_LAG, rel=1e-6)
    assert GRADED_LAG == pytest.approx(152.7e-9, rel=1e-3)


def test_proportional_node_follows_a_step_through_its_lag(graded):
    # out pinned at 0.6 V, inp stepped 100 mV past the trip: the node runs to the held 0.1 V
    # along 1 - exp(-t / lag), and the driver ends at its static table current
    channel = Channel(graded, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12], [0.6, 0.6, 0.6 + UP_TRIP + 0.1]), edge + 1.5e-6,
                             max_step=1e-9)
    node = trace.states[:, channel.up]
    rest = trace.at(edge, node)
    for multiple in (0.5, 1.0, 2.0):
        expected = rest + (0.1 - rest) * (1 - math.exp(-multiple))
        assert trace.at(edge + multiple * GRADED_LAG, node) == pytest.approx(expected, abs=0.3e-3)

    final = UP_CURRENT * (1.2 - 0.2 * 0.6)
    current = trace.pull_up
    assert trace.at(edge + 1.5e-6, current) == pytest.approx(final, rel=0.01)
    after = np.where(current >= final / 2)[0][0]
    crossing = np.interp(final / 2, current[after - 1:after + 1], trace.time[after - 1:after + 1])
    assert crossing - edge == pytest.approx(UP_DELAY, rel=0.03)


def test_proportional_node_sources_only_past_its_trip(graded):
    # a step the other way leaves the pull-up off, and past the trip it sources into out
    channel = Channel(graded, ladder=None, load_capacitance=1.0)
    edge = 1e-6
    trace = channel.simulate(Stimulus([0.0, edge, edge + 1e-12], [0.6, 0.6, 0.6 - UP_TRIP - 0.1]), edge + 1e-6,
                             max_step=1e-9)
    assert trace.at(edge + 1e-6, trace.states[:, channel.up]) == pytest.approx(-0.1, abs=0.5e-3)
    assert np.max(trace.pull_up) < 1e-12

    y = channel.guess(0.6)
    channel.stimulus = Stimulus([0.0], [y[OUT]])
    f_rest, _ = channel.evaluate(0.0, y)
    y[channel.up] = UP_TRIP + GRADE / 2
    f, _ = channel.evaluate(0.0, y)
    assert f[OUT] - f_rest[OUT] == pytest.approx(UP_CURRENT * (1.2 - 0.2 * y[OUT]) / 2, rel=1e-3)


def test_hold_follows_the_proportional_node(graded):
    # miller 0.2 V below the hold's centre, the node past the trip while the error is back at zero
    channel = Channel(graded, ladder=None)
    y = channel.guess(0.85)
    y[STAGE1] = y[MILLER] = 0.4
    channel.stimulus = Stimulus([0.0], [y[OUT]])
    y[channel.up] = 0.1
    f, _ = channel.evaluate(0.0, y)
    assert f[MILLER] == pytest.approx(40e-6, rel=1e-6)
    y[channel.up] = 0.0
    f, _ = channel.evaluate(0.0, y)
    assert abs(f[MILLER]) < 1e-12


@pytest.mark.parametrize("up", [-0.02, 0.02, 0.08])
def test_proportional_jacobian_matches_differences(graded, up):
    channel = Channel(graded)
    channel.stimulus = Stimulus([0.0], [0.9])
    y = channel.guess(0.85)
    y[[STAGE1, MILLER, OUT]] = [0.45, 0.55, 0.853]
    y[3:3 + channel.sections] = np.linspace(0.84, 0.8, channel.sections)
    y[channel.up], y[channel.down] = up, 0.3
    f, jacobian = channel.evaluate(0.0, y)
    for k in range(channel.size):
        step = 1e-7
        shifted = y.copy()
        shifted[k] += step
        column = (channel.evaluate(0.0, shifted)[0] - f) / step
        assert column == pytest.approx(jacobian[:, k], rel=1e-3, abs=1e-9)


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

    # the channel's pull-down carries the frame's pull-up
    assert np.max(rows["pull_down_ma"]) == pytest.approx(np.max(trace.pull_up) * 1e3, rel=1e-3)
    assert np.max(rows["pull_up_ma"]) == pytest.approx(np.max(trace.pull_down) * 1e3, rel=1e-3)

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
    (lambda d: d.pop("hold"), "hold"),
    (lambda d: d["first_stage"]["current"].pop(), "first_stage.current"),
    (lambda d: d["output_stage"]["m10"].pop(), "output_stage.m10"),
    (lambda d: d["drivers"]["pull_up"][1].pop(), r"drivers.pull_up\[1\]"),
    (lambda d: d["passives"].update(rz="50.9k"), "passives.rz"),
    (lambda d: d["first_stage"].update(gm1=True), "first_stage.gm1"),
    (lambda d: d["output_stage"]["m9"].__setitem__(3, None), r"output_stage.m9\[3\]"),
    (lambda d: d["first_stage"].update(gm1=float("nan")), "first_stage.gm1"),
    (lambda d: d["noise"]["density"].__setitem__(5, float("inf")), r"noise.density\[5\]"),
    (lambda d: d["hold"]["current"][2].__setitem__(4, float("nan")), r"hold.current\[2\]\[4\]"),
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
