"""Shared test fixtures"""

import fcntl
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DUT = ROOT / "build/gmid/dut"
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"


@pytest.fixture(scope="session")
def device_sets():
    """The Hdl21 device sets in build/gmid/dut, generated on first use."""
    index = DUT / "index.json"
    if index.is_file():
        return DUT
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} is missing, so the Hdl21 device sets cannot be built")

    # Generate under a lock and move the finished folder into place, because every
    # pytest-xdist worker can find the sets missing at once, and index.json is written last
    DUT.parent.mkdir(parents=True, exist_ok=True)
    with open(DUT.parent / "dut.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not index.is_file():
            partial = DUT.with_name("dut.partial")
            shutil.rmtree(partial, ignore_errors=True)
            print(f"generating {DUT}")
            subprocess.run([str(HDL21_PYTHON), "drylad/hdl21_duts.py", "--out", str(partial)],
                           cwd=ROOT, check=True)
            shutil.rmtree(DUT, ignore_errors=True)
            partial.rename(DUT)
    return DUT
