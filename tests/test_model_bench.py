# Tests for the parsing in benches/model_bench.py, on synthetic block outputs with known answers.

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
CASES_HIGH = ROOT / "tests" / "cases" / "model_bench_high"
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_bench import HIGH, LOW  # noqa: E402
from wrdata import BenchError  # noqa: E402

TAIL = 7.5e-6
GM1 = 8.9e-5
REST = 0.5916
DRIVER_OUTS = (0.2, 0.85, 1.5)
PULL_UP_PEAK = 0.8e-3
PULL_DOWN_PEAK = 0.3e-3
SWITCH_WIDTH = 0.3e-3


# Writing wrdata tables as ngspice does (wr_vecnames, wr_singlescale)

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def nested(inner, outer):
    """Inner sweep fastest, as ngspice's dc with two sources writes it."""
    return np.tile(inner, len(outer)), np.repeat(outer, len(inner))


def sweep(start, stop, step):
    return start + step * np.arange(round((stop - start) / step) + 1)


def pull_up(error, out):
    trip = 7.3e-3 + 1e-3 * (out - 0.85)
    return PULL_UP_PEAK / (1 + np.exp(-(error - trip) / SWITCH_WIDTH))


def pull_down(error, out):
    trip = -29e-3 - 1e-3 * (out - 0.85)
    return PULL_DOWN_PEAK / (1 + np.exp((error - trip) / SWITCH_WIDTH))


def up_crossing(out):
    return 7.3e-3 + 1e-3 * (out - 0.85) - SWITCH_WIDTH * math.log(PULL_UP_PEAK / 1e-6 - 1)


def down_crossing(out):
    return -29e-3 - 1e-3 * (out - 0.85) + SWITCH_WIDTH * math.log(PULL_DOWN_PEAK / 1e-6 - 1)


# First stage

def write_first_stage(folder, tail=TAIL, gm1=GM1, sign=-1):
    error = sweep(-0.3, 0.3, 2e-3)
    write_table(folder / "model_first_stage.txt", ["v-sweep", "pair"],
                [error, sign * tail * np.tanh(gm1 * error / tail) + 5e-8])
    stage1 = sweep(REST - 0.02, REST + 0.02, 1e-3) + 0.0003
    out_current = 19e-6 - 19e-6 * np.exp((stage1 - REST) / 0.0376)
    write_table(folder / "model_rest.txt", ["v-sweep", "i(vout)"], [stage1, out_current])


def test_first_stage_recovers_tail_and_gm1(tmp_path):
    write_first_stage(tmp_path)
    stage, at_balance = model_bench.first_stage(tmp_path)
    assert stage["tail"] == pytest.approx(TAIL, rel=0.01)
    assert stage["gm1"] == pytest.approx(GM1, rel=0.01)
    assert stage["stage1_rest"] == pytest.approx(REST, abs=1e-4)
    assert at_balance == pytest.approx(5e-8, rel=1e-3)
    assert stage["current"][0] > 0 > stage["current"][-1]


def test_first_stage_with_other_numbers(tmp_path):
    write_first_stage(tmp_path, tail=2 * TAIL, gm1=1.5 * GM1)
    stage, _ = model_bench.first_stage(tmp_path)
    assert stage["tail"] == pytest.approx(2 * TAIL, rel=0.01)
    assert stage["gm1"] == pytest.approx(1.5 * GM1, rel=0.01)


def test_first_stage_of_the_wrong_sign_fails(tmp_path):
    write_first_stage(tmp_path, sign=1)
    with pytest.raises(BenchError, match="does not fall"):
        model_bench.first_stage(tmp_path)


