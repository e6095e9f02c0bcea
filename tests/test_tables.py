# Tests for sweeps/tables.py on synthetic signoff runs of both channels.

import csv
import json
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "tables.py"
CASES = ROOT / "tests" / "cases" / "tables"

LOW_UP, LOW_DOWN = [6.0, 8.0, 7.0, 9.0], [-28.0, -30.0, -26.0, -29.0]
HIGH_UP, HIGH_DOWN = [27.0, 29.0, 26.0, 30.0], [-6.5, -8.5, -7.0, -9.0]


def write_run(folder, rows, verdict="PASS"):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": verdict, "checks": {}, "inputs": {}}))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in rows:
            writer.writerow([row, where, value, "mV", "configured"])
    return folder


def trip_rows(up, down, corners=("tt", "ff_hot")):
    rows = []
    for corner in corners:
        for sample, (high, low) in enumerate(zip(up, down), start=1):
            where = f"{corner} sample {sample}"
            rows += [("up_trip", where, high), ("down_trip", where, low), ("dead_band", where, high - low)]
    return rows


def run(which, output, *channels):
    command = [sys.executable, str(SCRIPT), which, "--output", str(output)]
    for name, folder, configuration in channels:
        command += ["--channel", name, str(folder), str(configuration)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


def trips_text(tmp_path, low=(LOW_UP, LOW_DOWN), high=(HIGH_UP, HIGH_DOWN), low_rows=None):
    channels = [("low", write_run(tmp_path / "low", low_rows or trip_rows(*low)), CASES / "trips.toml")]
    if high:
        channels.append(("high", write_run(tmp_path / "high", trip_rows(*high)), CASES / "trips.toml"))
    result = run("trips", tmp_path / "trips.md", *channels)
    assert result.returncode == 0, result.stderr
    return (tmp_path / "trips.md").read_text()


def table_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def margin(values, side):
    return side * statistics.fmean(values) / statistics.stdev(values)


# Known answers

def test_trip_statistics(tmp_path):
    text = trips_text(tmp_path)

    up = cells(table_line(text, "| lower channel | tt | up_trip_mv"))
    expected = [statistics.fmean(LOW_UP), statistics.stdev(LOW_UP), margin(LOW_UP, 1), min(LOW_UP), max(LOW_UP)]
    assert [float(cell) for cell in up[3:8]] == pytest.approx(expected, abs=0.06)
    assert up[-2:] == ["4 of 4", "0"]

    # the pull-down's trip lies below zero, so its distance counts downwards
    down = cells(table_line(text, "| lower channel | tt | down_trip_mv"))
    assert float(down[3]) == pytest.approx(-28.25, abs=0.006)
    assert float(down[5]) == pytest.approx(margin(LOW_DOWN, -1), abs=0.06) and float(down[5]) > 0

    band = [high - low for high, low in zip(LOW_UP, LOW_DOWN)]
    assert float(cells(table_line(text, "| lower channel | tt | dead_band_mv"))[3]) == pytest.approx(
        statistics.fmean(band), abs=0.006)
    assert "- lower channel, tt: the dead band stays open in all 4 samples." in text
    assert "- upper channel, ff_hot: the dead band stays open in all 4 samples." in text


def test_channels_side_by_side(tmp_path):
    text = trips_text(tmp_path)
    for channel in ("lower", "upper"):
        for corner in ("tt", "ff_hot"):
            for figure in ("up_trip_mv", "down_trip_mv", "dead_band_mv"):
                assert f"| {channel} channel | {corner} | {figure} |" in text
    assert cells(table_line(text, "| lower channel | up_trip_mv"))[2] == "pull-up"
    assert cells(table_line(text, "| upper channel | down_trip_mv"))[2] == "pull-down"
    assert "| lower channel (column_buffer_low) | `" in text and "| upper channel (column_buffer_high) | `" in text


@pytest.mark.parametrize("low, name, driver, values, side", [
    ((LOW_UP, LOW_DOWN), "up_trip_mv", "pull-up", LOW_UP, 1),
    ((HIGH_UP, HIGH_DOWN), "down_trip_mv", "pull-down", HIGH_DOWN, -1),
])
def test_narrow_trip_on_either_side(tmp_path, low, name, driver, values, side):
    text = trips_text(tmp_path, low=low, high=None)
    line = cells(table_line(text, "| lower channel | " + name))
    assert line[2] == driver
    assert float(line[3]) == pytest.approx(statistics.fmean(values), abs=0.006)
    assert float(line[5]) == pytest.approx(margin(values, side), abs=0.06)
    assert line[6] == "met"


def test_narrow_trip_by_sigma_not_millivolts(tmp_path):
    # the down trip lies further out in mV but nearer in sigma
    down = [-10.0, -18.0, -12.0, -16.0]
    text = trips_text(tmp_path, low=(LOW_UP, down), high=None)
    line = cells(table_line(text, "| lower channel | down_trip_mv"))
    assert float(line[5]) == pytest.approx(margin(down, -1), abs=0.06)
    assert line[6] == "**fail**"


@pytest.mark.parametrize("up, expected, status", [
    ([3.0, 5.0, 4.0, 6.0], 4.5 / statistics.stdev([3.0, 5.0, 4.0, 6.0]), "**fail**"),
    ([-6.0, -8.0, -7.0, -9.0], -7.5 / statistics.stdev([6.0, 8.0, 7.0, 9.0]), "**fail**"),
])
def test_narrow_trip_short_of_five_sigma(tmp_path, up, expected, status):
    text = trips_text(tmp_path, low=(up, LOW_DOWN), high=None)
    line = cells(table_line(text, "| lower channel | up_trip_mv"))
    assert float(line[5]) == pytest.approx(expected, abs=0.06)
    assert line[6] == status


@pytest.mark.parametrize("up, down, closed", [
    ([6.0, -0.5, 7.0, 9.0], LOW_DOWN, "2"),
    (LOW_UP, [-28.0, -30.0, 0.4, -29.0], "3"),
])
def test_closed_dead_band(tmp_path, up, down, closed):
    text = trips_text(tmp_path, low=(up, down))
    assert f"- lower channel, tt: **the dead band closes or was not measured in 1 of 4 samples** (samples {closed})" \
        in text
    assert "**1 fail**" in text
    assert "- upper channel, tt: the dead band stays open" in text


def test_crossings_of_both_channels(tmp_path):
    low = write_run(tmp_path / "low", [
        ("settling_rise", "sf_cold", 3.1), ("settling_rise", "ff_low_hot", 2.8),
        ("stage1_rise_peak", "sf_cold", 151.0), ("stage1_rise_peak", "ff_low_hot", 90.0)], verdict="FAIL")
    high = write_run(tmp_path / "high", [
        ("settling_fall", "sf_cold", 3.4), ("settling_fall", "ff_low_hot", 3.0),
        ("inn_headroom", "sf_cold", 0.15), ("inn_headroom", "ff_low_hot", 0.149)], verdict="FAIL")
    result = run("crossings", tmp_path / "crossings.md",
                 ("low", low, CASES / "crossings_low.toml"), ("high", high, CASES / "crossings_high.toml"))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "crossings.md").read_text()

    assert "## Lower channel (column_buffer_low)" in text and "## Upper channel (column_buffer_high)" in text
    assert table_line(text, "| settling_rise |").endswith("| 3.1 | 2.8 | met |")
    assert table_line(text, "| stage1_rise_peak |").endswith("| **151 fail** | 90 | **fail at 1 of 2** |")
    assert table_line(text, "| inn_headroom | budget | at least 0.15 | V |").endswith(
        "| 0.15 | **0.149 fail** | **fail at 1 of 2** |")
    assert "- lower channel: stage1_rise_peak (sf_cold)" in text
    assert "- upper channel: inn_headroom (ff_low_hot)" in text
    assert table_line(text, "| ff_low_hot |") == "| ff_low_hot | ff | 3 V | 85 C | bcs |"
    assert "| extracted (C-only) |" in table_line(text, "| lower channel (column_buffer_low) |")
    assert "| schematic |" in table_line(text, "| upper channel (column_buffer_high) |")


