"""layout/npc_check.py (licon.15) on small layouts drawn here with known answers."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import npc_check  # noqa: E402

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}
CUTS = (0.5, 0.86)  # poly contact centres on one strap, y = 0.25


def draw(path, npc_left, npc_right, cuts=CUTS, npc=True, diff_contact=False, cell_name="docara_core"):
    """A poly strap with contacts at cuts and an npc band from npc_left to npc_right
    (0.1 um above and below the cuts); with diff_contact, a diffusion contact apart with no npc."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    def rect(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    rect("poly", 0.0, 0.0, 2.0, 0.5)
    for x in cuts:
        rect("licon", x - 0.085, 0.165, x + 0.085, 0.335)
    if npc:
        rect("npc", npc_left, 0.065, npc_right, 0.435)
    if diff_contact:
        rect("diff", 0.0, 2.0, 1.0, 3.0)
        rect("licon", 0.415, 2.415, 0.585, 2.585)
    layout.write(str(path))
    return path


def test_exact_enclosure_passes(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.5 - 0.185, 0.86 + 0.185)
    assert npc_check.check(str(gds)) == (2, [])


def test_short_right_end(tmp_path):
    # 0.095 um beyond the right cut: one violation, on the right edge
    gds = draw(tmp_path / "a.gds", 0.5 - 0.185, 0.86 + 0.18)
    count, places = npc_check.check(str(gds))
    assert count == 2 and len(places) == 1
    assert places[0][0] == pytest.approx(0.9925, abs=0.01) and places[0][1] == pytest.approx(0.25, abs=0.01)


def test_short_left_end(tmp_path):
    # the old drawing's 0.015 um, at the left cut this time
    gds = draw(tmp_path / "a.gds", 0.5 - 0.1, 0.86 + 0.185)
    count, places = npc_check.check(str(gds))
    assert count == 2 and len(places) == 1
    assert places[0][0] == pytest.approx(0.4075, abs=0.01)


def test_both_ends_short(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.5 - 0.1, 0.86 + 0.1)
    assert len(npc_check.check(str(gds))[1]) == 2


def test_no_npc_counts_every_contact(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.0, 0.0, npc=False)
    count, places = npc_check.check(str(gds))
    assert count == 2 and [round(x, 3) for x, _ in places] == [0.5, 0.86]


def test_diffusion_contact_is_not_a_poly_contact(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.5 - 0.185, 0.86 + 0.185, diff_contact=True)
    assert npc_check.check(str(gds)) == (2, [])


def test_missing_file(tmp_path):
    with pytest.raises(npc_check.CheckError):
        npc_check.check(str(tmp_path / "none.gds"))


def test_garbled_file(tmp_path):
    gds = tmp_path / "a.gds"
    gds.write_text("no GDS here\n")
    with pytest.raises(npc_check.CheckError):
        npc_check.check(str(gds))


def test_missing_cell(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.315, 1.045, cell_name="other")
    with pytest.raises(npc_check.CheckError):
        npc_check.check(str(gds))


def test_no_poly_contact(tmp_path):
    gds = draw(tmp_path / "a.gds", 0.315, 1.045, cuts=())
    with pytest.raises(npc_check.CheckError):
        npc_check.check(str(gds))


def test_command_exit_codes(tmp_path):
    good = draw(tmp_path / "good.gds", 0.315, 1.045)
    bad = draw(tmp_path / "bad.gds", 0.4, 1.045)
    script = str(ROOT / "layout" / "npc_check.py")
    run = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True)
    assert run.returncode == 0 and "0 violations among 2 poly contacts" in run.stdout
    run = subprocess.run([sys.executable, script, str(bad)], capture_output=True, text=True)
    assert run.returncode == 1 and "1 violations" in run.stdout
    run = subprocess.run([sys.executable, script, str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert run.returncode == 2 and "no layout" in run.stderr
