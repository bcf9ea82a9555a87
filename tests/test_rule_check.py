import re
import subprocess
import sys

import pytest

klayout = pytest.importorskip("klayout.db")

from spice_run import ROOT

SCRIPT = ROOT / "scripts" / "check_rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write_gds(path, shapes):
    """A one-cell GDS from {layer: [(left, bottom, right, top) in um]}."""
    layout = klayout.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(klayout.DBox(*box))
    layout.write(str(path))
    return path


def check(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        values[name] = None if value == "none" else float(value)
    return done.returncode, values


def tie(left, bottom=0.0):
    """A substrate tie: P+ active under pSD."""
    box = (left, bottom, left + 1.0, bottom + 1.0)
    return box, (left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)


def latchup(ties, nfets, wells=()):
    shapes = {ACTIV: list(nfets), PSD: [], NWELL: list(wells)}
    for left in ties:
        active, implant = tie(left)
        shapes[ACTIV].append(active)
        shapes[PSD].append(implant)
    return shapes


def test_clean_layout(tmp_path):
    shapes = latchup([12.0], [(0, 0, 2, 1)])
    shapes[METAL1] = [(0, 0, 0.5, 5), (0.75, 0, 0.95, 5)]
    code, values = check(write_gds(tmp_path / "clean.gds", shapes))
    assert code == 0
    # farthest N+ corner (0, 0) lies 12 um from the tie
    assert values["lu_b_margin_um"] == pytest.approx(8.0, abs=0.06)
    assert values["m1_wide_margin_um"] == pytest.approx(0.03, abs=0.002)
    assert values["wide_space_margin_um"] == pytest.approx(0.03, abs=0.002)


def test_lu_b_too_far(tmp_path):
    code, values = check(write_gds(tmp_path / "far.gds", latchup([21.5], [(0, 0, 2, 1)])))
    assert code == 1
    assert values["lu_b_margin_um"] == pytest.approx(-1.5, abs=0.06)


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_takes_the_farthest_device(tmp_path, order):
    near, far = (8.0, 0, 9.0, 1), (-6.0, 0, -5.0, 1)
    nfets = [near, far] if order else [far, near]
    code, values = check(write_gds(tmp_path / "two.gds", latchup([10.0], nfets)))
    assert code == 0
    # the far device's left edge is 16 um from the tie, the near one 1 um
    assert values["lu_b_margin_um"] == pytest.approx(4.0, abs=0.06)


def test_lu_b_ignores_active_in_nwell(tmp_path):
    shapes = latchup([30.0], [(0, 0, 2, 1)], wells=[(-1, -1, 3, 2)])
    code, values = check(write_gds(tmp_path / "well.gds", shapes))
    assert code == 0
    assert values["lu_b_margin_um"] is None


def test_lu_b_without_tie_fails(tmp_path):
    code, values = check(write_gds(tmp_path / "untied.gds", latchup([], [(0, 0, 2, 1)])))
    assert code == 1


def test_metal1_wide_space_too_small(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 5), (0.71, 0, 0.91, 5)]}
    code, values = check(write_gds(tmp_path / "m1.gds", shapes))
    assert code == 1
    assert values["m1_wide_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_metal1_short_run_and_narrow_line_pass(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 0.9), (0.71, 0, 0.91, 0.9), (5, 0, 5.3, 5), (5.48, 0, 5.68, 5)]}
    code, values = check(write_gds(tmp_path / "short.gds", shapes))
    assert code == 0
    assert values["wide_space_margin_um"] is None


@pytest.mark.parametrize("order", [0, 1])
def test_metal2_takes_the_closest_pair(tmp_path, order):
    tight, loose = [(0, 0, 0.4, 5), (0.63, 0, 0.83, 5)], [(10, 0, 10.4, 5), (10.7, 0, 10.9, 5)]
    shapes = {METAL2: tight + loose if order else loose + tight}
    code, values = check(write_gds(tmp_path / "m2.gds", shapes))
    assert code == 1
    assert values["m2_wide_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_two_wide_lines_face_each_other(tmp_path):
    shapes = {METAL2: [(0, 0, 3, 4), (3.23, 0, 6, 4)]}
    code, values = check(write_gds(tmp_path / "plates.gds", shapes))
    assert code == 1
    assert values["m2_wide_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_metal2_huge_line_needs_0p6(tmp_path):
    shapes = {METAL2: [(0, 0, 11, 12), (11.5, 0, 11.8, 12)]}
    code, values = check(write_gds(tmp_path / "huge.gds", shapes))
    assert code == 1
    assert values["m2_huge_margin_um"] == pytest.approx(-0.1, abs=0.002)
    assert values["m2_wide_margin_um"] == pytest.approx(0.26, abs=0.002)


def test_topmetal2_wide_space(tmp_path):
    shapes = {TOPMETAL2: [(0, 0, 6, 60), (9.9, 0, 12, 60)]}
    code, values = check(write_gds(tmp_path / "tm2.gds", shapes))
    assert code == 1
    assert values["tm2_wide_margin_um"] == pytest.approx(-1.1, abs=0.002)


def test_missing_file_fails(tmp_path):
    code, values = check(tmp_path / "absent.gds")
    assert code == 2
    assert not values


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    code, values = check(path)
    assert code == 2
    assert not values
