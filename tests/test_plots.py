# Tests for what plots/plots.py reads and measures.

import math
import os
import stat
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "plots"))

import plots  # noqa: E402
from plots import BenchError, PlotError  # noqa: E402


# Trip samples from values.csv

def test_samples_are_read_in_sample_order_and_by_corner():
    assert plots.sampled_values(CASES / "values.csv", "up_trip", "tt", 4) == [6, 7, 8, 9]
    assert plots.sampled_values(CASES / "values.csv", "down_trip", "tt", 4) == [-30, -28, -28, -26]
    assert plots.sampled_values(CASES / "values.csv", "up_trip", "ff_hot", 4) == [100] * 4


def test_missing_sample_fails():
    with pytest.raises(BenchError, match="no value for sample 3"):
        plots.sampled_values(CASES / "values_missing_sample.csv", "up_trip", "tt", 4)


def test_fewer_samples_than_asked_fails():
    with pytest.raises(BenchError, match="sample 5"):
        plots.sampled_values(CASES / "values.csv", "up_trip", "tt", 5)


def test_more_samples_than_asked_fails():
    with pytest.raises(BenchError, match="beyond 3"):
        plots.sampled_values(CASES / "values.csv", "up_trip", "tt", 3)


def test_empty_value_fails():
    with pytest.raises(BenchError, match="sample 3 is not a number"):
        plots.sampled_values(CASES / "values_garbled.csv", "up_trip", "tt", 4)


def test_values_without_value_column_fails():
    with pytest.raises(BenchError, match="header lacks value"):
        plots.sampled_values(CASES / "values_no_value_column.csv", "up_trip", "tt", 2)


def test_absent_row_fails():
    with pytest.raises(BenchError, match="no value for sample 1, 2, 3, 4"):
        plots.sampled_values(CASES / "values.csv", "dead_band", "tt", 4)


def test_repeated_or_infinite_sample_fails(tmp_path):
    header = "row,where,value,unit,netlist\n"
    repeated = tmp_path / "repeated.csv"
    repeated.write_text(header + "up_trip,tt sample 1,6,mV,configured\nup_trip,tt sample 1,7,mV,configured\n")
    with pytest.raises(BenchError, match="given twice"):
        plots.sampled_values(repeated, "up_trip", "tt", 1)

    infinite = tmp_path / "infinite.csv"
    infinite.write_text(header + "up_trip,tt sample 1,inf,mV,configured\n")
    with pytest.raises(BenchError, match="not finite"):
        plots.sampled_values(infinite, "up_trip", "tt", 1)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        plots.sampled_values(tmp_path / "values.csv", "up_trip", "tt", 4)


# Mean and sigma

def test_spread_is_mean_and_sample_sigma():
    mean, sigma = plots.spread([6, 7, 8, 9])
    assert mean == pytest.approx(7.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))

    mean, sigma = plots.spread([-30, -28, -28, -26])
    assert mean == pytest.approx(-28)
    assert sigma == pytest.approx(math.sqrt(8 / 3))


def test_spread_of_one_value_fails():
    with pytest.raises(BenchError):
        plots.spread([7.4])


# wrdata tables in a run folder

def test_table_without_a_column_fails(monkeypatch):
    monkeypatch.setattr(plots, "RUNS", CASES / "no_far")
    with pytest.raises(BenchError, match="header lacks far"):
        plots.table("waves", "tt", "waves.txt", ["time", "dac", "near", "far"])


def test_table_of_a_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(BenchError, match="cannot read"):
        plots.table("offset", "ss_hot", "offset.txt", ["v-sweep", "offset_mv"])


# Settling time

EDGE = 25e-6
END = 50e-6
TAU = 0.4e-6
TIME = np.concatenate([np.linspace(20e-6, EDGE, 50, endpoint=False), np.linspace(EDGE, END, 25001)])


def exponential(start, final):
    after = np.maximum(TIME - EDGE, 0)
    return final + (start - final) * np.exp(-after / TAU)


@pytest.mark.parametrize("start, final", [(0.2, 1.5), (1.5, 0.2)])
def test_settling_of_an_exponential_both_ways(start, final):
    expected = TAU * math.log(1.3 / 2.6e-3)
    assert plots.settling_time(TIME, exponential(start, final), EDGE, END) == pytest.approx(expected, rel=1e-3)


def test_settling_takes_the_last_exit_from_the_band():
    # A 10 mV bump at 8 us leaves the band again after the exponential has entered it.
    signal = exponential(0.2, 1.5) + 10e-3 * np.exp(-((TIME - 8e-6 - EDGE) / 0.2e-6) ** 2)
    settled = plots.settling_time(TIME, signal, EDGE, END)
    assert 8e-6 < settled < 8.5e-6


def test_a_signal_that_starts_settled_gives_zero():
    assert plots.settling_time(TIME, np.full_like(TIME, 0.85), EDGE, END) == 0.0


def test_a_signal_still_moving_at_the_end_fails():
    ramp = 0.2 + 1e4 * np.maximum(TIME - EDGE, 0)
    with pytest.raises(BenchError, match="last tenth"):
        plots.settling_time(TIME, ramp, EDGE, END)


def test_a_table_short_of_the_window_fails():
    with pytest.raises(BenchError, match="does not cover"):
        plots.settling_time(TIME, exponential(0.2, 1.5), EDGE, END + 1e-6)


# Integrated noise

def test_flat_density_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, 30e-9)
    assert plots.integrated_noise(frequency, density) == pytest.approx(30e-9 * math.sqrt(1e6 - 1))


def test_one_over_f_density_is_about_its_closed_form():
    frequency = np.logspace(0, 6, 121)
    density = 1e-6 / np.sqrt(frequency)
    assert plots.integrated_noise(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e6)), rel=0.01)


@pytest.mark.parametrize("density", [np.array([1e-8, 0.0, 1e-8]), np.array([1e-8, -1e-8, 1e-8])])
def test_a_density_that_is_not_positive_fails(density):
    with pytest.raises(BenchError, match="not positive"):
        plots.integrated_noise(np.array([1.0, 10.0, 100.0]), density)


# Configuration and runs

def test_configuration_keeps_the_extracted_core_and_samples_the_trips():
    source = plots.configure.gathered(plots.configure.SOURCE)
    text = plots.configuration_text(source)
    configuration = tomllib.loads(text)

    assert configuration["library"] == source["library"]
    assert configuration["library"]["parasitics"] == "c"
    assert [corner["name"] for corner in configuration["corner"]] == plots.CORNERS
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    for plot in plots.PLOTS.values():
        assert (ROOT / benches[plot["bench"]]["deck"]).is_file()
    trips = [row for row in configuration["spec"] if row["figure"].startswith("trips.")]
    assert {row["name"] for row in trips} == {"up_trip", "down_trip", "dead_band"}
    assert all(row["samples"] == plots.TRIP_SAMPLES and row["corners"] == ["tt"] for row in trips)


def test_a_failing_signoff_fails_the_plot(monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'ngspice error in run.sp'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(plots, "RUNS", tmp_path / "runs")
    (tmp_path / "runs").mkdir()

    with pytest.raises(PlotError, match="exited with 1"):
        plots.simulate("noise")
    assert "ngspice error" in (tmp_path / "runs" / "noise.log").read_text()


def test_missing_or_foreign_layout_picture_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    with pytest.raises(PlotError, match="cannot read"):
        plots.check_layout_picture()

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "layout.png").write_text("not a picture")
    with pytest.raises(PlotError, match="not a PNG"):
        plots.check_layout_picture()
