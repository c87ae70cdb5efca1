"""gm_fc layout split tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells/gm_fc.sizes.toml"


def draw(tmp_path, sizes_text):
    sizes = tmp_path / "gm_fc.sizes.toml"
    sizes.write_text(sizes_text)
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, GM_FC_SIZES=str(sizes))
    print(f"drawing gm_fc from {sizes}", flush=True)
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/gm_fc.py"), "-rd",
                           f"gds={tmp_path / 'gm_fc.gds'}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_units_that_would_change_the_finger_width_stop_the_layout(tmp_path):
    # The pair is drawn as two units; three fingers cannot split into two units of whole
    # fingers without changing the finger width
    text = re.sub(r"(\[device\.pair\]\nkind = \"pmos\"\nw = )\S+(\nl = \S+\nng = )\d+",
                  r"\g<1>15\g<2>3", SIZES.read_text())
    assert "w = 15\nl = 1\nng = 3" in text
    result = draw(tmp_path, text)
    print(result.stderr[-400:])
    assert result.returncode != 0
    assert "xpairp: 3 fingers do not split into 2 equal units" in result.stderr
    assert not (tmp_path / "gm_fc.gds").exists()