def test_first_stage_missing_file_fails(tmp_path):
    write_first_stage(tmp_path)
    (tmp_path / "model_first_stage.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.first_stage(tmp_path)


@pytest.mark.parametrize("case", ["garbled_first_stage.txt", "truncated_first_stage.txt"])
def test_first_stage_garbled_file_fails(tmp_path, case):
    write_first_stage(tmp_path)
    shutil.copy(CASES / case, tmp_path / "model_first_stage.txt")
    with pytest.raises(BenchError, match="row 4"):
        model_bench.first_stage(tmp_path)


def test_empty_file_fails(tmp_path):
    write_first_stage(tmp_path)
    (tmp_path / "model_first_stage.txt").write_text("")
    with pytest.raises(BenchError, match="empty"):
        model_bench.first_stage(tmp_path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep pair\n 0.0 1.0\n 0.1 nan\n")
    with pytest.raises(BenchError, match="non-finite"):
        model_bench.read_table(path, ["v-sweep", "pair"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep pair\n 0.0 1.0\n 0.1 2.0\n")
    with pytest.raises(BenchError, match="lacks i"):
        model_bench.read_table(path, ["v-sweep", "i(vout)"])


# Drivers and trips

def write_drivers(folder, outs=DRIVER_OUTS, frame=LOW):
    windows = {"coarse": sweep(-0.1, 0.1, 10e-3),
               "up": sweep(5.1e-3, 12.1e-3, 0.25e-3),
               "down": sweep(-34.1e-3, -27.1e-3, 0.25e-3)}
    for part, error in windows.items():
        inner, outer = nested(error, np.array(outs))
        write_table(folder / f"model_drivers_{part}.txt",
                    ["v-sweep", frame.out, frame.pull_up, frame.pull_down],
                    [inner, outer, pull_up(inner, outer), pull_down(inner, outer)])


def test_trips_found_at_rest_with_their_signs(tmp_path):
    write_drivers(tmp_path)
    tables = model_bench.drivers(tmp_path)
    assert tables["up_trip"] == pytest.approx(up_crossing(0.85), abs=0.05e-3)
    assert tables["down_trip"] == pytest.approx(down_crossing(0.85), abs=0.05e-3)
    assert tables["up_trip"] > 0 > tables["down_trip"]


def test_driver_tables_are_out_by_error(tmp_path):
    write_drivers(tmp_path)
    tables = model_bench.drivers(tmp_path)
    error = np.array(tables["error"])
    assert tables["out"] == pytest.approx(list(DRIVER_OUTS))
    assert np.all(np.diff(error) > 0)
    assert len(tables["pull_up"]) == len(DRIVER_OUTS)
    for row, out in enumerate(DRIVER_OUTS):
        assert tables["pull_up"][row] == pytest.approx(pull_up(error, out), rel=1e-6, abs=1e-15)
        assert tables["pull_down"][row] == pytest.approx(pull_down(error, out), rel=1e-6, abs=1e-15)

    # coarse points inside a fine window give way to it
    rounded = np.round(error, 6)
    assert 0.0 in rounded and 0.02 in rounded and -0.04 in rounded
    assert 0.01 not in rounded and -0.03 not in rounded
    assert len(error) == 21 - 2 + 2 * 29


def test_switching_drivers_are_integrating(tmp_path):
    write_drivers(tmp_path)
    tables = model_bench.drivers(tmp_path)
    assert tables["up_node"] == "integrating" and tables["down_node"] == "integrating"


def graded(error, trip, sign):
    """A driver on a diode-loaded node: 1 uA at the trip, half of 0.8 mA 50 mV past it."""
    beyond = sign * (error - trip)
    return np.where(beyond > 0, 1e-6 + 0.8e-3 * np.minimum(beyond / 0.1, 1.0), 1e-6 * np.exp(beyond / 1e-3))


@pytest.mark.parametrize("trip, sign", [(9.4e-3, 1), (-20e-3, -1)])
def test_node_kind_from_the_span_to_half_current(trip, sign):
    error = sweep(-0.1, 0.1, 0.5e-3)
    assert model_bench.node_kind(error, graded(error, trip, sign), trip, "graded") == "proportional"

    # the same driver switched within 3 mV is integrating, whichever side it trips on
    steep = 0.8e-3 / (1 + np.exp(-sign * (error - trip - sign * 1.5e-3) / 0.3e-3))
    assert model_bench.node_kind(error, steep, trip, "steep") == "integrating"


def test_upper_graded_pull_down_marked_proportional(tmp_path):
    # the upper deck's pull-down, in the frame's pull-up column, on a diode-loaded node
    write_drivers(tmp_path, frame=HIGH)
    for part in ("coarse", "up", "down"):
        path = tmp_path / f"model_drivers_{part}.txt"
        table = model_bench.read_table(path, ["v-sweep", HIGH.out, HIGH.pull_up, HIGH.pull_down])
        inner, outer = table["v-sweep"], table[HIGH.out]
        write_table(path, ["v-sweep", HIGH.out, HIGH.pull_up, HIGH.pull_down],
                    [inner, outer, graded(inner, up_crossing(0.85), 1), table[HIGH.pull_down]])
    tables = model_bench.drivers(tmp_path, HIGH)
    assert tables["up_node"] == "proportional" and tables["down_node"] == "integrating"


def test_driver_on_at_balance_fails(tmp_path):
    error = sweep(-0.1, 0.1, 20e-3)
    current = 1e-4 * np.ones_like(error)
    with pytest.raises(BenchError, match="no single trip"):
        model_bench.trip_from_balance(error, current, "pull-up")


def test_trip_below_balance_is_negative(tmp_path):
    error = sweep(-0.05, 0.05, 0.5e-3)
    assert model_bench.trip_from_balance(error, pull_down(error, 0.85), "pull-down") < 0
    assert model_bench.trip_from_balance(error, pull_up(error, 0.85), "pull-up") > 0


def test_driver_current_of_the_wrong_sign_fails(tmp_path):
    write_drivers(tmp_path)
    path = tmp_path / "model_drivers_up.txt"
    table = model_bench.read_table(path, ["v-sweep", "v(out)", "vpull_up#branch", "vpull_down#branch"])
    write_table(path, ["v-sweep", "v(out)", "vpull_up#branch", "vpull_down#branch"],
                [table["v-sweep"], table["v(out)"], -table["vpull_up#branch"], table["vpull_down#branch"]])
    with pytest.raises(BenchError, match="wrong way"):
        model_bench.drivers(tmp_path)


def test_upper_drivers_read_in_the_frame(tmp_path):
    # the upper deck writes its pull-down, the driver of the slow edge, where the frame has the pull-up
    write_drivers(tmp_path, frame=HIGH)
    header = (tmp_path / "model_drivers_up.txt").read_text().split("\n")[0].split()
    assert header == ["v-sweep", "v(vdd,out)", "vpull_down#branch", "vpull_up#branch"]
    tables = model_bench.drivers(tmp_path, HIGH)
    assert tables["up_trip"] == pytest.approx(up_crossing(0.85), abs=0.05e-3)
    assert tables["down_trip"] == pytest.approx(down_crossing(0.85), abs=0.05e-3)
    assert tables["out"] == pytest.approx(list(DRIVER_OUTS))
    with pytest.raises(BenchError, match="lacks v\\(out\\)"):
        model_bench.drivers(tmp_path, LOW)


def test_upper_drivers_left_unmirrored_fail(tmp_path):
    # the upper channel's own pull-up in the frame's pull-up column puts both trips on the wrong side
    write_drivers(tmp_path)
    for part in ("coarse", "up", "down"):
        path = tmp_path / f"model_drivers_{part}.txt"
        path.write_text(path.read_text().replace("v(out)    ", "v(vdd,out)", 1))
    with pytest.raises(BenchError, match="wrong sides"):
        model_bench.drivers(tmp_path, HIGH)


def test_uneven_nested_sweep_fails(tmp_path):
    write_drivers(tmp_path)
    path = tmp_path / "model_drivers_coarse.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError, match="equal sweeps"):
        model_bench.drivers(tmp_path)


# Comparator steps

def write_step(folder, side, delay, lag, engage=60e-9, hang=40e-9, frame=LOW, level=None, hold_scale=20e-6):
    """Step 100 mV past the trip at 20 ns and back at 1.52 us: the driver rises after its delay, the
    hold's half current comes at engage and it falls as 1 / (1 + t / hang) once the input returns."""
    time = sweep(0, 3.5e-6, 0.5e-9)
    if level is None:
        level = 0.107 if side == "up" else -0.128
    drive = np.interp(time, [0, 20e-9, 21e-9, 1.52e-6, 1.521e-6, 1], [0, 0, level, level, 0, 0])
    on, back = 20.5e-9, 1.5205e-6
    start = on + delay
    current = np.where(time > start, 0.8e-3 * (1 - np.exp(-(time - start) / lag)), 0.0)
    current = np.where(time > back + 20e-9, current * np.exp(-(time - back - 20e-9) / 20e-9), current)
    hold = hold_scale * np.clip((time - on) / (2 * engage), 0, 1)
    hold = np.where(time > back, hold_scale / (1 + (time - back) / hang), hold)
    node = np.where((time > on) & (time < back), 1.0, 3.0)
    write_table(folder / f"model_step_{side}.txt", ["time", frame.dac, frame.out, frame.driver(side), "i(vmiller)",
                                                     frame.gate(side)],
                [time, 0.85 + drive, np.full_like(time, 0.85), current, -hold, node])


def write_steps(folder, frame=LOW):
    write_step(folder, "up", 50e-9, 30e-9, frame=frame)
    write_step(folder, "down", 80e-9, 20e-9, engage=90e-9, hang=15e-9, frame=frame)


def test_steps_give_delay_engage_and_hang(tmp_path):
    write_steps(tmp_path)
    found = model_bench.steps(tmp_path)
    up, down = found["up"], found["down"]
    assert up["delay"] == pytest.approx(50e-9 + 30e-9 * math.log(2), abs=0.5e-9)
    assert down["delay"] == pytest.approx(80e-9 + 20e-9 * math.log(2), abs=0.5e-9)
    assert up["engage"] == pytest.approx(60e-9, abs=0.5e-9)
    assert down["engage"] == pytest.approx(90e-9, abs=0.5e-9)
    # 1 / (1 + t / hang) falls to a tenth at 9 hang
    assert up["hang"] == pytest.approx(9 * 40e-9, abs=1e-9)
    assert down["hang"] == pytest.approx(9 * 15e-9, abs=1e-9)
    assert up["release"] == pytest.approx(1.5e-6, abs=1e-9)
    assert up["step"] == pytest.approx(0.107) and down["step"] == pytest.approx(-0.128)

    # the node's voltage from the sample before the step on
    assert up["time"][0] <= 0 < up["time"][1]
    assert up["node"][0] == 3.0 and min(up["node"]) == 1.0
    assert len(up["time"]) == len(up["node"])


def test_upper_steps_take_each_driver_and_node_from_its_own_step(tmp_path):
    # the frame's up step is the upper channel's fall, which its pull-down and down_gate answer
    write_steps(tmp_path, HIGH)
    header = (tmp_path / "model_step_up.txt").read_text().split("\n")[0]
    assert "vpull_down#branch" in header and "v(vdd,xcore.down_gate)" in header
    found = model_bench.steps(tmp_path, HIGH)
    assert found["up"]["delay"] == pytest.approx(50e-9 + 30e-9 * math.log(2), abs=0.5e-9)
    assert found["down"]["hang"] == pytest.approx(9 * 15e-9, abs=1e-9)


@pytest.mark.parametrize("side, level", [("up", -0.1), ("down", 0.1)])
def test_step_the_wrong_way_fails(tmp_path, side, level):
    write_steps(tmp_path)
    write_step(tmp_path, side, 50e-9, 30e-9, level=level)
    with pytest.raises(BenchError, match="wrong way"):
        model_bench.steps(tmp_path)


def test_driver_that_never_turns_on_fails(tmp_path):
    write_steps(tmp_path)
    write_step(tmp_path, "up", 1.6e-6, 30e-9)
    with pytest.raises(BenchError, match="never turned on"):
        model_bench.steps(tmp_path)


def test_hold_that_never_engages_fails(tmp_path):
    write_steps(tmp_path)
    write_step(tmp_path, "down", 80e-9, 20e-9, hold_scale=1e-9)
    with pytest.raises(BenchError, match="never engaged"):
        model_bench.steps(tmp_path)


def test_hold_that_never_lets_go_fails(tmp_path):
    # 1 / (1 + t / 1 us) is still above a tenth when the run ends 2 us after the return
    write_steps(tmp_path)
    write_step(tmp_path, "up", 50e-9, 30e-9, hang=1e-6)
    with pytest.raises(BenchError, match="release"):
        model_bench.steps(tmp_path)


def test_step_without_the_node_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "model_step_up.txt"
    path.write_text(path.read_text().replace("v(xcore.up_gate)", "v(xcore.gate)"))
    with pytest.raises(BenchError, match="lacks v\\(xcore.up_gate\\)"):
        model_bench.steps(tmp_path)


# Comparator nodes

NODE_VOLTAGES = sweep(0, 3.3, 0.05)
COARSE_ERRORS = sweep(-0.3, 0.3, 10e-3)


def node_net(error, v, side):
    """2 uS towards a static voltage that crosses from rest to driven over 2 mV past the trip."""
    if side == "up":
        static = 3.0 - 2.0 * np.clip((error - 7.3e-3) / 2e-3, 0, 1)
    else:
        static = 0.1 + 2.2 * np.clip((-29e-3 - error) / 2e-3, 0, 1)
    return 2e-6 * (static - v)


def node_driver(v, out, side):
    share = np.clip(2.5 - v, 0, 1) if side == "up" else np.clip(v - 0.8, 0, 1)
    return 0.8e-3 * (1.2 - 0.2 * out) * share


def node_capacitance(v):
    return 60e-15 + 10e-15 * v


def write_node(folder, side, frame=LOW, capacitance=node_capacitance):
    fine = sweep(5.3e-3, 12.4e-3, 0.25e-3) if side == "up" else sweep(-34e-3, -26.9e-3, 0.25e-3)
    for part, errors in (("coarse", COARSE_ERRORS), ("fine", fine)):
        inner, outer = nested(errors, NODE_VOLTAGES)
        write_table(folder / f"model_node_{side}_{part}.txt", ["v-sweep", frame.force(side), f"i(vforce_{side})"],
                    [inner, outer, node_net(inner, outer, side)])
    outs = sweep(0.1, 1.7, 0.2)
    inner, outer = nested(NODE_VOLTAGES, outs)
    write_table(folder / f"model_node_{side}_drive.txt", ["v-sweep", frame.out, frame.driver(side)],
                [inner, outer, node_driver(inner, outer, side)])
    levels = sweep(0, 3.2, 0.1)
    lines = ["node capacitance"] + [f"{level:g} {capacitance(level):.6E}" for level in levels]
    (folder / f"model_node_{side}_ac.txt").write_text("\n".join(lines) + "\n")


def write_nodes(folder, frame=LOW):
    write_node(folder, "up", frame)
    write_node(folder, "down", frame)


@pytest.mark.parametrize("frame", [LOW, HIGH])
def test_node_tables_are_voltage_by_error(tmp_path, frame):
    write_nodes(tmp_path, frame)
    found = model_bench.nodes(tmp_path, frame)
    for side in ("up", "down"):
        table = found[side]
        voltage, error = np.array(table["voltage"]), np.array(table["error"])
        assert voltage == pytest.approx(NODE_VOLTAGES)
        assert np.all(np.diff(error) > 0)
        # the coarse points inside the fine window give way to it
        assert np.count_nonzero(np.abs(error - (9e-3 if side == "up" else -30e-3)) < 4e-3) > 20
        for row, v in enumerate(voltage):
            assert table["net"][row] == pytest.approx(node_net(error, v, side), rel=1e-6, abs=1e-15)
        for row, out in enumerate(table["out"]):
            assert table["driver"][row] == pytest.approx(node_driver(voltage, out, side), rel=1e-6, abs=1e-15)
        assert table["capacitance"] == pytest.approx(node_capacitance(np.array(table["levels"])), rel=1e-6)


def test_node_fine_window_on_other_voltages_fails(tmp_path):
    write_nodes(tmp_path)
    path = tmp_path / "model_node_down_fine.txt"
    errors = sweep(-34e-3, -26.9e-3, 0.25e-3)
    inner, outer = nested(errors, NODE_VOLTAGES + 0.01)
    write_table(path, ["v-sweep", LOW.force("down"), "i(vforce_down)"], [inner, outer, node_net(inner, outer, "down")])
    with pytest.raises(BenchError, match="differ"):
        model_bench.nodes(tmp_path)


def test_node_capacitance_that_is_not_positive_fails(tmp_path):
    write_nodes(tmp_path)
    write_node(tmp_path, "up", capacitance=lambda v: 60e-15 - 40e-15 * v)
    with pytest.raises(BenchError, match="not positive"):
        model_bench.nodes(tmp_path)


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("node capacitance\n0 6.0E-14\n0.1 6.1E-14 7\n", "row 3"),
    ("node capacitance\n0 6.0E-14\n0.1 Error\n", "row 3"),
    ("level capacitance\n0 6.0E-14\n0.1 6.1E-14\n", "lacks node"),
])
def test_garbled_node_capacitance_fails(tmp_path, text, match):
    write_nodes(tmp_path)
    (tmp_path / "model_node_down_ac.txt").write_text(text)
    with pytest.raises(BenchError, match=match):
        model_bench.nodes(tmp_path)


def test_missing_node_table_fails(tmp_path):
    write_nodes(tmp_path)
    (tmp_path / "model_node_up_drive.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.nodes(tmp_path)


# Holds

MILLER = sweep(REST - 0.3, REST + 0.3, 0.01)


def open_share(v, edge):
    """The rise's enable opens as its node falls below 2.5 V, the fall's as its node rises past 0.8 V."""
    return np.clip(2.5 - v, 0, 1) if edge == "rise" else np.clip(v - 0.8, 0, 1)


def pair_current(share, miller):
    return share * np.clip(-4e-4 * (miller - REST), -20e-6, 20e-6)


def write_hold(folder, edge, frame=LOW, latch=False, kept_voltages=None):
    """From rest towards the driver, miller swept inside; the way back at the kept end. A latch is set
    only below 1.2 V (rise) or above 2.1 V (fall), kept while its driver conducts, and latches by
    itself as miller is swept towards the kept end."""
    side = "up" if edge == "rise" else "down"
    voltages = NODE_VOLTAGES[::-1] if edge == "rise" else NODE_VOLTAGES
    going = open_share(voltages, edge)
    if latch:
        going = np.where(voltages < 1.2, 1.0, 0.0) if edge == "rise" else np.where(voltages > 2.1, 1.0, 0.0)
    rows = []
    for v, share in zip(voltages, going):
        row = pair_current(share, MILLER)
        if latch and share == 0 and open_share(v, edge) > 0:
            row = np.where(MILLER > REST + 0.1, pair_current(open_share(v, edge), MILLER), row)
        rows.append(row)
    inner, outer = nested(MILLER, voltages)
    write_table(folder / f"model_hold_{edge}.txt", ["v-sweep", frame.force(side), "i(vmiller)"],
                [inner, outer, np.concatenate(rows)])
    back = voltages[::-1] if kept_voltages is None else kept_voltages
    write_table(folder / f"model_hold_{edge}_kept.txt", ["v-sweep", "i(vmiller)"],
                [back, pair_current(open_share(back, edge), REST + 0.3)])


def write_holds(folder, frame=LOW, latch=False):
    write_hold(folder, "rise", frame, latch)
    write_hold(folder, "fall", frame, latch)


@pytest.mark.parametrize("frame", [LOW, HIGH])
def test_hold_tables_by_share_and_miller(tmp_path, frame):
    # the rise's node is swept down from rest and the fall's up, and both come out on a rising axis
    write_holds(tmp_path, frame)
    found = model_bench.holds(tmp_path, frame)
    for edge in ("rise", "fall"):
        table = found[edge]
        voltage = np.array(table["voltage"])
        assert voltage == pytest.approx(NODE_VOLTAGES)
        assert table["set"] == pytest.approx(open_share(voltage, edge), abs=1e-9)
        assert table["kept"] == pytest.approx(open_share(voltage, edge), abs=1e-9)
        assert table["miller"] == pytest.approx(MILLER)
        shares = np.array(table["share"])
        assert shares[0] == 0 and shares[-1] == pytest.approx(1.0) and np.all(np.diff(shares) > 0)
        assert len(shares) == 21
        for share, row in zip(shares, table["current"]):
            assert row == pytest.approx(pair_current(share, MILLER), rel=1e-6, abs=1e-15)


def test_latched_rows_are_left_out(tmp_path):
    # rows where only the kept end carries current hold a latch that miller set, not a share of the tail
    write_holds(tmp_path, latch=True)
    found = model_bench.holds(tmp_path)
    for edge in ("rise", "fall"):
        table = found[edge]
        assert table["share"] == pytest.approx([0.0, 1.0])
        assert table["current"][0] == pytest.approx(np.zeros(len(MILLER)))
        voltage = np.array(table["voltage"])
        assert table["kept"] == pytest.approx(open_share(voltage, edge), abs=1e-9)
        assert max(table["set"]) == 1 and min(table["set"]) == 0
        assert sum(table["set"]) < sum(table["kept"])


def test_kept_sweep_on_other_voltages_fails(tmp_path):
    write_holds(tmp_path)
    write_hold(tmp_path, "fall", kept_voltages=NODE_VOLTAGES)
    with pytest.raises(BenchError, match="on the way back"):
        model_bench.holds(tmp_path)


def test_hold_that_never_opens_fails(tmp_path):
    write_holds(tmp_path)
    inner, outer = nested(MILLER, NODE_VOLTAGES)
    write_table(tmp_path / "model_hold_fall.txt", ["v-sweep", LOW.force("down"), "i(vmiller)"],
                [inner, outer, np.zeros_like(inner)])
    with pytest.raises(BenchError, match="never carries"):
        model_bench.holds(tmp_path)


def test_missing_kept_sweep_fails(tmp_path):
    write_holds(tmp_path)
    (tmp_path / "model_hold_rise_kept.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.holds(tmp_path)


@pytest.mark.parametrize("values, expected", [
    ([2e-6, -20e-6, 5e-10, 10e-6], [0.1, 1.0, 0.0, 0.5]),
    ([10e-6, 5e-10, -20e-6, 2e-6], [0.5, 0.0, 1.0, 0.1]),
])
def test_shares_of_the_largest_in_either_order(values, expected):
    assert model_bench.shares(values, "test") == pytest.approx(expected)


# Output stage

def m10(out, stage1):
    return 1e-3 * stage1 ** 2 * (1 + 0.5 * out)


def m9(out):
    return 19e-6 * (1 - 0.01 * out)


def write_output_stage(folder, frame=LOW, pull_up_leak=1e-12):
    stage1 = {"coarse": sweep(0, 1.6, 0.1), "fine": sweep(REST - 0.15, REST + 0.15, 0.01)}
    outs = {"low": sweep(0.1, 0.5, 0.1), "high": sweep(0.8, 1.7, 0.3)}
    for group, out_values in outs.items():
        for part, axis in stage1.items():
            inner, outer = nested(axis, out_values)
            leak = np.full_like(inner, 1e-12)
            up_leak = np.full_like(inner, pull_up_leak)
            write_table(folder / f"model_output_{part}_{group}.txt",
                        ["v-sweep", frame.out, frame.sink, "i(vout)", frame.pull_up, frame.pull_down],
                        [inner, outer, m10(outer, inner), m9(outer) - m10(outer, inner) + up_leak - leak,
                         up_leak, leak])


def test_output_stage_tables_are_out_by_stage1(tmp_path):
    write_output_stage(tmp_path)
    tables = model_bench.output_stage(tmp_path)
    outs = np.array(tables["out"])
    stage1 = np.array(tables["stage1"])
    assert outs == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5, 0.8, 1.1, 1.4, 1.7])
    assert stage1[0] == pytest.approx(0) and stage1[-1] == pytest.approx(1.6)
    assert np.all(np.diff(stage1) > 0)
    assert np.min(np.diff(stage1)) == pytest.approx(0.01, rel=1e-3)
    assert len(tables["m10"]) == len(outs) and len(tables["m10"][0]) == len(stage1)
    for row, out in enumerate(outs):
        assert tables["m10"][row] == pytest.approx(m10(out, stage1), rel=1e-6, abs=1e-15)
    assert tables["m9"] == pytest.approx(m9(outs), rel=1e-6)


def test_upper_output_stage_takes_m10p_from_vdd_source(tmp_path):
    # M10p's current in vsource, and M9n's from out's balance with the frame's pull-up (vpull_down) taken out
    write_output_stage(tmp_path, HIGH, pull_up_leak=2e-6)
    header = (tmp_path / "model_output_fine_low.txt").read_text().split("\n")[0].split()
    assert header[2:] == ["vsource#branch", "i(vout)", "vpull_down#branch", "vpull_up#branch"]
    tables = model_bench.output_stage(tmp_path, HIGH)
    outs = np.array(tables["out"])
    stage1 = np.array(tables["stage1"])
    for row, out in enumerate(outs):
        assert tables["m10"][row] == pytest.approx(m10(out, stage1), rel=1e-6, abs=1e-15)
    assert tables["m9"] == pytest.approx(m9(outs), rel=1e-6)
    with pytest.raises(BenchError, match="lacks"):
        model_bench.output_stage(tmp_path, LOW)


# Passives from the four small-signal runs

def write_ac(folder, cc, rz, c1, c_miller, c_out, conductance, gm_load, frequency=1e5, frame=LOW):
    omega = 2 * math.pi * frequency
    runs = {
        "stage1": {"i(vmiller)": 1 / rz, "i(vstage1)": -(conductance + 1j * omega * c1), "i(vout)": -4.8e-4},
        "miller": {"i(vmiller)": -(1 / rz + 1j * omega * (cc + c_miller)), "i(vout)": 1j * omega * cc},
        "out": {"i(vmiller)": 1j * omega * cc, "i(vout)": -(8.8e-6 + 1j * omega * (cc + c_out))},
    }
    runs["miller"]["i(vstage1)"] = 1 / rz + runs["miller"]["i(vmiller)"]
    runs["out"]["i(vstage1)"] = GM1 + runs["out"]["i(vmiller)"]
    mirror = 1e-6 / (gm_load + 1j * omega * 2e-13)
    runs["mirror"] = {"i(vstage1)": -gm_load * mirror, "i(vmiller)": 0j, frame.mirror: mirror}
    for name, values in runs.items():
        names, columns = ["frequency"], [np.array([frequency])]
        for vector, value in values.items():
            names += [vector, vector]
            columns += [np.array([value.real]), np.array([value.imag])]
        write_table(folder / f"model_ac_{name}.txt", names, columns)


def test_passives_recovered(tmp_path):
    write_ac(tmp_path, cc=5.1e-12, rz=51e3, c1=0.3e-12, c_miller=0.04e-12, c_out=3.6e-12,
             conductance=2e-7, gm_load=1.9e-5)
    found, conductance, gm_load = model_bench.passives(tmp_path)
    assert found["cc"] == pytest.approx(5.1e-12, rel=1e-6)
    assert found["rz"] == pytest.approx(51e3, rel=1e-6)
    assert found["c1"] == pytest.approx(0.3e-12, rel=1e-6)
    assert found["c_miller"] == pytest.approx(0.04e-12, rel=1e-4)
    assert found["c_out"] == pytest.approx(3.6e-12, rel=1e-6)
    assert conductance == pytest.approx(2e-7, rel=1e-4)
    assert gm_load == pytest.approx(1.9e-5, rel=1e-6)


def test_upper_load_transconductance_from_the_mirror_below_vdd(tmp_path):
    write_ac(tmp_path, cc=4.6e-12, rz=46e3, c1=0.4e-12, c_miller=0.03e-12, c_out=5.8e-12,
             conductance=2e-7, gm_load=2.6e-5, frame=HIGH)
    found, _, gm_load = model_bench.passives(tmp_path, HIGH)
    assert gm_load == pytest.approx(2.6e-5, rel=1e-6)
    assert found["cc"] == pytest.approx(4.6e-12, rel=1e-6)
    with pytest.raises(BenchError, match="lacks v\\(xcore.mirror\\)"):
        model_bench.passives(tmp_path, LOW)


def test_passive_of_the_wrong_sign_fails(tmp_path):
    write_ac(tmp_path, cc=-5.1e-12, rz=51e3, c1=0.3e-12, c_miller=0.04e-12, c_out=3.6e-12,
             conductance=2e-7, gm_load=1.9e-5)
    with pytest.raises(BenchError, match="not positive"):
        model_bench.passives(tmp_path)


def test_complex_column_read_as_pair(tmp_path):
    write_ac(tmp_path, cc=5.1e-12, rz=51e3, c1=0.3e-12, c_miller=0.04e-12, c_out=3.6e-12,
             conductance=2e-7, gm_load=1.9e-5)
    table = model_bench.read_table(tmp_path / "model_ac_miller.txt", ["i(vout)"])
    assert table["i(vout)"][0] == pytest.approx(1j * 2 * math.pi * 1e5 * 5.1e-12)


# Closed loop

def test_upper_offset_below_vdd(tmp_path):
    level = sweep(0.2, 1.5, 0.05)
    write_table(tmp_path / "model_offset.txt", ["v-sweep", "v(vdd,out)"], [level, level + 2e-3 - 1e-3 * level])
    found = model_bench.offset(tmp_path, HIGH)
    assert found["systematic"] == pytest.approx(2e-3 - 1e-3 * level, abs=1e-12)
    with pytest.raises(BenchError, match="lacks v\\(out\\)"):
        model_bench.offset(tmp_path, LOW)


def test_offset_and_noise_tables(tmp_path):
    level = sweep(0.2, 1.5, 0.05)
    write_table(tmp_path / "model_offset.txt", ["v-sweep", "v(out)"], [level, level - 1e-3 + 1e-3 * level])
    found = model_bench.offset(tmp_path)
    assert found["level"][0] == pytest.approx(0.2) and found["level"][-1] == pytest.approx(1.5)
    assert found["systematic"] == pytest.approx(-1e-3 + 1e-3 * level, abs=1e-12)

    frequency = 10 ** sweep(0, 6, 0.05)
    write_table(tmp_path / "model_noise.txt", ["frequency", "onoise_spectrum"], [frequency, 1e-6 / np.sqrt(frequency)])
    assert model_bench.noise(tmp_path)["density"] == pytest.approx(1e-6 / np.sqrt(frequency))

    write_table(tmp_path / "model_noise.txt", ["frequency", "onoise_spectrum"], [frequency, 0 * frequency])
    with pytest.raises(BenchError, match="not positive"):
        model_bench.noise(tmp_path)


# Matching

def test_areas_from_netlist():
    pair, load = model_bench.areas((CASES / "netlist_fragment.spice").read_text())
    assert pair == pytest.approx((10 * 1 + 10 * 1 + 2 * 20 * 1.5) * 1e-12)
    assert load == pytest.approx((3 * 10 + 4 * 10) * 1e-12)


def test_areas_from_schematic_netlist():
    text = ("XMinp stage1 inp tail vdd sg13_hv_pmos w=160u l=1u ng=16 m=1\n"
            "XMdiode mirror mirror vss vss sg13_hv_nmos w=6u l=10u ng=2 m=1\n")
    pair, load = model_bench.areas(text)
    assert pair == pytest.approx(160e-12)
    assert load == pytest.approx(60e-12)


def test_upper_areas_take_the_nmos_pair_and_pmos_diode():
    pair, load = model_bench.areas((CASES_HIGH / "netlist_fragment.spice").read_text(), HIGH)
    assert pair == pytest.approx(2 * 80 * 4 * 1e-12)
    assert load == pytest.approx(15 * 4 * 1e-12)


def test_upper_areas_of_a_lower_netlist_fail():
    with pytest.raises(BenchError, match="sg13_hv_nmos with its gate on inp"):
        model_bench.areas((CASES / "netlist_fragment.spice").read_text(), HIGH)


def test_netlist_without_pair_fails():
    with pytest.raises(BenchError, match="inp"):
        model_bench.areas("X6 mirror mirror vss vss sg13_hv_nmos w=3u l=10u\n")


def test_mismatch_coefficients():
    found = model_bench.mismatch_coefficients((CASES / "mismatch_fragment.lib").read_text())
    assert found["avt_p"] == pytest.approx(5.2e-9)
    assert found["avt_n"] == pytest.approx(11e-9)
    assert found["abeta_p"] == pytest.approx(3.1e-9)
    assert found["abeta_n"] == pytest.approx(6e-9)


def test_mismatch_library_without_a_coefficient_fails():
    text = (CASES / "mismatch_fragment.lib").read_text().replace("pmos_factuo_mm", "pmos_other")
    with pytest.raises(BenchError, match="pmos_factuo_mm"):
        model_bench.mismatch_coefficients(text)


# Compiled models named by the kit's .spiceinit

KIT_SPICEINIT = """* comment line
*osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/commented.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/first.osdi'
osdi /somewhere/else/second.osdi
"""


def test_osdi_models_from_the_kit_file():
    assert model_bench.osdi_models(KIT_SPICEINIT) == ["first.osdi", "second.osdi"]


def test_kit_file_without_osdi_fails():
    with pytest.raises(BenchError, match="no osdi"):
        model_bench.osdi_models("* osdi lines all commented\n*osdi 'a/b.osdi'\n")


# ngspice logs and decks

def test_settle_figures_from_log():
    found = model_bench.echoed((CASES / "settle_log.txt").read_text(), ("rise_us", "fall_us"), "settle")
    assert found == {"rise_us": 2.6811, "fall_us": 2.166}


def test_settle_figure_missing_or_twice_fails():
    text = (CASES / "settle_log.txt").read_text()
    with pytest.raises(BenchError, match="fall_us printed 0"):
        model_bench.echoed(text.replace("fall_us = 2.166\n", ""), ("rise_us", "fall_us"), "settle")
    with pytest.raises(BenchError, match="rise_us printed 2"):
        model_bench.echoed(text + "rise_us = 3.0\n", ("rise_us", "fall_us"), "settle")
    with pytest.raises(BenchError, match="not a number"):
        model_bench.echoed(text.replace("2.166", "2.1x6"), ("rise_us", "fall_us"), "settle")


@pytest.mark.parametrize("line", [
    "Error: measure  x  when(WHEN) : out of interval",
    " meas dc up_rough when vpull_up#branch=1u rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-05",
    "tran simulation(s) aborted",
])
def test_log_faults_are_caught(line):
    with pytest.raises(BenchError, match="ngspice reports"):
        model_bench.check_log(f"Circuit: test\n{line}\nNote: done\n", "test")


def test_clean_log_passes():
    model_bench.check_log("Note: Starting dynamic gmin stepping\nWarning: spice3 gmin stepping failed\n", "test")


EXTRACTED = "* extracted\n.subckt buffer_core inp inn out iref vdd vss vdd_aux vss_aux vss_sink\n.ends\n"
LEAVES = "* leaves\n.subckt input_pair_high vdd vss inp inn nbias mirror stage1\n.ends\n"


def test_settle_deck_takes_the_core_from_signoff():
    text = model_bench.settle_deck((ROOT / "benches" / "settle.sp").read_text(), "/run/header.spice",
                                   "/run/cells.spice", EXTRACTED)
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert "spice/buffer_core.spice" not in text
    assert f".include {ROOT / 'benches' / 'channel.spice'}\n" in text
    assert 'echo "rise_us = $&rise_us"' in text


def test_upper_settle_deck_wires_the_leaves():
    # signoff gives the upper channel's five leaves, so the core's wiring comes from spice/
    text = model_bench.settle_deck((ROOT / "benches" / "high" / "settle.sp").read_text(), "/run/header.spice",
                                   "/run/cells.spice", LEAVES, HIGH)
    assert (f".include /run/header.spice\n.include /run/cells.spice\n"
            f".include {ROOT / 'spice' / 'buffer_core_high.spice'}\n") in text
    assert f".include {ROOT / 'benches' / 'high' / 'channel.spice'}\n" in text
    assert "buffer_core_high" in text and 'echo "fall_us = $&fall_us"' in text

    # a netlist that holds the core itself is not wired twice
    core = LEAVES + ".subckt buffer_core_high inp inn out iref vdd vss vdd_aux vss_aux vdd_source\n.ends\n"
    text = model_bench.settle_deck((ROOT / "benches" / "high" / "settle.sp").read_text(), "/run/header.spice",
                                   "/run/cells.spice", core, HIGH)
    assert "spice/buffer_core_high.spice" not in text

    # the lower channel's settle deck is not the upper one's
    with pytest.raises(BenchError, match="lacks"):
        model_bench.settle_deck((ROOT / "benches" / "settle.sp").read_text(), "h", "n", LEAVES, HIGH)


@pytest.mark.parametrize("frame", [LOW, HIGH])
@pytest.mark.parametrize("deck", ["open_loop.sp", "closed_loop.sp"])
def test_block_decks_expand(frame, deck):
    text = (frame.decks / deck).read_text()
    expanded = model_bench.expand_template(text, "/run/header.spice", "/run/cells.spice", EXTRACTED, frame)
    assert "$SIGNOFF" not in expanded and "set num_threads=1" in expanded
    assert f".include {ROOT / frame.fixture}\n" in expanded
    assert f" {frame.core}\n" in expanded
    with pytest.raises(BenchError, match="lacks"):
        model_bench.expand_template(text.replace(".include $SIGNOFF_NETLIST\n", ""), "h", "n", "", frame)


@pytest.mark.parametrize("frame", [LOW, HIGH])
def test_block_decks_write_the_columns_of_their_frame(frame):
    text = (frame.decks / "open_loop.sp").read_text() + (frame.decks / "closed_loop.sp").read_text()
    written = " ".join(line for line in text.splitlines() if line.startswith(("wrdata", "meas")))
    for column in (frame.out, frame.dac, frame.mirror, frame.pull_up, frame.pull_down, frame.sink,
                   frame.force_up, frame.force_down, frame.gate_up, frame.gate_down):
        assert column in written
    other = HIGH if frame is LOW else LOW
    for column in (other.out, other.sink, other.mirror, other.force_up, other.gate_up):
        assert column not in written

    # the frame's pull-up trips on a rising error, in either channel, and its node is the one held
    assert f"meas dc up_rough when {frame.pull_up}=1u rise=1" in text
    assert f"wrdata model_step_up.txt {frame.dac} {frame.out} {frame.pull_up} i(vmiller) {frame.gate_up}" in text
    assert f"wrdata model_node_up_drive.txt {frame.out} {frame.pull_up}" in text
    assert f"wrdata model_node_down_drive.txt {frame.out} {frame.pull_down}" in text

    # every table that the bench reads is written, the capacitances by echo
    for name in model_bench.OPEN_LOOP_FILES:
        assert f" {name}" in text


def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def test_error_line_from_ngspice_fails(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path / "bin", "echo 'Error: no such vector pair' >&2\ntouch model_offset.txt\nexit 0\n")
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(BenchError, match="no such vector"):
        model_bench.simulate(tmp_path, "deck", "title\n.end\n", ("model_offset.txt",))


def test_missing_output_from_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "model_offset.txt").write_text("left from an earlier run\n")
    env = fake_ngspice(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(BenchError, match="wrote no model_offset.txt"):
        model_bench.simulate(tmp_path, "deck", "title\n.end\n", ("model_offset.txt",))


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path / "bin", "exit 3\n")
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(BenchError, match="status 3"):
        model_bench.simulate(tmp_path, "deck", "title\n.end\n", ())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="not installed"):
        model_bench.simulate(tmp_path, "deck", "title\n.end\n", ())


def test_bench_of_an_unknown_polarity_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "--polarity", "middle"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "middle" in result.stderr


def test_bench_without_signoff_prints_no_figure(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], capture_output=True,
                            text=True, env=env, cwd=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "environment" in result.stderr and "SIGNOFF_HEADER" in result.stderr
