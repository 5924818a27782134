"""Cases of layout/rules.py: each writes a small GDS into tests/cases/ and runs the script on it."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(ROOT, "tests", "cases")

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def gds(name, shapes, cell="TOP"):
    """Write shapes [(layer, (x1, y1, x2, y2) in um), ...] into tests/cases/NAME.gds."""
    os.makedirs(CASES, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(CASES, f"{name}.gds")
    ly.write(path)
    return path


def run(*args):
    out = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in out.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return out.returncode, figures


def nplus_and_tie(gap):
    """A 2 x 2 um N+ area and a 2 x 2 um substrate tie GAP um to its right, with a Metal1 line."""
    return [
        (ACTIV, (0, 0, 2, 2)),
        (ACTIV, (2 + gap, 0, 4 + gap, 2)), (PSD, (2 + gap - 0.2, -0.2, 4 + gap + 0.2, 2.2)),
        (METAL1, (0, 5, 10, 5.5)),
    ]


def wide_pair(layer, space, width=1.0, run=5.0):
    """Two lines WIDTH um wide, side by side over RUN um, SPACE um apart."""
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, 2 * width + space, run))]


def test_tie_at_19um_passes():
    rc, fig = run(gds("lu_b_19um", nplus_and_tie(19.0)))
    assert rc == 0
    assert fig["lu_b_nplus_areas"] == 1 and fig["lu_b_substrate_ties"] == 1
    assert fig["lu_b_violations"] == 0


def test_tie_at_21um_fails():
    rc, fig = run(gds("lu_b_21um", nplus_and_tie(21.0)))
    assert rc == 0
    assert fig["lu_b_violations"] == 1


def test_nplus_inside_nwell_is_no_lu_b_area():
    shapes = nplus_and_tie(21.0) + [(NWELL, (-1, -1, 3, 3))]
    rc, fig = run(gds("lu_b_ntap", shapes))
    assert rc == 0
    assert fig["lu_b_nplus_areas"] == 0 and fig["lu_b_violations"] == 0


def test_nplus_without_any_tie_fails():
    rc, fig = run(gds("lu_b_no_tie", [(ACTIV, (0, 0, 2, 2)), (METAL1, (0, 5, 10, 5.5))]))
    assert rc == 0
    assert fig["lu_b_substrate_ties"] == 0 and fig["lu_b_violations"] == 1


def test_wide_metal2_at_023um_fails():
    rc, fig = run(gds("m2_023um", wide_pair(METAL2, 0.23)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["m2_e_violations"] > 0 and fig["wide_metal_violations"] > 0


def test_wide_metal2_at_024um_passes():
    rc, fig = run(gds("m2_024um", wide_pair(METAL2, 0.24)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["wide_metal_violations"] == 0


def test_narrow_metal2_at_023um_is_no_wide_pair():
    rc, fig = run(gds("m2_narrow", wide_pair(METAL2, 0.23, width=0.39)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["wide_metal_violations"] == 0


def test_wide_metal2_short_run_is_no_wide_pair():
    rc, fig = run(gds("m2_short", wide_pair(METAL2, 0.23, run=1.0)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["wide_metal_violations"] == 0


def test_wide_beside_narrow_metal2_at_023um_fails():
    """One line wider than 0.39 um is enough."""
    shapes = [(METAL2, (0, 0, 1, 5)), (METAL2, (1.23, 0, 1.53, 5))]
    rc, fig = run(gds("m2_wide_narrow", shapes), "--rules", "wide_metal")
    assert rc == 0
    assert fig["m2_e_violations"] > 0


def test_short_wide_bump_on_narrow_metal2_passes():
    """A narrow line with a 0.8 um long wide part: the run along the wide part is under 1 um."""
    shapes = [(METAL2, (0, 0, 0.3, 10)), (METAL2, (-0.7, 4, 0, 4.8)), (METAL2, (0.53, 0, 0.83, 10))]
    rc, fig = run(gds("m2_bump", shapes), "--rules", "wide_metal")
    assert rc == 0
    assert fig["wide_metal_violations"] == 0


def test_pair_in_a_subcell_is_flattened():
    os.makedirs(CASES, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("TOP"), ly.create_cell("PAIR")
    for layer, (x1, y1, x2, y2) in wide_pair(METAL2, 0.23):
        sub.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(10.0, 10.0)))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(30.0, 10.0)))
    path = os.path.join(CASES, "m2_subcell.gds")
    ly.write(path)
    rc, fig = run(path, "TOP", "--rules", "wide_metal")
    assert rc == 0
    assert fig["m2_e_violations"] == 2


def test_wide_metal1_at_021um_fails():
    rc, fig = run(gds("m1_021um", wide_pair(METAL1, 0.21)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["m1_e_violations"] > 0


def test_very_wide_metal2_at_05um_fails():
    rc, fig = run(gds("m2_f_05um", wide_pair(METAL2, 0.5, width=11.0, run=12.0)), "--rules", "wide_metal")
    assert rc == 0
    assert fig["m2_f_violations"] > 0 and fig["m2_e_violations"] == 0


def test_both_rules_judged_together():
    shapes = nplus_and_tie(19.0) + [(METAL2, (20, 20, 21, 25)), (METAL2, (21.24, 20, 22.24, 25))]
    rc, fig = run(gds("both", shapes))
    assert rc == 0
    assert fig["lu_b_violations"] == 0 and fig["wide_metal_violations"] == 0


@pytest.mark.parametrize("rules", ["lu_b,wide_metal", "lu_b", "wide_metal"])
def test_no_such_layer_fails(rules):
    """Only GatPoly: neither Activ nor any metal, so no rule can be judged; never a zero."""
    out = subprocess.run([sys.executable, SCRIPT, gds("no_layer", [(GATPOLY, (0, 0, 2, 2))]), "--rules", rules],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0
    assert " = " not in out.stdout


def test_metal_only_cannot_judge_lu_b():
    out = subprocess.run([sys.executable, SCRIPT, gds("metal_only", wide_pair(METAL2, 0.3))],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0 and " = " not in out.stdout


def test_activ_only_cannot_judge_wide_metal():
    out = subprocess.run([sys.executable, SCRIPT, gds("activ_only", [(ACTIV, (0, 0, 2, 2))])],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0 and " = " not in out.stdout


def test_missing_file_and_cell_fail():
    for args in ([os.path.join(CASES, "absent.gds")], [gds("named", nplus_and_tie(19.0)), "NOCELL"]):
        out = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)
        assert out.returncode != 0 and " = " not in out.stdout
