#!/usr/bin/env python3
"""Routed daybreak_ctrl from the kit's OpenROAD flow: worst slacks over the slow and fast corners, and route violations."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import frontend

SCRIPT = frontend.ROOT / "scripts" / "flow_logic.sh"
WORK = frontend.ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "daybreak_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "daybreak_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "daybreak_ctrl" / "base"
SDC = WORK / "config" / "daybreak_ctrl.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
FLOW_TIMEOUT_S = 1200
STA_TIMEOUT_S = 300


# REPORT PARSING

def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's report_worst_slack, which must name that corner's Liberty."""
    libraries = re.findall(r"^liberty (\S+)\s*$", text, re.MULTILINE)
    if libraries != [CORNERS[corner]]:
        raise frontend.BenchError(f"the {corner} report was timed with {libraries or 'no'} Liberty, "
                                  f"not {CORNERS[corner]}")
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise frontend.BenchError(f"the {corner} report has {len(found)} 'worst slack {side}' lines, not 1")
        try:
            value = float(found[0])
        except ValueError as error:
            raise frontend.BenchError(f"the {corner} report has a garbled 'worst slack {side}' line") from error
        # An unconstrained design reports an infinite slack, which must never pass as met.
        if not math.isfinite(value):
            raise frontend.BenchError(f"the {corner} report has no constrained {side} path")
        slacks.append(value)
    return tuple(slacks)


def worst_over_corners(slacks):
    """The least setup and the least hold slack of {corner: (setup, hold)}, with every corner present."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise frontend.BenchError(f"no slacks for the {', '.join(missing)} corner")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def route_violations(report, log):
    """Violations in the detailed router's final DRC report, which must agree with the last count in its log."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise frontend.BenchError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise frontend.BenchError("the detailed router's log has no violation count")
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if entries != int(counts[-1]):
        raise frontend.BenchError(f"the DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


# RUNS

def run_flow(folder):
    log = folder / "flow.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["bash", str(SCRIPT)], cwd=frontend.ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise frontend.BenchError(f"the flow ran past {FLOW_TIMEOUT_S} s (log {log})") from error
    if result.returncode != 0:
        raise frontend.BenchError(f"the flow failed with status {result.returncode} (log {log})")


def read_report(path):
    if not path.is_file():
        raise frontend.BenchError(f"{path} is missing")
    return path.read_text()


# The SPEF is read again after the SDC, because OpenSTA times a load set after it wrongly until then.
def time_corner(folder, corner):
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise frontend.BenchError(f"{RESULTS / name} is missing")
    script = folder / f"sta_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBERTY / (CORNERS[corner] + '.lib')}",
        f"read_db {RESULTS / '6_final.odb'}",
        f"read_spef {RESULTS / '6_final.spef'}",
        "set ::clock_tree_built 1",
        f"source {SDC}",
        f"read_spef {RESULTS / '6_final.spef'}",
        "report_checks -path_delay max -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -format full_clock_expanded -digits 4",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "liberty [get_name [get_libs *]]"',
        ""]))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise frontend.BenchError(f"OpenSTA at the {corner} corner ran past {STA_TIMEOUT_S} s") from error
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise frontend.BenchError(f"OpenSTA at the {corner} corner failed (log {log})")
    return corner_slacks(result.stdout, corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_"))
    folder.mkdir(parents=True, exist_ok=True)

    run_flow(folder)

    setup, hold = worst_over_corners({corner: time_corner(folder, corner) for corner in CORNERS})
    violations = route_violations(read_report(REPORTS / "5_route_drc.rpt"), read_report(LOGS / "5_2_route.log"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    frontend.bench_main("flow", main)
