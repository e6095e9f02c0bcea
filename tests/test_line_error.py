# Tests for benches/line_error.py on synthetic function-bench output.

import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "line_error.py"
CASES = ROOT / "tests" / "cases" / "line_error"

FIRST = 2e-6
PERIOD = 10.225e-6
RAMP_LEVEL = 0.85
LEVELS = [0.2, 1.5, 0.85, 0.85, 0.4, 1.1, 0.3, 1.35, 0.6, 0.95, 0.25, 1.45, 0.7, 0.5, 1.2, 0.9]
EDGE = 10e-9
SETTLE = 1e-6
PULSE_EDGE = 0.5e-9


def offset(level):
    return 1e-3 + 2e-3 * level


# Case generator

def pulse(line, driver, amps, seconds):
    """Trapezoid on one driver, placed after the far end has settled, with charge amps * seconds."""
    start = FIRST + (line - 1) * PERIOD + 2 * SETTLE
    knots = [(start, 0.0), (start + PULSE_EDGE, amps),
             (start + seconds, amps), (start + seconds + PULSE_EDGE, 0.0)]
    return driver, knots


def write_case(folder, errors=None, pulses=(), offset_in_far=True, sweep=(0.2, 1.5)):
    errors = errors or {}
    end = FIRST + len(LEVELS) * PERIOD

    def far_value(level, line=None):
        value = level + (offset(level) if offset_in_far else 0.0)
        return value + errors.get(line, 0.0)

    dac = [(0.0, RAMP_LEVEL)]
    far = [(0.0, far_value(RAMP_LEVEL))]
    previous = RAMP_LEVEL
    for line, level in enumerate(LEVELS, start=1):
        start = FIRST + (line - 1) * PERIOD
        dac += [(start, previous), (start + EDGE, level)]
        far += [(start, far[-1][1]), (start + SETTLE, far_value(level, line))]
        previous = level
    dac.append((end, previous))
    far.append((end, far[-1][1]))

    currents = {"up": [(0.0, 0.0), (end, 0.0)], "down": [(0.0, 0.0), (end, 0.0)]}
    for driver, knots in pulses:
        currents[driver] += knots
    for driver in currents:
        currents[driver].sort()

    # Uneven time steps, with every knot on the grid so interpolation is exact
    rng = np.random.default_rng(7)
    fill = np.cumsum(rng.uniform(5e-9, 300e-9, size=int(end / 50e-9)))
    knots = [t for wave in (dac, far, currents["up"], currents["down"]) for t, _ in wave]
    time = np.unique(np.concatenate((knots, fill[fill < end])))
    time = time[np.concatenate(([True], np.diff(time) > 1e-12))]

    def sample(wave):
        t, v = zip(*wave)
        return np.interp(time, t, v)

    columns = [time, sample(far), sample(dac), sample(currents["up"]), sample(currents["down"])]
    write_table(folder / "function_tran.txt",
                ["time", "v(far)", "v(dac)", "i(vpull_up)", "i(vpull_down)"], np.column_stack(columns))

    vin = np.linspace(sweep[0], sweep[1], round((sweep[1] - sweep[0]) / 0.01) + 1)
    write_table(folder / "function_dc.txt", ["v-sweep", "v(out)"], np.column_stack((vin, vin + offset(vin))))
    return folder


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


# Running the script

def run(folder, first=FIRST, period=PERIOD, lines=len(LEVELS), env=None, use_dir=True):
    command = [sys.executable, str(SCRIPT), "--first", repr(first), "--period", repr(period), "--lines", str(lines)]
    if use_dir:
        command += ["--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=30)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def table(folder):
    with open(folder / "function_lines.csv") as handle:
        return list(csv.DictReader(handle))


# Known answers

def test_hand_written_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "two_lines", folder)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))

    # Line 1 reads the far end between two samples 20 ns before its end.
    result = figures(run(None, first=1e-6, period=10e-6, lines=2, env=env, use_dir=False))
    assert result["line_error_mv"] == pytest.approx(2.3, abs=1e-3)
    assert result["opposite_charge_pc"] == pytest.approx(2.495, abs=1e-3)
    assert [float(row["error_mv"]) for row in table(folder)] == pytest.approx([2.3, -0.5], abs=1e-3)


@pytest.mark.parametrize("error_mv", [1.7, 3.4, -0.85])
def test_single_line_error(tmp_path, error_mv):
    write_case(tmp_path, errors={6: error_mv * 1e-3})
    result = figures(run(tmp_path))
    assert abs(result["line_error_mv"] - abs(error_mv)) < 1e-3

    errors = [float(row["error_mv"]) for row in table(tmp_path)]
    assert errors == pytest.approx([error_mv if line == 6 else 0.0 for line in range(1, 17)], abs=1e-3)


def test_offset_is_removed(tmp_path):
    write_case(tmp_path, errors={3: 0.5e-3})
    assert figures(run(tmp_path))["line_error_mv"] == pytest.approx(0.5, abs=1e-3)

    rows = table(tmp_path)
    expected = [offset(level) * 1e3 for level in LEVELS]
    assert [float(row["offset_mv"]) for row in rows] == pytest.approx(expected, abs=1e-3)
    assert [float(row["level_v"]) for row in rows] == pytest.approx(LEVELS, abs=1e-6)


