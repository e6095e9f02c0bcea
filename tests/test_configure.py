# Tests for sweeps/configure.py on the project's sign-off configurations and a case without the headroom row.

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"


@pytest.fixture
def configure():
    spec = importlib.util.spec_from_file_location("configure", ROOT / "sweeps" / "configure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written(folder, name):
    with open(folder / name, "rb") as handle:
        return tomllib.load(handle)


def test_each_channel_from_its_own_configuration(configure, tmp_path):
    assert configure.main(["crossings", "--folder", str(tmp_path)]) == 0
    assert configure.main(["trips", "--folder", str(tmp_path)]) == 0

    high = written(tmp_path, "crossings_high.toml")
    assert {bench["deck"] for bench in high["bench"]} <= {f"benches/high/{name}.sp" for name in
                                                          ("settle", "offset", "stability", "function", "quiescent")}
    headroom = next(row for row in high["spec"] if row["name"] == "inn_headroom")
    assert headroom["figure"] == "offset.inn_vds_v" and headroom["min"] == 0.15
    assert [corner["name"] for corner in high["corner"]][2:4] == ["fs_cold", "fs_hot"]
    assert "layout" not in high["library"]

    low = written(tmp_path, "crossings_low.toml")
    assert low["library"]["layout"] == "build/buffer_core.gds"
    assert "inn_headroom" not in {row["name"] for row in low["spec"]}

    decks = {name: written(tmp_path, f"trips_{name}.toml")["bench"][0]["deck"] for name in ("low", "high")}
    assert decks == {"low": "benches/trips.sp", "high": "benches/high/trips.sp"}


def test_missing_headroom_row_writes_nothing(configure, tmp_path, capsys):
    configure.CHANNELS["high"] = dict(configure.CHANNELS["high"], source=str(CASES / "source_without_headroom.toml"))
    assert configure.main(["crossings", "--folder", str(tmp_path)]) == 1
    assert "no row inn_headroom" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_garbled_source_fails(configure, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = ")
    configure.CHANNELS["low"] = dict(configure.CHANNELS["low"], source=str(garbled))
    assert configure.main(["trips", "--folder", str(tmp_path)]) == 1
    assert [path.name for path in tmp_path.iterdir()] == ["garbled.toml"]
