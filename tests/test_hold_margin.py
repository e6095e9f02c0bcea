# Tests for benches/hold_margin.py on synthetic loop gains.

import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hold_margin.py"
LEVELS = ["0.2", "1.5"]
ERRORS = ["0", "0.2"]
ENABLES = ["1", "0.5"]
CASES = list(itertools.product(LEVELS, ERRORS, ENABLES))
FREQUENCY = np.logspace(3, 9, 301)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T|^2 = 1 solved in closed form
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b ** 2 - 4 * a * c)) / (2 * a))
    phase = -np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return 180 + phase, crossing


def write_case(folder, case, ladder, lumped, direction=None):
    columns = [FREQUENCY]
    for loop in (ladder, lumped):
        columns += [np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))]
    names = ["frequency", "ladder_mag", "ladder_phase", "lumped_mag", "lumped_phase"]
    prefix = f"hold_{direction}_" if direction else "hold_"
    with open(folder / f"{prefix}{'_'.join(case)}.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


# A hold loop: 1 MHz crossing on the dominant pole, second pole at 20 MHz
GAIN, FIRST, SECOND = 1e3, 1e3, 20e6


def write_all(folder, ladder=None, lumped=None):
    for case in CASES:
        write_case(folder, case, ladder if ladder is not None else two_pole(GAIN, FIRST, SECOND),
                   lumped if lumped is not None else two_pole(GAIN, FIRST, SECOND))


def run(folder, directions=None):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--levels", *LEVELS,
               "--errors", *ERRORS, "--enables", *ENABLES]
    if directions:
        command += ["--directions", *directions]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# Known answers

def test_two_pole_margin(tmp_path):
    write_all(tmp_path, lumped=two_pole(GAIN, FIRST, 2e6))
    result = figures(run(tmp_path))
    lumped, _ = exact_margin(GAIN, FIRST, 2e6)
    _, ladder_hz = exact_margin(GAIN, FIRST, SECOND)
    assert lumped == pytest.approx(65.6, abs=0.2)
    assert result["margin_deg"] == pytest.approx(lumped, abs=0.3)
    assert result["crossover_mhz"] == pytest.approx(ladder_hz / 1e6, rel=0.01)
    assert ladder_hz / 1e6 == pytest.approx(0.9988, abs=0.001)


def test_every_case_and_load_is_read(tmp_path):
    write_all(tmp_path)
    lines = [line for line in run(tmp_path).stdout.splitlines() if " deg at " in line]
    assert len(lines) == 2 * len(CASES)
    assert "hold_0.2_0_1, ladder" in lines[0]
    assert "hold_1.5_0.2_0.5, lumped" in lines[-1]


@pytest.mark.parametrize("load", ["ladder", "lumped"])
@pytest.mark.parametrize("worst_case", [CASES[0], CASES[-1], CASES[3]])
def test_worst_case(tmp_path, worst_case, load):
    write_all(tmp_path)
    poor = two_pole(GAIN, FIRST, 1.5e6)
    write_case(tmp_path, worst_case, poor if load == "ladder" else two_pole(GAIN, FIRST, SECOND),
               poor if load == "lumped" else two_pole(GAIN, FIRST, SECOND))
    assert figures(run(tmp_path))["margin_deg"] == pytest.approx(exact_margin(GAIN, FIRST, 1.5e6)[0], abs=0.3)


@pytest.mark.parametrize("fast_case", [CASES[0], CASES[-1]])
def test_fastest_crossing(tmp_path, fast_case):
    # One case with twice the gain crosses at about 2 MHz, the others near 1 MHz.
    write_all(tmp_path)
    write_case(tmp_path, fast_case, two_pole(GAIN, FIRST, SECOND), two_pole(2 * GAIN, FIRST, SECOND))
    result = figures(run(tmp_path))
    assert result["crossover_mhz"] == pytest.approx(exact_margin(2 * GAIN, FIRST, SECOND)[1] / 1e6, rel=0.01)
    assert result["crossover_mhz"] == pytest.approx(1.95, abs=0.05)


def test_negative_margin(tmp_path):
    s = 1j * FREQUENCY
    unstable = GAIN / ((1 + s / FIRST) * (1 + s / 3e5) * (1 + s / 6e5))
    write_all(tmp_path)
    write_case(tmp_path, CASES[2], two_pole(GAIN, FIRST, SECOND), unstable)
    assert figures(run(tmp_path))["margin_deg"] < 0


# Both directions, as both channels' benches write them

DIRECTIONS = ["up", "down"]


def write_directions(folder):
    for direction in DIRECTIONS:
        for case in CASES:
            write_case(folder, case, two_pole(GAIN, FIRST, SECOND), two_pole(GAIN, FIRST, SECOND), direction)


def test_every_direction_is_read(tmp_path):
    write_directions(tmp_path)
    lines = [line for line in run(tmp_path, DIRECTIONS).stdout.splitlines() if " deg at " in line]
    assert len(lines) == 2 * 2 * len(CASES)
    assert "hold_up_0.2_0_1, ladder" in lines[0]
    assert "hold_down_1.5_0.2_0.5, lumped" in lines[-1]


@pytest.mark.parametrize("order", [DIRECTIONS, DIRECTIONS[::-1]])
@pytest.mark.parametrize("poor_direction", DIRECTIONS)
def test_worst_direction(tmp_path, poor_direction, order):
    write_directions(tmp_path)
    write_case(tmp_path, CASES[5], two_pole(GAIN, FIRST, SECOND), two_pole(GAIN, FIRST, 1.5e6), poor_direction)
    write_case(tmp_path, CASES[2], two_pole(GAIN, FIRST, 3e6), two_pole(GAIN, FIRST, SECOND),
               "down" if poor_direction == "up" else "up")
    result = figures(run(tmp_path, order))
    assert result["margin_deg"] == pytest.approx(exact_margin(GAIN, FIRST, 1.5e6)[0], abs=0.3)


def test_missing_direction(tmp_path):
    write_directions(tmp_path)
    (tmp_path / "hold_down_0.2_0.2_1.txt").unlink()
    result = run(tmp_path, DIRECTIONS)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_undirected_files_do_not_stand_in(tmp_path):
    write_all(tmp_path)
    result = run(tmp_path, DIRECTIONS)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Failures

def rewrite(case, change):
    def edit(folder):
        path = folder / f"hold_{'_'.join(case)}.txt"
        path.write_text(change(path.read_text()))
    return edit


FAILURES = {
    "missing case": lambda folder: (folder / "hold_1.5_0.2_1.txt").unlink(),
    "empty": rewrite(CASES[0], lambda text: ""),
    "header": rewrite(CASES[1], lambda text: text.replace("ladder_mag", "ladder_gain", 1)),
    "garbled": rewrite(CASES[2], lambda text: text.replace("e+0", "e+O", 5)),
    "short row": rewrite(CASES[3], lambda text: text.replace("\n", "\n 1.0 2.0\n", 2)),
    "nan": rewrite(CASES[4], lambda text: text.replace(text.split()[9], "nan", 1)),
    "starts below unity": lambda folder: write_case(folder, CASES[5], two_pole(0.5, FIRST, SECOND),
                                                    two_pole(GAIN, FIRST, SECOND)),
    "ends above unity": lambda folder: write_case(folder, CASES[6], two_pole(GAIN, FIRST, SECOND),
                                                  two_pole(GAIN, FIRST, SECOND) * 1e6),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    write_all(tmp_path)
    FAILURES[name](tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_run_folder(tmp_path):
    command = [sys.executable, str(SCRIPT), "--levels", *LEVELS, "--errors", *ERRORS, "--enables", *ENABLES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=30,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
