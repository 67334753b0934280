import os
import re
import shutil
import subprocess
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "daybreak_ctrl.sv")
CTRL_TB = os.path.join(ROOT, "tests", "logic", "ctrl_tb.sv")
WRAP_PATCH = os.path.join(ROOT, "tests", "logic", "wrap_at_zero.patch")


def run_ctrl_tb(rtl, work):
    image = os.path.join(work, "ctrl_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, CTRL_TB, rtl], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600, check=True)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert len(summary) == 1, "ctrl_tb printed no summary:\n" + run.stdout[-2000:]
    passed, failed = (int(n) for n in summary[0])
    return passed, failed, run.stdout


def test_ctrl_tb(tmp_path):
    passed, failed, log = run_ctrl_tb(RTL, str(tmp_path))
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures[:40])
    assert passed > 0


def test_reset_has_no_unknowns(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_NETLIST", None)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logicreset.py")],
                         capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == "unknowns = 0"


def test_reset_checks_the_cell_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_NETLIST=os.path.join(ROOT, "cells", "daybreak_logic.spice"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logicreset.py")],
                         capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr

    # a netlist without the controller must be refused
    env["SIGNOFF_NETLIST"] = os.path.join(ROOT, "cells", "clock_gate.spice")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logicreset.py")],
                         capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    assert run.returncode != 0


def test_cosim_build():
    run = subprocess.run(["bash", os.path.join(ROOT, "scripts", "build_cosim.sh")],
                         capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    library = run.stdout.strip().splitlines()[-1]
    assert library == os.path.join(ROOT, "build", "cosim", "daybreak_cosim.so")
    assert os.path.getsize(library) > 0


# DELIBERATE BUG
# The patch makes the counter wrap at 0. ctrl_tb must notice, or it proves nothing.
def test_ctrl_tb_catches_a_wrapping_counter(tmp_path):
    broken = tmp_path / "daybreak_ctrl.sv"
    shutil.copy(RTL, broken)
    subprocess.run(["patch", "-s", str(broken), WRAP_PATCH], check=True)
    assert broken.read_text() != open(RTL).read()

    passed, failed, log = run_ctrl_tb(str(broken), str(tmp_path))
    assert failed > 0
    assert "mcode wrapped" in log
