#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "tests", "logic", "reset_tb.sv"),
           os.path.join(ROOT, "rtl", "daybreak_ctrl.sv")]
WRAPPER = os.path.join(ROOT, "rtl", "daybreak_cosim.v")


def vector_width(text, direction):
    match = re.search(direction + r"\s+wire\s+\[(\d+):0\]", text)
    return int(match.group(1)) + 1 if match else None


# The figure stands for the cell's controller, so the cell's d_cosim instance must carry
# exactly the wrapper's vectors.
def check_netlist(path):
    with open(path) as netlist:
        text = re.sub(r"\n\+", " ", netlist.read())
    with open(WRAPPER) as wrapper:
        rtl = wrapper.read()
    widths = (vector_width(rtl, "input"), vector_width(rtl, "output"))
    for line in text.splitlines():
        fields = re.match(r"^A\w*\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+daybreak_ctrl\s*$", line.strip(), re.I)
        if fields:
            found = (len(fields.group(1).split()), len(fields.group(2).split()))
            if found != widths:
                sys.exit(f"logicreset: the cell's daybreak_ctrl instance has {found} bits, the wrapper {widths}")
            return
    sys.exit(f"logicreset: no daybreak_ctrl instance in {path}")


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logicreset_")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "reset_tb.vvp")

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        check_netlist(netlist)

    build = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit("logicreset: iverilog failed")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    with open(os.path.join(work, "reset_tb.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        sys.exit("logicreset: vvp failed")

    found = re.findall(r"^unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(run.stdout)
        sys.exit("logicreset: no unknowns line in the output (no lock?)")

    print(f"unknowns = {found[0]}")


if __name__ == "__main__":
    main()
