# Tests for sweeps/tables.py on synthetic signoff runs.

import csv
import json
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "tables.py"

TRIPS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "up_trip"
figure = "trips.up_trip_mv"
min = 0.0
samples = 4

[[spec]]
name = "down_trip"
figure = "trips.down_trip_mv"
max = 0.0
samples = 4

[[spec]]
name = "dead_band"
figure = "trips.dead_band_mv"
min = 0.0
samples = 4
"""

CROSSINGS = """
[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.0
temp = -20

[[corner]]
name = "ff_low_hot"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "settling_rise"
figure = "settle.rise_us"
max = 5.0
unit = "us"

[[spec]]
name = "stage1_rise_peak"
figure = "settle.stage1_rise_peak_mv"
max = 150.0
unit = "mV"
"""


def write_run(folder, configuration, rows, verdict="PASS"):
    folder.mkdir()
    (folder / "spec").mkdir()
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": verdict, "checks": {}, "inputs": {}}))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in rows:
            writer.writerow([row, where, value, "mV", "configured"])
    path = folder / "configuration.toml"
    path.write_text(configuration)
    return path


def trip_rows(up, down):
    rows = []
    for sample, (high, low) in enumerate(zip(up, down), start=1):
        where = f"tt sample {sample}"
        rows += [("up_trip", where, high), ("down_trip", where, low), ("dead_band", where, high - low)]
    return rows


def run(which, folder, configuration, output):
    command = [sys.executable, str(SCRIPT), which, "--run", str(folder), "--config", str(configuration),
               "--output", str(output)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


def table_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# Known answers

def test_trip_statistics(tmp_path):
    up, down = [6.0, 8.0, 7.0, 9.0], [-28.0, -30.0, -26.0, -29.0]
    configuration = write_run(tmp_path / "run", TRIPS, trip_rows(up, down))
    result = run("trips", tmp_path / "run", configuration, tmp_path / "trips.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "trips.md").read_text()

    up_line = table_line(text, "| tt | up_trip_mv")
    expected = [statistics.fmean(up), statistics.stdev(up), min(up), max(up)]
    assert [float(cell) for cell in up_line.split("|")[3:7]] == pytest.approx(expected, abs=0.006)
    assert up_line.split("|")[-2].strip() == "0"

    band = [high - low for high, low in zip(up, down)]
    band_line = table_line(text, "| tt | dead_band_mv")
    assert float(band_line.split("|")[3]) == pytest.approx(statistics.fmean(band), abs=0.006)
    assert "stays open in all 4 samples" in text
    assert "extracted" not in text and "schematic view" in text


@pytest.mark.parametrize("up, down, closed", [
    ([6.0, -0.5, 7.0, 9.0], [-28.0, -30.0, -26.0, -29.0], "2"),
    ([6.0, 8.0, 7.0, 9.0], [-28.0, -30.0, 0.4, -29.0], "3"),
])
def test_closed_dead_band(tmp_path, up, down, closed):
    configuration = write_run(tmp_path / "run", TRIPS, trip_rows(up, down))
    result = run("trips", tmp_path / "run", configuration, tmp_path / "trips.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "trips.md").read_text()
    assert f"closes or was not measured in 1 of 4 samples** (samples {closed})" in text
    assert "**1 fail**" in text


def test_crossing_failure_marked(tmp_path):
    rows = [("settling_rise", "sf_cold", 3.1), ("settling_rise", "ff_low_hot", 2.8),
            ("stage1_rise_peak", "sf_cold", 151.0), ("stage1_rise_peak", "ff_low_hot", 90.0)]
    configuration = write_run(tmp_path / "run", CROSSINGS, rows, verdict="FAIL")
    result = run("crossings", tmp_path / "run", configuration, tmp_path / "crossings.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "crossings.md").read_text()
    assert table_line(text, "| settling_rise |").endswith("| 3.1 | 2.8 | met |")
    assert table_line(text, "| stage1_rise_peak |").endswith("| **151 fail** | 90 | **fail at 1 of 2** |")
    assert "- stage1_rise_peak (sf_cold)" in text
    assert table_line(text, "| ff_low_hot |") == "| ff_low_hot | ff | 3 V | 85 C | bcs |"


# Failures

def test_missing_value_is_a_miss(tmp_path):
    rows = [row for row in trip_rows([6.0, 8.0, 7.0, 9.0], [-28.0, -30.0, -26.0, -29.0])
            if row[:2] != ("down_trip", "tt sample 2")]
    configuration = write_run(tmp_path / "run", TRIPS, rows)
    result = run("trips", tmp_path / "run", configuration, tmp_path / "trips.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "trips.md").read_text()
    assert "3 of 4, **1 without a value**" in text
    assert "2 (no value)" in text


def test_garbled_value_is_a_miss(tmp_path):
    rows = [("settling_rise", "sf_cold", "3.1x"), ("settling_rise", "ff_low_hot", 2.8)]
    configuration = write_run(tmp_path / "run", CROSSINGS, rows)
    result = run("crossings", tmp_path / "run", configuration, tmp_path / "crossings.md")
    assert result.returncode == 0, result.stderr
    assert "**none fail**" in table_line((tmp_path / "crossings.md").read_text(), "| settling_rise |")


@pytest.mark.parametrize("damage", ["report", "values", "report_text"])
def test_unreadable_run_fails(tmp_path, damage):
    configuration = write_run(tmp_path / "run", TRIPS, trip_rows([6.0] * 4, [-28.0] * 4))
    if damage == "report":
        (tmp_path / "run" / "report.json").unlink()
    elif damage == "values":
        (tmp_path / "run" / "spec" / "values.csv").unlink()
    else:
        (tmp_path / "run" / "report.json").write_text("{not json")
    result = run("trips", tmp_path / "run", configuration, tmp_path / "trips.md")
    assert result.returncode != 0
    assert not (tmp_path / "trips.md").exists()
