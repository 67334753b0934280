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