def test_far_end_without_offset(tmp_path):
    # Every error is then minus the offset, largest at the 1.5 V line.
    write_case(tmp_path, offset_in_far=False)
    assert figures(run(tmp_path))["line_error_mv"] == pytest.approx(offset(1.5) * 1e3, abs=1e-3)
    assert float(table(tmp_path)[1]["error_mv"]) == pytest.approx(-offset(1.5) * 1e3, abs=1e-3)


@pytest.mark.parametrize("errors, worst", [
    ({3: -2.5e-3, 9: 1.2e-3}, 2.5),
    ({3: 1.2e-3, 9: -2.5e-3}, 2.5),
    ({3: 2.5e-3, 9: -1.2e-3}, 2.5),
    ({3: -1.2e-3, 9: 2.5e-3}, 2.5),
])
def test_worst_line(tmp_path, errors, worst):
    write_case(tmp_path, errors=errors)
    assert figures(run(tmp_path))["line_error_mv"] == pytest.approx(worst, abs=1e-3)


def test_opposite_charge(tmp_path):
    # Line 1 falls from the ramp level, line 2 rises, line 4 repeats line 3.
    pulses = [
        pulse(1, "up", 0.75e-3, 2e-9),
        pulse(1, "down", 5e-3, 2e-9),
        pulse(2, "down", 1e-3, 2e-9),
        pulse(2, "up", 5e-3, 2e-9),
        pulse(4, "up", 0.15e-3, 2e-9),
        pulse(4, "down", 0.2e-3, 2e-9),
    ]
    write_case(tmp_path, pulses=pulses)
    assert figures(run(tmp_path))["opposite_charge_pc"] == pytest.approx(2.0, abs=1e-3)

    charges = [float(row["opposite_pc"]) for row in table(tmp_path)]
    assert charges[:5] == pytest.approx([1.5, 2.0, 0.0, 0.7, 0.0], abs=1e-3)
    assert max(charges[5:]) == pytest.approx(0.0, abs=1e-6)


def test_opposite_share(tmp_path):
    # The largest charge (line 2, 1.3 V rise) is not the largest share (line 5, 0.45 V fall).
    pulses = [pulse(2, "down", 1e-3, 2e-9), pulse(5, "up", 0.75e-3, 2e-9)]
    write_case(tmp_path, pulses=pulses)
    result = figures(run(tmp_path))
    assert result["opposite_charge_pc"] == pytest.approx(2.0, abs=1e-3)
    assert result["opposite_charge_pct"] == pytest.approx(1.5 / (680 * 0.45) * 100, rel=1e-3)

    rows = table(tmp_path)
    assert float(rows[1]["opposite_pct"]) == pytest.approx(2.0 / (680 * 1.3) * 100, rel=1e-3)
    assert rows[3]["opposite_pct"] == ""


def test_opposite_share_other_order(tmp_path):
    pulses = [pulse(2, "down", 0.3e-3, 2e-9), pulse(5, "up", 2e-3, 2e-9)]
    write_case(tmp_path, pulses=pulses)
    assert figures(run(tmp_path))["opposite_charge_pct"] == pytest.approx(4.0 / (680 * 0.45) * 100, rel=1e-3)


# Failures

def edit_row(name, row, change):
    def edit(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        fields = lines[row].split()
        lines[row] = " " + "  ".join(change(fields))
        path.write_text("\n".join(lines) + "\n")
    return edit


def swap_times(folder):
    path = folder / "function_tran.txt"
    lines = path.read_text().splitlines()
    first, second = lines[40].split(), lines[41].split()
    first[0], second[0] = second[0], first[0]
    lines[40], lines[41] = " " + "  ".join(first), " " + "  ".join(second)
    path.write_text("\n".join(lines) + "\n")


def truncate(folder):
    path = folder / "function_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")


def rename_column(folder):
    path = folder / "function_tran.txt"
    path.write_text(path.read_text().replace("v(far)", "v(near)", 1))


FAILURES = {
    "missing tran": lambda folder: (folder / "function_tran.txt").unlink(),
    "missing dc": lambda folder: (folder / "function_dc.txt").unlink(),
    "empty tran": lambda folder: (folder / "function_tran.txt").write_text(""),
    "empty dc": lambda folder: (folder / "function_dc.txt").write_text(""),
    "header": rename_column,
    "garbled row": edit_row("function_tran.txt", 30, lambda fields: fields[:2] + ["1.2e-0x"] + fields[3:]),
    "short row": edit_row("function_tran.txt", 30, lambda fields: fields[:-1]),
    "long row": edit_row("function_dc.txt", 5, lambda fields: fields + ["0.0"]),
    "nan": edit_row("function_tran.txt", 30, lambda fields: fields[:1] + ["nan"] + fields[2:]),
    "infinite dc": edit_row("function_dc.txt", 5, lambda fields: fields[:1] + ["inf"]),
    "decreasing time": swap_times,
    "past the data": truncate,
    "below the sweep": lambda folder: write_case(folder, sweep=(0.3, 1.5)),
    "above the sweep": lambda folder: write_case(folder, sweep=(0.2, 1.4)),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    write_case(tmp_path)
    FAILURES[name](tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "line_error_mv" not in result.stdout
    assert "opposite_charge_pc" not in result.stdout
    assert "opposite_charge_pct" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "function_lines.csv").exists()
