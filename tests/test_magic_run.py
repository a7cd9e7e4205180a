import shutil
from pathlib import Path

import pytest

from amprect import magic

QUIT_EARLY = Path(__file__).parent / "cases" / "quit_early.tcl"


def test_magic_missing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run([QUIT_EARLY], tmp_path / "build")


@pytest.mark.magic
def test_cell_not_written(tmp_path):
    scripts = tmp_path / "tcl"
    scripts.mkdir()
    script = shutil.copy(QUIT_EARLY, scripts)
    with pytest.raises(magic.MagicError, match="did not write quit_early"):
        magic.run([script], tmp_path)


@pytest.mark.magic
def test_script_outside_build(tmp_path):
    with pytest.raises(magic.MagicError, match="did not write quit_early"):
        magic.run([QUIT_EARLY], tmp_path / "build")
