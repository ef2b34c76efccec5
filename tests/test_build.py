# ------------------------------------------------------------------------
# test_build.py  walc cells against a stand-in Magic
# ------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from walc import cells, cli, kit

STAND_IN = Path(__file__).parent / "cases" / "bin"
NAMES    = sorted(cells.CELLS)
FIRST    = NAMES[0]


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Build folder, with a kit holding only the .magicrc and the stand-in first on the PATH."""
    rcfile = tmp_path / "pdk" / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{STAND_IN}{os.pathsep}{os.environ['PATH']}")
    for variable in ("FAKE_MAGIC_COUNT", "FAKE_MAGIC_SKIP", "FAKE_MAGIC_CELL"):
        monkeypatch.delenv(variable, raising=False)
    return tmp_path / "build"


def walc_cells(build, *names):
    return cli.main(["--build", str(build), "cells", "--jobs", "2", *names])


def test_clean_build_passes(build, capsys):
    assert walc_cells(build, FIRST) == 0
    assert f"{FIRST}: magic drc count: 0" in capsys.readouterr().out
    for folder, suffix in (("mag", "mag"), ("gds", "gds"), ("lef/magic", "lef"), ("lef", "lef")):
        assert (build / folder / f"{FIRST}.{suffix}").is_file()


def test_stale_gds_fails(build, capsys, monkeypatch):
    stale = [build / "gds" / f"{FIRST}.gds", build / "lef" / f"{FIRST}.lef"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left from an earlier build\n")
    monkeypatch.setenv("FAKE_MAGIC_SKIP", "gds")

    assert walc_cells(build, FIRST) == 1
    error = capsys.readouterr().err
    assert f"{FIRST}: magic wrote no {FIRST}.gds" in error
    assert f"magic_{FIRST}.log" in error
    assert not any(path.exists() for path in stale)


@pytest.mark.parametrize("count, message", [
    ("none", "magic printed no drc count"),
    ("lots", "unreadable drc count 'lots'"),
    ("1",    "magic found 1 drc errors"),
    ("3",    "magic found 3 drc errors"),
])
def test_bad_drc_count_fails(build, capsys, monkeypatch, count, message):
    monkeypatch.setenv("FAKE_MAGIC_COUNT", count)
    assert walc_cells(build, FIRST) == 1
    assert f"{FIRST}: {message}" in capsys.readouterr().err


def test_failing_cell_is_named_and_others_reported(build, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_MAGIC_CELL", FIRST)
    monkeypatch.setenv("FAKE_MAGIC_COUNT", "3")

    assert walc_cells(build) == 1
    output = capsys.readouterr()
    assert f"{FIRST}: magic found 3 drc errors" in output.err
    assert f"1 of {len(NAMES)} cells failed: {FIRST}" in output.err
    for name in NAMES[1:]:
        assert f"{name}: magic drc count: 0" in output.out
        assert name not in output.err


def test_missing_magic_fails(build, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert walc_cells(build, FIRST) == 1
    assert f"{FIRST}: cannot run magic" in capsys.readouterr().err


def test_missing_magicrc_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"ihp-sg13g2\.magicrc not found"):
        kit.magicrc()
    assert walc_cells(tmp_path / "build", FIRST) == 1
    assert "ihp-sg13g2.magicrc not found" in capsys.readouterr().err