# Failures

def test_missing_value_is_a_miss(tmp_path):
    rows = [row for row in trip_rows(LOW_UP, LOW_DOWN) if row[:2] != ("down_trip", "tt sample 2")]
    text = trips_text(tmp_path, low_rows=rows)
    assert "3 of 4, **1 without a value**" in text
    assert "2 (no value)" in text


def test_unmeasured_trip_fails_the_margin(tmp_path):
    rows = [row for row in trip_rows(LOW_UP, LOW_DOWN) if not (row[0] == "up_trip" and row[1].startswith("tt"))]
    text = trips_text(tmp_path, low_rows=rows)
    assert cells(table_line(text, "| lower channel | up_trip_mv"))[-1] == "**fail, not measured**"
    assert cells(table_line(text, "| upper channel | down_trip_mv"))[-1] == "met"


def test_garbled_value_is_a_miss(tmp_path):
    low = write_run(tmp_path / "low", [("settling_rise", "sf_cold", "3.1x"), ("settling_rise", "ff_low_hot", 2.8)])
    result = run("crossings", tmp_path / "crossings.md", ("low", low, CASES / "crossings_low.toml"))
    assert result.returncode == 0, result.stderr
    assert "**none fail**" in table_line((tmp_path / "crossings.md").read_text(), "| settling_rise |")


@pytest.mark.parametrize("damage", ["report", "values", "report_text", "folder"])
def test_unreadable_run_fails(tmp_path, damage):
    low = write_run(tmp_path / "low", trip_rows([6.0] * 4, [-28.0] * 4))
    high = write_run(tmp_path / "high", trip_rows([28.0] * 4, [-6.0] * 4))
    if damage == "report":
        (high / "report.json").unlink()
    elif damage == "values":
        (high / "spec" / "values.csv").unlink()
    elif damage == "report_text":
        (high / "report.json").write_text("{not json")
    else:
        high = tmp_path / "absent"
    result = run("trips", tmp_path / "trips.md",
                 ("low", low, CASES / "trips.toml"), ("high", high, CASES / "trips.toml"))
    assert result.returncode != 0
    assert not (tmp_path / "trips.md").exists()


@pytest.mark.parametrize("damage", ["other_corner", "garbled", "channel_twice"])
def test_inconsistent_channels_fail(tmp_path, damage):
    configuration, channel = CASES / "crossings_high.toml", "high"
    if damage == "other_corner":
        configuration = CASES / "crossings_other_corner.toml"
    elif damage == "garbled":
        configuration = tmp_path / "garbled.toml"
        configuration.write_text("[[corner]\nname = ")
    else:
        channel = "low"
    low = write_run(tmp_path / "low", [("settling_rise", "sf_cold", 3.1)])
    high = write_run(tmp_path / "high", [("settling_fall", "sf_cold", 3.4)])
    result = run("crossings", tmp_path / "crossings.md",
                 ("low", low, CASES / "crossings_low.toml"), (channel, high, configuration))
    assert result.returncode != 0
    assert not (tmp_path / "crossings.md").exists()
