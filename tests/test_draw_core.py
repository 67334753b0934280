import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def in_kit_python(*lines):
    """Runs lines after `import draw_core` in the kit's Python; returns the finished process."""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    program = "\n".join(["import json, sys", f"sys.path.insert(0, {str(ROOT / 'scripts')!r})", "import draw_core",
                         *lines])
    return subprocess.run([python, "-c", program], capture_output=True, text=True)


def tracks(terminals, extra, axis):
    """Runs draw_core.symmetric_tracks in the kit's Python and returns its answer."""
    result = in_kit_python(
        f"tracks, jogs, crossing, shields = draw_core.symmetric_tracks({terminals!r}, {extra!r}, {axis!r})",
        "print(json.dumps([tracks, jogs, {k: list(v) for k, v in crossing.items()}, shields]))")
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def lengths(rows, net):
    return sum(right - left for name, _, left, right in rows if name == net)


def test_halves_apart_share_a_level_between_shields():
    terminals = [("XCMP/DP", -6.0, 0), ("XCMP/DP", -2.0, 0), ("XCMP/DM", 2.0, 0), ("XCMP/DM", 6.0, 0),
                 ("VDD", -8.0, 0), ("VDD", 8.0, 0)]
    rows, jogs, crossing, shields = tracks(terminals, {}, 0.0)
    levels = {name: level for name, level, _, _ in rows}
    assert levels["XCMP/DP"] == levels["XCMP/DM"] == 2
    assert levels["VDD"] == 0
    assert [level for level, _ in shields] == [1, 3]
    assert lengths(rows, "XCMP/DP") == lengths(rows, "XCMP/DM") == 4.0
    assert not jogs and not crossing


def test_overlapping_halves_cross_over_with_equal_lengths():
    terminals = [("XCMP/XP", -7.0, 0), ("XCMP/XP", 2.0, 0), ("XCMP/XM", 7.0, 0), ("XCMP/XM", -3.0, 0)]
    rows, jogs, crossing, shields = tracks(terminals, {}, 0.0)
    assert lengths(rows, "XCMP/XP") == lengths(rows, "XCMP/XM")
    # each half takes the lower of its two levels on its own side
    assert crossing["XCMP/XP"][0] < crossing["XCMP/XP"][1]
    assert crossing["XCMP/XM"] == crossing["XCMP/XP"][::-1]
    assert sorted(net for net, *_ in jogs) == ["XCMP/XM", "XCMP/XM", "XCMP/XP", "XCMP/XP"]
    used = {}
    for name, level, left, right in rows:
        for other, (low, high) in used.get(level, []):
            assert right + 0.51 <= low or high + 0.51 <= left, f"{name} touches {other} on level {level}"
        used.setdefault(level, []).append((name, (left, right)))


def test_vc_is_left_out_of_the_levels():
    terminals = [("VC", 0.0, 0), ("XCMP/OP", -3.0, 0), ("XCMP/OM", 3.0, 0)]
    rows, _, _, _ = tracks(terminals, {"XCMP/OP": [-5.0], "XCMP/OM": [5.0]}, 0.0)
    assert "VC" not in {name for name, *_ in rows}
    assert lengths(rows, "XCMP/OP") == lengths(rows, "XCMP/OM") == 2.0


def slots(entries, fingers):
    """Runs draw_core.slots in the kit's Python; returns its slots, or None when it stops the drawing."""
    result = in_kit_python(f"print(json.dumps(draw_core.slots({entries!r}, {fingers!r}.get)))")
    return json.loads(result.stdout) if result.returncode == 0 else None


def test_slots_hold_one_finger_a_side():
    fingers = {"TAIL": 4, "A": 3, "B": 3, "C": 1}
    assert slots(["TAIL", ("A", "B"), ("C", None)], fingers) == \
        [["TAIL", "TAIL"]] * 2 + [["A", "B"]] * 3 + [["C", None]]


def test_slots_refuse_an_odd_split_or_unequal_pair():
    assert slots(["A"], {"A": 3}) is None
    assert slots([("A", "B")], {"A": 2, "B": 4}) is None
