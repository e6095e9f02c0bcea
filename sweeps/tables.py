#!/usr/bin/env python3
# Tables in doc/ from the sweeps' signoff run folders (report.json and spec/values.csv), one run for each channel.

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/column_buffer_low.limits.toml"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
CHANNELS = {"low": ("lower channel", "column_buffer_low"), "high": ("upper channel", "column_buffer_high")}
TRIPS = ("up_trip", "down_trip")
TRIP_FIGURES = TRIPS + ("dead_band",)
TRIP_DRIVERS = {"up_trip": "pull-up", "down_trip": "pull-down"}
MARGIN_CORNER = "tt"
MARGIN_SIGMAS = 5.0


class TableError(Exception):
    pass


class Run:
    """One channel's signoff run and the configuration that it ran."""

    def __init__(self, channel, folder, configuration):
        self.name, cell = CHANNELS.get(channel, (channel, None))
        self.title = f"{self.name} ({cell})" if cell else self.name
        self.folder = folder
        self.configuration_path = configuration
        self.report, self.values = read_run(Path(folder))
        self.configuration = read_configuration(configuration)


# Reading the run

def read_run(folder):
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {folder}/report.json: {error}")
    if not isinstance(report, dict):
        raise TableError(f"{folder}/report.json holds no report")

    values = {}
    try:
        with open(folder / "spec" / "values.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                values[(entry["row"], entry["where"])] = entry
    except (OSError, KeyError, csv.Error) as error:
        raise TableError(f"cannot read {folder}/spec/values.csv: {error}")
    return report, values


def read_configuration(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")


def number(entry):
    if entry is None:
        return None
    try:
        value = float(entry["value"])
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def view(run):
    """signoff calls a models run's netlist "configured"; name what the configuration gives it."""
    library = run.configuration.get("library", {})
    drawn = (f"extracted ({library.get('parasitics', 'c').upper()}-only)" if library.get("layout")
             else "schematic")
    found = sorted({drawn if entry["netlist"] == "configured" else entry["netlist"]
                    for entry in run.values.values() if entry.get("netlist")})
    return " and ".join(found) if found else "unknown"


BUILD_SOURCES = ("xschem", "spice", "layout")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    return result.stdout if result.returncode == 0 else None


def provenance(report, configuration):
    """Revision of the checkout, and the run's inputs (its configuration among them) that differ from it."""
    revision = git("rev-parse", "--short", "HEAD")
    if revision is None:
        return "outside a git checkout", []
    inputs = dict(report.get("inputs", {}))
    try:
        inputs[str(Path(configuration).resolve().relative_to(ROOT))] = hashlib.sha256(
            Path(configuration).read_bytes()).hexdigest()
    except (OSError, ValueError):
        pass

    changed = []
    for path, digest in sorted(inputs.items()):
        committed = git("show", f"HEAD:{path}")
        if committed is not None:
            if hashlib.sha256(committed).hexdigest() != digest:
                changed.append(path)
            continue

        # Built netlists and layouts are compared through the sources they are built from
        if not path.startswith("build/"):
            changed.append(path)
            continue
        dirty = git("diff", "--name-only", "HEAD", "--", *BUILD_SOURCES)
        untracked = git("ls-files", "--others", "--exclude-standard", "--", *BUILD_SOURCES)
        if dirty is None or untracked is None:
            changed.append(path)
            continue
        cells = built_cells(path)
        changed += [name for name in (dirty + untracked).decode().split()
                    if name not in changed and (cells is None or Path(name).stem in cells)]
    return revision.decode().strip(), changed


def built_cells(path):
    """Cells that a built file holds, named as their sources are; None where the file can't be read."""
    cells = {Path(path).stem}
    if not path.endswith(".spice"):
        return cells
    try:
        text = (ROOT / path).read_text(errors="replace")
    except OSError:
        return None
    return cells | {match[1] for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def origin_lines(command, runs):
    lines = [
        f"This file is generated by `{command}` from the signoff runs below. Edit the scripts in `sweeps/`, "
        "not this file.",
        "",
        "| channel | configuration | run folder | signoff | verdict | view | revision |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for run in runs:
        revision, changed = provenance(run.report, run.configuration_path)
        lines.append(f"| {run.title} | `{run.configuration_path}` | `{run.folder}` | "
                     f"{run.report.get('version', '?')} | {run.report.get('verdict', '?')} | {view(run)} | "
                     f"{revision} |")
        if changed:
            notes.append(f"The {run.name} ran with these inputs changed from its revision: "
                         + ", ".join(f"`{path}`" for path in changed) + ".")
    for note in notes:
        lines += ["", note]
    return lines


def shown(value):
    return "none" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def holds(row, value):
    if value is None:
        return False
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# Crossings

def passives(corner):
    found = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    if len(found) == 1:
        return found.pop()
    return ", ".join(f"{key} {corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))


def crossing_corners(runs):
    """Every run's crossings in order of appearance; a crossing must mean the same in every run."""
    corners = {}
    for run in runs:
        for corner in run.configuration.get("corner", []):
            known = corners.setdefault(corner["name"], corner)
            if known != corner:
                raise TableError(f"the crossing {corner['name']} differs between the channels' configurations")
    if not corners:
        raise TableError("the configurations name no crossing")
    return list(corners.values())


def crossing_results(run, binding):
    corners = run.configuration.get("corner", [])
    rows = run.configuration.get("spec", [])
    if not rows:
        raise TableError(f"{run.configuration_path} has no row")
    statuses = {item["name"]: item["status"]
                for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}

    lines = [
        "| row | kind | limit | unit | " + " | ".join(corner["name"] for corner in corners) + " | status |",
        "|---|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    failures = []
    for row in rows:
        cells = []
        failed = []
        for corner in corners:
            value = number(run.values.get((row["name"], corner["name"])))
            if holds(row, value):
                cells.append(shown(value))
            else:
                cells.append(f"**{shown(value)} fail**")
                failed.append(corner["name"])
        if statuses.get(row["name"]) == "fail" and not failed:
            failed.append("see report")
        status = f"**fail at {len(failed)} of {len(corners)}**" if failed else "met"
        if failed:
            failures.append(f"{row['name']} ({', '.join(failed)})")
        kind = "binding" if row["name"] in binding else "budget"
        lines.append(f"| {row['name']} | {kind} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status} |")
    return lines, failures


def crossings_document(runs):
    binding = {row["name"] for row in read_configuration(ROOT / LIMITS).get("spec", [])}
    corners = crossing_corners(runs)

    lines = [
        "# Crossing runs",
        "",
        "The settle, offset, stability and function benches of each channel also run once at nine crossings "
        "outside the specification's five corners. They pair slow and fast devices of opposite type, set the "
        "passives against the transistors, and run the fast process hot at the low supply. Each crossing is judged "
        "by the same rows and limits as the five corners, the binding rows and the design's own budgets alike, so a "
        "failure here points at the same figure as in the sign-off run.",
        "",
        "The headroom of the input pair is closest at opposite crossings in the two channels. The lower channel's "
        "PMOS pair runs short at sf (slow NMOS, fast PMOS) with the input at 0.2 V, and the upper channel's NMOS "
        "pair at fs with the input at vdd - 0.2 V, where the row inn_headroom holds the inn device's drain-source "
        "voltage.",
        "",
        *origin_lines("make crossings", runs),
        "",
        "## Crossings",
        "",
        "| crossing | process | vdd | temp | passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
              f"{passives(corner)} |" for corner in corners]
    lines += [
        "",
        "Binding rows carry the specification's limits, and budget rows the design's own. A value outside its "
        "limit, or missing because its run failed, is marked **fail**.",
    ]

    failures = []
    for run in runs:
        table, failed = crossing_results(run, binding)
        lines += ["", f"## {run.title.capitalize()}", "", *table]
        failures += [f"{run.name}: {failure}" for failure in failed]

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["Every row holds at every crossing."]
    return "\n".join(lines) + "\n"


# Trips

def margin(row, series):
    """Distance of the mean from the row's limit, on the side where it holds, in sample standard deviations."""
    if len(series) < 2:
        return None
    spread = statistics.stdev(series)
    if spread <= 0:
        return None
    mean = statistics.fmean(series)
    distances = []
    if "min" in row:
        distances.append(mean - row["min"])
    if "max" in row:
        distances.append(row["max"] - mean)
    return min(distances) / spread if distances else None


def trip_series(run):
    """Each corner's figures over the samples, and the samples that lack one."""
    corners = [corner["name"] for corner in run.configuration.get("corner", [])]
    rows = {row["name"]: row for row in run.configuration.get("spec", [])}
    samples = max((row.get("samples", 0) for row in rows.values()), default=0)
    if not samples or not set(TRIP_FIGURES) <= set(rows):
        raise TableError(f"{run.configuration_path} lacks the sampled rows {', '.join(TRIP_FIGURES)}")

    by_sample = {}
    for (row, where), entry in run.values.items():
        match = SAMPLE.match(where)
        if match and row in rows:
            by_sample.setdefault((match[1], int(match[2])), {})[row] = number(entry)

    series = {}
    for corner in corners:
        figures = {name: [] for name in TRIP_FIGURES}
        missing, closed = [], []
        for sample in range(1, samples + 1):
            found = by_sample.get((corner, sample), {})
            if any(found.get(name) is None for name in TRIP_FIGURES):
                missing.append(sample)
                continue
            for name in TRIP_FIGURES:
                figures[name].append(found[name])
            if found["up_trip"] <= 0 or found["down_trip"] >= 0:
                closed.append(sample)
        series[corner] = {"figures": figures, "missing": missing, "closed": closed}
    return rows, samples, series


def narrow_trip(rows, figures):
    """The trip nearest zero in sigmas, which is the narrow side's; an unmeasured trip counts as nearest."""
    margins = {name: margin(rows[name], figures[name]) for name in TRIPS}
    unmeasured = [name for name in TRIPS if margins[name] is None]
    if unmeasured:
        return unmeasured[0], None
    name = min(TRIPS, key=lambda trip: margins[trip])
    return name, margins[name]


def trip_document(runs):
    lines = [
        "# Comparator trip voltages",
        "",
        "Each comparator turns its driver on once the input and the output differ by more than 2dI/gm1. The charge "
        "comparator's pull-up must trip only for inp above inn and the discharge comparator's pull-down only for "
        "inp below, so the dead band between the two trips must contain zero in every mismatch sample. Otherwise "
        "one driver conducts at rest, or both fight. The two sides are unequal on purpose. The slow edge's driver "
        "gets the narrow side (dI of about 10% of kI/2), which is the pull-up in the lower channel and the "
        "pull-down in the upper, and the other driver gets the wide side (about 33%), so that an overshoot never "
        "reaches it.",
        "",
        "The trips benches hold out at mid-range (0.85 V in the lower channel, vdd - 0.85 V in the upper) with inn "
        "tied to it, hold stage1 at its rest value, and sweep inp from 60 mV below inn to 60 mV above in 0.1 mV "
        "steps. Stage1 is held because open loop it would run to a rail, and the pair would then split evenly "
        "whatever the input. Each trip is the input differential (inp minus inn) at which the driver's pin current "
        "(vdd_aux or vss_aux) passes 1 uA.",
        "",
        *origin_lines("make trips", runs),
    ]

    table = [
        "| channel | corner | figure | mean | sigma | sigmas from zero | least | greatest | samples "
        "| wrong side of zero |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    dead_band = []
    margins = [
        "| channel | narrow trip | driver | mean | sigma | sigmas from zero | status |",
        "|---|---|---|---|---|---|---|",
    ]
    sample_counts = set()
    for run in runs:
        rows, samples, series = trip_series(run)
        sample_counts.add(samples)
        channel = run.name

        for corner, found in series.items():
            for name, values in found["figures"].items():
                wrong = sum(1 for value in values if not holds(rows[name], value))
                wrong_text = f"**{wrong} fail**" if wrong else "0"
                if values:
                    spread = statistics.stdev(values) if len(values) > 1 else 0.0
                    distance = margin(rows[name], values)
                    cells = [f"{statistics.fmean(values):.2f}", f"{spread:.2f}",
                             "none" if distance is None else f"{distance:.1f}",
                             f"{min(values):.2f}", f"{max(values):.2f}"]
                else:
                    cells = ["none"] * 5
                count = f"{len(values)} of {samples}"
                if found["missing"]:
                    count += f", **{len(found['missing'])} without a value**"
                table.append(f"| {channel} | {corner} | {name}_mv | " + " | ".join(cells)
                             + f" | {count} | {wrong_text} |")

            failed = found["closed"] + [f"{sample} (no value)" for sample in found["missing"]]
            if failed:
                dead_band.append(f"- {channel}, {corner}: **the dead band closes or was not measured in "
                                 f"{len(failed)} of {samples} samples** "
                                 f"(samples {', '.join(str(sample) for sample in failed)}).")
            else:
                dead_band.append(f"- {channel}, {corner}: the dead band stays open in all {samples} samples.")

        # Narrow trip at the typical corner
        found = series.get(MARGIN_CORNER)
        figures = found["figures"] if found else {name: [] for name in TRIP_FIGURES}
        name, distance = narrow_trip(rows, figures)
        values = figures[name]
        if distance is not None and distance >= MARGIN_SIGMAS:
            status = "met"
        elif distance is None:
            status = "**fail, not measured**"
        else:
            status = "**fail**"
        mean = f"{statistics.fmean(values):.2f}" if values else "none"
        spread = f"{statistics.stdev(values):.2f}" if len(values) > 1 else "none"
        margins.append(f"| {channel} | {name}_mv | {TRIP_DRIVERS[name]} | {mean} | {spread} | "
                       f"{'none' if distance is None else f'{distance:.1f}'} | {status} |")

    samples_text = (f"{sample_counts.pop()} fixed-seed mismatch samples" if len(sample_counts) == 1
                    else "fixed-seed mismatch samples (" + ", ".join(str(count) for count in sorted(sample_counts))
                    + " per run)")
    lines += [
        "",
        "## Trips",
        "",
        f"Statistics are over {samples_text} at each corner. Sigma is the sample standard deviation, and "
        "sigmas from zero is the mean's distance from zero on its own side over sigma (negative on the wrong side).",
        "",
        *table,
        "",
        "## Narrow trip",
        "",
        f"The narrow side's trip must lie at least {MARGIN_SIGMAS:g} sigma from zero at {MARGIN_CORNER}. The table "
        "names the trip nearest zero in sigmas, which is the narrow side's when the design is right.",
        "",
        *margins,
        "",
        "## Dead band",
        "",
        *dead_band,
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a sweep's table from the channels' signoff runs.")
    parser.add_argument("which", choices=["crossings", "trips"])
    parser.add_argument("--channel", nargs=3, action="append", required=True, metavar=("NAME", "RUN", "CONFIG"),
                        help="a channel, the run folder given to signoff with --out, and the configuration it ran")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        names = [name for name, _, _ in args.channel]
        if len(set(names)) != len(names):
            raise TableError("a channel is given twice")
        runs = [Run(name, folder, configuration) for name, folder, configuration in args.channel]
        document = crossings_document if args.which == "crossings" else trip_document
        text = document(runs)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
