#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "daybreak_params.sv"),
           os.path.join(ROOT, "model", "tuner_model.sv"),
           os.path.join(ROOT, "tests", "logic", "logicbench_tb.sv"),
           os.path.join(ROOT, "rtl", "daybreak_ctrl.sv")]
PARAMS = os.path.join(ROOT, "model", "design.params")
TIMEOUT_S = 300   # the testbench stops itself by clock count long before this


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logicbench_")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "logicbench_tb.vvp")

    build = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit("logicbench: iverilog failed")

    try:
        run = subprocess.run(["vvp", "-n", image, "+params=" + PARAMS],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"logicbench: vvp ran past {TIMEOUT_S} s")
    with open(os.path.join(work, "logicbench_tb.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr)
        sys.exit("logicbench: vvp failed")

    found = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(run.stdout[-4000:])
        sys.exit(f"logicbench: {len(found)} summary lines in the output, expected one")

    print(f"failures = {found[0]}")


if __name__ == "__main__":
    main()
