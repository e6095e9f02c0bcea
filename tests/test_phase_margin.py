# Tests for benches/phase_margin.py on synthetic loop gains.

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "phase_margin.py"
LEVELS = ["0.2", "0.85", "1.5"]
FREQUENCY = np.logspace(1, 8, 351)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def resonant(gain, first, peak, damping, frequency=FREQUENCY):
    """Two-pole loop with a resonance above the crossover that lifts |T| through 1 again."""
    s = 1j * frequency
    return two_pole(gain, first, 1e9, frequency) * peak ** 2 / (s ** 2 + 2 * damping * peak * s + peak ** 2)


def write_level(folder, level, ladder, lumped):
    columns = [FREQUENCY]
    for loop in (ladder, lumped):
        columns += [np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))]
    names = ["frequency", "ladder_mag", "ladder_phase", "lumped_mag", "lumped_phase"]
    with open(folder / f"stability_{level}.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


def exact_margin(gain, first, second):
    # Unity crossing of the two-pole loop, solved in closed form for |T|^2 = 1.
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b ** 2 - 4 * a * c)) / (2 * a))
    phase = -np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return 180 + phase, crossing


def run(folder, levels=LEVELS):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--levels", *levels]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# Known answers

def test_two_pole_margin(tmp_path):
    for level in LEVELS:
        write_level(tmp_path, level, two_pole(1e5, 10, 1e6), two_pole(1e5, 10, 4e5))
    result = figures(run(tmp_path))
    ladder, ladder_hz = exact_margin(1e5, 10, 1e6)
    lumped, _ = exact_margin(1e5, 10, 4e5)
    assert ladder == pytest.approx(51.8, abs=0.2)
    assert result["ladder_deg"] == pytest.approx(ladder, abs=0.3)
    assert result["lumped_deg"] == pytest.approx(lumped, abs=0.3)
    assert result["ladder_crossover_khz"] == pytest.approx(ladder_hz / 1e3, rel=0.01)


@pytest.mark.parametrize("worst_level", LEVELS)
def test_worst_level(tmp_path, worst_level):
    for level in LEVELS:
        second = 2e5 if level == worst_level else 2e6
        write_level(tmp_path, level, two_pole(1e5, 10, second), two_pole(1e5, 10, 1e6))
    result = figures(run(tmp_path))
    assert result["ladder_deg"] == pytest.approx(exact_margin(1e5, 10, 2e5)[0], abs=0.3)
    assert result["lumped_deg"] == pytest.approx(exact_margin(1e5, 10, 1e6)[0], abs=0.3)


def test_later_crossing_is_worse(tmp_path):
    # A resonance near 8 MHz lifts the gain back through 1 twice, the last time past -180 degrees.
    loop = resonant(1e5, 10, 8e6, 0.02)
    magnitude = np.abs(loop)
    assert np.count_nonzero(np.diff(np.sign(magnitude - 1))) == 3
    for level in LEVELS:
        write_level(tmp_path, level, loop, two_pole(1e5, 10, 1e6))
    result = run(tmp_path)
    margins = [float(line.split()[4]) for line in result.stdout.splitlines() if "ladder:" in line]
    assert len(margins) == 9
    assert figures(result)["ladder_deg"] == pytest.approx(min(margins), abs=0.01)
    assert margins[0] == pytest.approx(89.7, abs=0.5)
    # exact crossing from a fine grid: -69.7 degrees near 8.43 MHz
    assert min(margins) == pytest.approx(-69.7, abs=2)


def test_earlier_crossing_is_worse(tmp_path):
    # Lumped worse at its first crossing; the later ones have more margin.
    for level in LEVELS:
        write_level(tmp_path, level, two_pole(1e5, 10, 1e6), two_pole(1e5, 10, 1e5))
    assert figures(run(tmp_path))["lumped_deg"] == pytest.approx(exact_margin(1e5, 10, 1e5)[0], abs=0.3)


def test_negative_margin(tmp_path):
    # Three poles with too much gain: the margin is below zero and is printed so.
    s = 1j * FREQUENCY
    unstable = 1e5 / ((1 + s / 10) * (1 + s / 1e5) * (1 + s / 2e5))
    for level in LEVELS:
        write_level(tmp_path, level, unstable, two_pole(1e5, 10, 1e6))
    assert figures(run(tmp_path))["ladder_deg"] < 0


# Failures

def rewrite(name, change):
    def edit(folder):
        path = folder / name
        path.write_text(change(path.read_text()))
    return edit


def low_gain(folder):
    write_level(folder, "0.85", two_pole(0.5, 10, 1e6), two_pole(1e5, 10, 1e6))


def high_end(folder):
    write_level(folder, "0.85", two_pole(1e5, 10, 1e6) * 1e6, two_pole(1e5, 10, 1e6))


FAILURES = {
    "missing level": lambda folder: (folder / "stability_1.5.txt").unlink(),
    "empty": rewrite("stability_0.2.txt", lambda text: ""),
    "header": rewrite("stability_0.2.txt", lambda text: text.replace("lumped_phase", "lumped_angle", 1)),
    "garbled": rewrite("stability_0.85.txt", lambda text: text.replace("e+0", "e+O", 7)),
    "short row": rewrite("stability_0.85.txt", lambda text: text.replace("\n", "\n 1.0 2.0\n", 3)),
    "nan": rewrite("stability_0.2.txt", lambda text: text.replace(text.split()[8], "nan", 1)),
    "starts below unity": low_gain,
    "ends above unity": high_end,
}


@pytest.mark.parametrize("name", FAILURES)
def test_failure(tmp_path, name):
    for level in LEVELS:
        write_level(tmp_path, level, two_pole(1e5, 10, 1e6), two_pole(1e5, 10, 1e6))
    FAILURES[name](tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
