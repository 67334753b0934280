"""Logic power from the kit's Liberty through OpenSTA, on the mapped netlist of scripts/synth_logic.sh."""

import os
import re
import subprocess
from pathlib import Path

import frontend

NETLIST = frontend.ROOT / "build" / "synth" / "daybreak_ctrl.v"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
# Leakage views and their supplies. The kit has no fast view at 85 C, so the worst of the three is taken.
LEAKAGE_VIEWS = {"sg13g2_stdcell_fast_1p32V_m40C.lib": 1.32, "sg13g2_stdcell_typ_1p20V_25C.lib": 1.20,
                 "sg13g2_stdcell_slow_1p08V_125C.lib": 1.08}
TYPICAL_VIEW = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_PERIOD_NS = 1e9 / frontend.CLOCK_HZ


def report(folder, liberty, activity):
    if not NETLIST.is_file():
        raise frontend.BenchError(f"{NETLIST} is missing; build it with scripts/synth_logic.sh")
    script = Path(folder) / f"power_{liberty.stem}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}", f"read_verilog {NETLIST}", "link_design daybreak_ctrl", activity,
        "report_power", ""]))
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                                timeout=120)
    except subprocess.TimeoutExpired as error:
        raise frontend.BenchError("OpenSTA ran past 120 s") from error
    (Path(folder) / f"power_{liberty.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise frontend.BenchError(f"OpenSTA gave no power report for {liberty.name}")
    return total_row(result.stdout, liberty.name)


def total_row(text, name):
    """Leakage and total power in watts from the Total row of report_power."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise frontend.BenchError(f"OpenSTA gave no power report for {name}")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError as error:
        raise frontend.BenchError(f"OpenSTA's power report for {name} has a garbled Total row") from error
    return leakage, total


def worst_current(leakages):
    """Highest leakage current in uA of {view: (leakage in W, supply in V)}, and its view."""
    if not leakages:
        raise frontend.BenchError("no leakage view was read")
    name = max(leakages, key=lambda view: leakages[view][0] / leakages[view][1])
    leakage, supply = leakages[name]
    return leakage / supply * 1e6, name


def leakage_ua(folder):
    """Worst logic leakage current over the kit's views, and the view it came from."""
    leakages = {}
    for view, supply in LEAKAGE_VIEWS.items():
        leakage, _ = report(folder, LIBERTY / view, "set_power_activity -global -density 0")
        leakages[view] = (leakage, supply)
    return worst_current(leakages)


def locked_mw(folder):
    """Logic power once locked: the clock runs and no data toggles."""
    activity = "\n".join([f"create_clock -name clk -period {CLOCK_PERIOD_NS:.4f} [get_ports clk]",
                          "set_power_activity -global -activity 0"])
    _, total = report(folder, LIBERTY / TYPICAL_VIEW, activity)
    return total * 1e3
