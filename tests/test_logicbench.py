import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join("benches", "logicbench.py")
TREE = ["benches/logicbench.py", "model", "rtl", "tests/logic/logicbench_tb.sv", "tests/faults/wrap_at_zero.patch"]


def copy_tree(tmp_path):
    root = tmp_path / "project"
    for item in TREE:
        source = os.path.join(ROOT, item)
        target = root / item
        target.parent.mkdir(parents=True, exist_ok=True)
        if os.path.isdir(source):
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return root


def run_bench(root, tmp_path):
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=env,
                          cwd=root, timeout=300)


def failures(run):
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.fullmatch(r"failures = (\d+)", run.stdout.strip())
    assert match, run.stdout
    return int(match.group(1))


def test_clean_rtl_passes(tmp_path):
    run = run_bench(ROOT, tmp_path)
    assert failures(run) == 0, open(tmp_path / "run" / "logicbench_tb.log").read()[-4000:]


# DELIBERATE BUG
# The patch goes into a copy of the tree, never into rtl/.
def test_wrapping_counter_is_caught(tmp_path):
    root = copy_tree(tmp_path)
    rtl = root / "rtl" / "daybreak_ctrl.sv"
    clean = rtl.read_text()
    with open(root / "tests" / "faults" / "wrap_at_zero.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=root, check=True)
    assert rtl.read_text() != clean

    run = run_bench(root, tmp_path)
    assert failures(run) > 0
    assert "mcode moved from 0 to 31" in open(tmp_path / "run" / "logicbench_tb.log").read()


# BAD PARAMETER FILES
def test_missing_params_fail(tmp_path):
    root = copy_tree(tmp_path)
    os.remove(root / "model" / "design.params")
    run = run_bench(root, tmp_path)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_garbled_params_fail(tmp_path):
    root = copy_tree(tmp_path)
    params = root / "model" / "design.params"
    params.write_text(params.read_text().replace("vref1_v = 0.4", "vref1_v = 0.4 V"))
    run = run_bench(root, tmp_path)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
