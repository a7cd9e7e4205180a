import os
import shutil
from pathlib import Path

import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: needs Magic and the sky130A PDK, and fails when either is missing")


def pytest_runtest_setup(item):
    # Fail rather than skip when a tool is missing, because a skipped check would let CI pass without it.
    if item.get_closest_marker("magic") is None:
        return
    if shutil.which("magic") is None:
        pytest.fail("Magic is not on PATH", pytrace=False)
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail(f"PDK_ROOT={root!r} holds no sky130A", pytrace=False)
