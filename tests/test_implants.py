import os
import subprocess
import sys
from pathlib import Path

import pytest

CHECK = Path(__file__).resolve().parent.parent / "layout" / "implants.py"
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}

# the check needs the klayout module, which the python of the layout script has
PYTHON = os.environ.get("PYTHON_EXE")
if not PYTHON:
    pytest.fail("PYTHON_EXE is not set; it must name a python with the klayout module", pytrace=False)


def run(tmp_path, boxes):
    """The check's exit code and output on a cell of the given (layer, x0, y0, x1, y1) boxes in nm."""
    script = tmp_path / "write.py"
    gds = tmp_path / "cell.gds"
    script.write_text("import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ncell = layout.create_cell('cell')\n"
                      + "".join(f"cell.shapes(layout.layer{LAYERS[layer]}).insert(db.Box{tuple(box)})\n" for layer, *box in boxes)
                      + f"layout.write({str(gds)!r})\n")
    subprocess.run([PYTHON, str(script)], check=True)
    done = subprocess.run([PYTHON, str(CHECK), str(gds)], capture_output=True, text=True)
    return done.returncode, done.stdout


def test_tap_flush_with_its_implant_is_a_miss_at_each_end(tmp_path):
    code, out = run(tmp_path, [("diff", 125, 600, 1000, 1100), ("nsdm", 0, 475, 1125, 1225),
                               ("tap", 0, 0, 1125, 290), ("psdm", 0, -125, 1125, 415)])
    assert code == 1
    assert "FAIL  cell/psd.5a: 2 implant edges" in out
    assert "PASS  cell/nsd.5a: 0 implant edges" in out


def test_butting_edge_needs_no_enclosure(tmp_path):
    # an n diffusion that abuts a p tap, with nsdm and psdm meeting on the junction
    code, out = run(tmp_path, [("diff", 125, 125, 1000, 625), ("nsdm", 0, 0, 1000, 750),
                               ("tap", 1000, 125, 1500, 625), ("psdm", 1000, 0, 1625, 750)])
    assert code == 0, out


def test_enclosure_short_by_five_nm_is_a_miss(tmp_path):
    code, out = run(tmp_path, [("diff", 120, 125, 1000, 625), ("nsdm", 0, 0, 1125, 750),
                               ("tap", 2000, 125, 2500, 625), ("psdm", 1875, 0, 2625, 750)])
    assert code == 1
    assert "FAIL  cell/nsd.5a: 1 implant edges" in out


def test_missing_layer_cannot_be_judged(tmp_path):
    code, out = run(tmp_path, [("diff", 125, 125, 1000, 625), ("nsdm", 0, 0, 1125, 750)])
    assert code == 2
    assert "no shapes on tap, psdm" in out
