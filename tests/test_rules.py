# Tests for layout/rules.py on small GDS files written here.

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def write_gds(path, shapes):
    """shapes: list of (layer, (left, bottom, right, top)) in um, written in this order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("buffer_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = value.strip()
    return result.returncode, figures, result.stdout + result.stderr


# Cases

def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def n_area(x, y, width=1.0):
    return [(ACTIV, (x, y, x + width, y + 1))]


def wide_pair(layer, space, x=0.0, y=0.0, width=0.5, run=5.0):
    """A wide line and a narrow one beside it, space apart over run."""
    return [(layer, (x, y, x + width, y + run)), (layer, (x + width + space, y, x + width + space + 0.2, y + run))]


# LU.b

@pytest.mark.parametrize("far_edge, code", [(20.9, 0), (21.1, 1)])
def test_n_area_within_or_beyond_tie(tmp_path, far_edge, code):
    # the tie ends at x = 1, so the area's far edge sits far_edge - 1 from it
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_area(5, 0, far_edge - 5))
    returncode, figures, output = run(gds)
    assert returncode == code, output
    assert float(figures["lu_worst_um"]) == pytest.approx(far_edge - 1, abs=0.005)
    assert int(figures["lu_violations"]) == code


@pytest.mark.parametrize("order", [1, -1])
def test_lu_worst_in_either_order(tmp_path, order):
    areas = [n_area(11, 0), n_area(-21.1, 0)]
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + areas[::order][0] + areas[::order][1])
    returncode, figures, output = run(gds)
    assert returncode == 1, output
    assert float(figures["lu_worst_um"]) == pytest.approx(21.1, abs=0.005)
    assert int(figures["lu_violations"]) == 1


def test_n_area_in_well_is_no_fet(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_area(40, 0) + [(NWELL, (38, -2, 43, 3))])
    returncode, figures, output = run(gds)
    assert returncode == 0, output
    assert float(figures["lu_worst_um"]) == 0.0


def test_n_area_with_no_tie(tmp_path):
    returncode, figures, output = run(write_gds(tmp_path / "lu.gds", n_area(0, 0)))
    assert returncode == 1, output
    assert figures["lu_worst_um"] == "inf"


# Wide-metal spacing

@pytest.mark.parametrize("layer, name, space", [(METAL1, "metal1", 0.22), (METAL2, "metal2", 0.24)])
@pytest.mark.parametrize("shortfall, code", [(0.0, 0), (0.005, 1)])
def test_space_beside_wide_line(tmp_path, layer, name, space, shortfall, code):
    gds = write_gds(tmp_path / "space.gds", wide_pair(layer, space - shortfall))
    returncode, figures, output = run(gds)
    assert returncode == code, output
    assert float(figures[f"{name}_margin_um"]) == pytest.approx(-shortfall, abs=0.0005)
    assert int(figures[f"{name}_violations"]) == code


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("spaces, worst, code", [((0.25, 0.23), 0.01, 0), ((0.25, 0.215), -0.005, 1)])
def test_space_worst_in_either_order(tmp_path, order, spaces, worst, code):
    pairs = [wide_pair(METAL1, space, x=10 * index) for index, space in enumerate(spaces[::order])]
    returncode, figures, output = run(write_gds(tmp_path / "space.gds", pairs[0] + pairs[1]))
    assert returncode == code, output
    assert float(figures["metal1_margin_um"]) == pytest.approx(worst, abs=0.0005)


@pytest.mark.parametrize("width, run_length", [(0.3, 5.0), (0.5, 1.0)])
def test_line_not_wide_or_run_too_short(tmp_path, width, run_length):
    gds = write_gds(tmp_path / "space.gds", wide_pair(METAL1, 0.2, width=width, run=run_length))
    returncode, figures, output = run(gds)
    assert returncode == 0, output
    assert int(figures["metal1_violations"]) == 0


def test_ten_micron_rule(tmp_path):
    gds = write_gds(tmp_path / "space.gds", wide_pair(METAL2, 0.59, width=11.0, run=12.0))
    returncode, figures, output = run(gds)
    assert returncode == 1, output
    assert float(figures["metal2_margin_um"]) == pytest.approx(-0.01, abs=0.0005)


# Files that must fail

def test_missing_file(tmp_path):
    returncode, _, output = run(tmp_path / "absent.gds")
    assert returncode == 2
    assert "does not exist" in output


def test_garbled_file(tmp_path):
    good = write_gds(tmp_path / "good.gds", wide_pair(METAL1, 0.3))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:60])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    for path in (cut, noise):
        returncode, _, output = run(path)
        assert returncode == 2, output
        assert "cannot read" in output
