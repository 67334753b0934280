import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_banks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, ROOT / "scripts" / "gen_banks.py", "--out", tmp_path], check=True)
    for name in ("cap_bank.spice", "master_bank.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_leapfrog_matches_its_generator(tmp_path):
    out = tmp_path / "leapfrog.spice"
    subprocess.run([sys.executable, ROOT / "scripts" / "gen_leapfrog.py", "--out", out], check=True)
    assert out.read_text() == (ROOT / "cells" / "leapfrog.spice").read_text()


def test_resistor_deck_holds_the_ladders_r1_segments():
    ladder = (ROOT / "cells" / "leapfrog.spice").read_text()
    deck = (ROOT / "benches" / "resistor_mismatch.sp").read_text()
    segment = r"rppd w=(\S+) l=(\S+) "
    r1d = re.findall(r"^XR1DS\d+ \S+ \S+ VSS " + segment, ladder, re.M)
    assert len(r1d) == 12 and len(set(r1d)) == 1
    for line in ("r1d", "r1a"):
        found = re.findall(rf"^X{line}s\d+ \S+ \S+ 0 " + segment, deck, re.M | re.I)
        assert found == r1d, line
