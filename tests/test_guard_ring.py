"""Substrate ring rule tests"""

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "layout/rules/guard_ring.py"
sys.path.insert(0, str(RULE.parent))
import guard_ring  # noqa: E402


def draw(path, ring="closed", device_at=(5.0, 5.0)):
    """Write a gm_fc with one device and, if asked, a ptap ring round it."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gm_fc")
    top = layout.create_cell("top")
    top.insert(klayout_db.CellInstArray(cell.cell_index(), klayout_db.Trans()))
    x, y = device_at
    device = klayout_db.DBox(x, y, x + 2.0, y + 1.0)
    gate = klayout_db.DBox(x + 0.8, y - 0.2, x + 1.2, y + 1.2)
    cell.shapes(layout.layer(1, 0)).insert(device)
    cell.shapes(layout.layer(5, 0)).insert(gate)
    if ring != "none":
        outer = klayout_db.Region(klayout_db.Box(0, 0, 12000, 12000))
        inner = klayout_db.Region(klayout_db.Box(1000, 1000, 11000, 11000))
        band = outer - inner
        if ring == "gap":
            band -= klayout_db.Region(klayout_db.Box(5000, 0, 5500, 1000))
        for layer in ((1, 0), (14, 0), (8, 0)):
            cell.shapes(layout.layer(*layer)).insert(band)
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(RULE), str(path)], capture_output=True, text=True)


def test_ring_present_passes(tmp_path):
    result = run(draw(tmp_path / "ring.gds"))
    assert result.returncode == 0, result.stdout
    assert "PASS" in result.stdout


def test_ring_removed_fails(tmp_path):
    result = run(draw(tmp_path / "none.gds", ring="none"))
    assert result.returncode == 1
    assert "is not enclosed by a closed substrate ring" in result.stdout


def test_ring_with_gap_fails(tmp_path):
    result = run(draw(tmp_path / "gap.gds", ring="gap"))
    assert result.returncode == 1
    assert "is not enclosed by a closed substrate ring" in result.stdout


def test_device_outside_ring_fails(tmp_path):
    result = run(draw(tmp_path / "outside.gds", device_at=(13.0, 5.0)))
    assert result.returncode == 1


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such layout" in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream format")
    result = run(path)
    assert result.returncode == 1
    assert "unreadable" in result.stdout


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "ring.gds")
    with pytest.raises(guard_ring.RuleError, match="no cell"):
        guard_ring.check(path, "nokit_cell")
