import subprocess
import sys
from pathlib import Path

import pytest

from amprect.build import build, samples
from amprect.magic import MagicError
from amprect.pattern import PatternError
from amprect.primitives.mos import mos_row
from amprect.tech import TechError

ROOT = Path(__file__).resolve().parents[1]

BAD_CELLS = {
    "narrow": (lambda: mos_row("bad_row", "nfet_01v8", 300, 150, 2, "AB", 1), TechError, "width .* under the kit minimum"),
    "short": (lambda: mos_row("bad_row", "nfet_01v8", 1000, 100, 2, "AB", 1), TechError, "length .* under the kit minimum"),
    "unknown_device": (lambda: mos_row("bad_row", "nokit_fet", 1000, 150, 2, "AB", 1), TechError, "unknown device"),
    "empty_pattern": (lambda: mos_row("bad_row", "nfet_01v8", 1000, 150, 2, "", 1), PatternError, "empty pattern"),
}


def assert_nothing_written(out):
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("make, error, words", BAD_CELLS.values(), ids=BAD_CELLS)
def test_bad_cell(tmp_path, make, error, words):
    out = tmp_path / "build"
    with pytest.raises(error, match=words):
        build([make()], out)
    assert_nothing_written(out)


def test_no_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "build"
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        build([samples()["sample_nrow"]], out)
    assert_nothing_written(out)


def empty_folder(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    return str(folder)


@pytest.mark.parametrize("variable, error, words", [
    ("PDK_ROOT", TechError, "holds no sky130A"),
    ("PATH", MagicError, "not on PATH"),
])
def test_empty_tool_folder(tmp_path, monkeypatch, variable, error, words):
    monkeypatch.setenv(variable, empty_folder(tmp_path, variable.lower()))
    out = tmp_path / "build"
    with pytest.raises(error, match=words):
        build([samples()["sample_ring"]], out)
    assert_nothing_written(out)


def test_unknown_kit(tmp_path):
    out = tmp_path / "build"
    with pytest.raises(TechError, match="nokit"):
        build([samples()["sample_nrow"]], out, kit="nokit")
    assert_nothing_written(out)


def test_unknown_kit_on_command_line(tmp_path):
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "amprect.build", "--kit", "nokit", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert_nothing_written(out)
