# Tests for the settle benches' excursion and opposite-driver measures, run in ngspice on synthetic waveforms.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = [ROOT / "benches" / "settle.sp", ROOT / "benches" / "high" / "settle.sp"]
CASES = ROOT / "tests" / "cases" / "settle_measures"
FIGURES = ["far_rise_excursion_mv", "far_fall_excursion_mv", "opposite_rise_ua", "opposite_fall_ua"]


def measures(deck):
    """The level measures and the excursion and opposite-driver block of a settle deck."""
    lines = deck.read_text().splitlines()
    levels = [line for line in lines if re.match(r"meas tran (start|high|low) find v\(far\)", line)]
    start = next(i for i, line in enumerate(lines) if line.startswith("* far end past the final level"))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(".endc"))
    assert len(levels) == 3
    return levels + lines[start:end]


def run(case, deck, folder):
    text = (CASES / case).read_text()
    body = "\n".join(measures(deck))
    path = folder / "case.sp"
    path.write_text(text.replace("* measures\n", body + "\n"))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return figures, result


@pytest.mark.parametrize("deck", DECKS, ids=["low", "high"])
def test_known_excursions_and_peaks(deck, tmp_path):
    figures, result = run("overshoots.sp", deck, tmp_path)
    assert set(figures) == set(FIGURES), result.stdout + result.stderr

    # rise: 1.0 then 2.0 mV above; fall: 2.5 then 0.7 mV below
    assert figures["far_rise_excursion_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["far_fall_excursion_mv"] == pytest.approx(2.5, abs=0.02)

    # pull-down: -3 uA then +1 uA on the rise, 10 uA only on the fall; pull-up: 20 uA on the rise, 0.5 uA on the fall
    assert figures["opposite_rise_ua"] == pytest.approx(3.0, rel=0.01)
    assert figures["opposite_fall_ua"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("deck", DECKS, ids=["low", "high"])
def test_no_excursion_reads_zero(deck, tmp_path):
    figures, result = run("no_overshoot.sp", deck, tmp_path)
    assert figures["far_rise_excursion_mv"] == 0.0, result.stdout
    assert figures["far_fall_excursion_mv"] == 0.0
    assert figures["opposite_rise_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("deck", DECKS, ids=["low", "high"])
def test_missing_far_end_prints_no_figure(deck, tmp_path):
    figures, result = run("no_far.sp", deck, tmp_path)
    assert not any(name.startswith("far_") for name in figures), result.stdout
    assert "error" in (result.stdout + result.stderr).lower()
