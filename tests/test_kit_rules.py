import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def layout(tmp_path, boxes):
    """Writes a GDS of (layer, x1, y1, x2, y2) boxes in um and returns its path."""
    path = tmp_path / "case.gds"
    program = "\n".join([
        "import klayout.db as db",
        "layout = db.Layout()",
        "layout.dbu = 0.001",
        "cell = layout.create_cell('case')",
        *[f"cell.shapes(layout.layer({layer}, 0)).insert(db.DBox({x1}, {y1}, {x2}, {y2}))"
          for layer, x1, y1, x2, y2 in boxes],
        f"layout.write({str(path)!r})",
    ])
    subprocess.run([klayout_python(), "-c", program], check=True)
    return path


def check(path):
    return subprocess.run([klayout_python(), SCRIPT, path], capture_output=True, text=True)


def tie(x, y):
    return [(1, x, y, x + 1, y + 1), (14, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


# SUBSTRATE TIES

def test_far_end_of_a_long_n_plus_area_is_caught(tmp_path):
    # the near end touches the tie's reach, which the kit's deck accepts for the whole area
    result = check(layout(tmp_path, [(1, 0, 0, 60, 0.5)] + tie(-2, 0)))
    assert result.returncode == 1
    assert "LU.b" in result.stdout and "(19," in result.stdout


def test_n_plus_area_within_reach_of_ties_at_both_ends_passes(tmp_path):
    result = check(layout(tmp_path, [(1, 0, 0, 36, 0.5)] + tie(-2, 0) + tie(37, 0)))
    assert result.returncode == 0, result.stdout


def test_n_plus_in_a_well_needs_no_substrate_tie(tmp_path):
    result = check(layout(tmp_path, [(1, 0, 0, 60, 0.5), (31, -1, -1, 61, 1.5)] + tie(-80, 0)))
    assert result.returncode == 0, result.stdout


def test_tie_distance_is_measured_to_20_um(tmp_path):
    near = check(layout(tmp_path, [(1, 0, 0, 19.5, 0.5)] + tie(-1, -0.25)))
    assert near.returncode == 0, near.stdout
    far = check(layout(tmp_path, [(1, 0, 0, 21, 0.5)] + tie(-1, -0.25)))
    assert far.returncode == 1


# WIDE LINES

@pytest.mark.parametrize("layer, width, gap, caught", [
    (8, 0.4, 0.20, True),        # Metal1 wider than 0.3 um
    (8, 0.3, 0.20, False),       # Metal1 at 0.3 um is not wide
    (8, 0.4, 0.22, False),
    (10, 0.5, 0.22, True),       # Metal2 wider than 0.39 um
    (10, 0.39, 0.22, False),
    (50, 0.5, 0.25, False),
    (30, 12.0, 0.5, True),       # Metal3 past 10 um of width and run
    (30, 12.0, 0.6, False),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, gap, caught):
    boxes = [(layer, 0, 0, 12, width), (layer, 0, width + gap, 12, width + gap + 0.25)]
    result = check(layout(tmp_path, boxes))
    assert result.returncode == (1 if caught else 0), result.stdout


def test_short_run_beside_a_wide_line_passes(tmp_path):
    result = check(layout(tmp_path, [(10, 0, 0, 5, 0.5), (10, 4.2, 0.72, 5.2, 0.92)]))
    assert result.returncode == 0, result.stdout


def test_top_metal2_wide_and_long(tmp_path):
    caught = check(layout(tmp_path, [(134, 0, 0, 60, 6), (134, 0, 9, 60, 11)]))
    assert caught.returncode == 1 and "TopMetal2" in caught.stdout
    clean = check(layout(tmp_path, [(134, 0, 0, 60, 6), (134, 0, 11, 60, 13)]))
    assert clean.returncode == 0, clean.stdout
    short = check(layout(tmp_path, [(134, 0, 0, 40, 6), (134, 0, 9, 40, 11)]))
    assert short.returncode == 0, short.stdout


# INPUTS

def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode != 0 and "no such layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert check(path).returncode != 0


def test_empty_layout_fails(tmp_path):
    path = layout(tmp_path, [])
    assert check(path).returncode != 0


# THE DRAWN CORE

def test_drawn_core_meets_the_rules():
    gds = ROOT / "build" / "gds" / "core.gds"
    assert gds.is_file(), "build/gds/core.gds is missing; run make gds"
    result = check(gds)
    assert result.returncode == 0, result.stdout
