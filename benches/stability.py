#!/usr/bin/env python3
"""Phase margin of every amplifier in place, by Tian's probe at its output pin, at the lowest and highest code."""

import re

import frontend
import measure

# (subcircuit, instance, path of the instance's subcircuit in the deck)
FILTER = [("leapfrog", name, "xdut.xfilt.") for name in ("XI1", "XI2", "XI3", "XI4", "XIA", "XIB")]
CODES = [0, 31]

# reference loop in the extracted core: opamp_ref drives M1's gate fingers
GATE, DRAIN, SOURCE = "xtune_gate", "xtune_drain", "xtune_src"
REFERENCE_PROBE = "pref"


def probed(text, instance, probe):
    """The subcircuit text with a Tian probe between one instance's first pin and the net it drove."""
    pattern = re.compile(rf"^({instance})\s+(\S+)(.*)$", re.MULTILINE | re.IGNORECASE)
    match = pattern.search(text)
    if not match:
        raise frontend.BenchError(f"{instance} not found")
    net = match.group(2)
    lines = [f"{match.group(1)} {probe}_net{match.group(3)}",
             f"V{probe} {probe}_net {net} dc 0 ac 0",
             f"I{probe} 0 {probe}_net dc 0 ac 0"]
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def probed_gate(text, probe):
    """The extracted core with a Tian probe between opamp_ref's output net and M1's gate fingers."""
    start = text.lower().find(".subckt core ")
    end = text.lower().find(".ends", start)
    if start < 0 or end < 0:
        raise frontend.BenchError("no core subcircuit in the netlist")
    lines = text[start:end].splitlines()
    fingers = 0
    for number, line in enumerate(lines):
        nets = line.split()
        if (len(nets) > 4 and nets[0][0] in "xXmM" and nets[2] == GATE
                and {nets[1], nets[3]} == {DRAIN, SOURCE}):
            nets[2] = f"{probe}_load"
            lines[number] = " ".join(nets)
            fingers += 1
    if not fingers:
        raise frontend.BenchError(f"no device with its gate on {GATE} between {DRAIN} and {SOURCE}")
    lines += [f"V{probe} {GATE} {probe}_load dc 0 ac 0", f"I{probe} 0 {GATE} dc 0 ac 0"]
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def probe_name(instance):
    return f"p{instance.lower()}"


def cells_text():
    texts = {name: (frontend.ROOT / "cells" / f"{name}.spice").read_text() for name in frontend.PARENTS[:-2]}
    for subckt, instance, _ in FILTER:
        texts[subckt] = probed(texts[subckt], instance, probe_name(instance))
    return "\n".join(texts.values())


def measure_lines(path, probe, tag, node=None):
    node = node or f"{probe}_net"
    return [
        f"alter v.{path}v{probe} acmag = 1",
        "ac dec 40 1k 500meg",
        "set voltage = $curplot",
        f"alter v.{path}v{probe} acmag = 0",
        f"alter i.{path}i{probe} acmag = 1",
        "ac dec 40 1k 500meg",
        f"alter i.{path}i{probe} acmag = 0",
        f"let vv = {{$voltage}}.v({path}{node})",
        f"let iv = {{$voltage}}.i(v.{path}v{probe})",
        f"let vi = v({path}{node})",
        f"let ii = i(v.{path}v{probe})",
        "let d = 2 * (iv * vi - vv * ii) + vv + ii",
        "let loop = d / (1 - d)",
        "let loop_re = real(loop)", "let loop_im = imag(loop)",
        f"wrdata loop_{tag}.dat loop_re loop_im",
    ]


def deck(corner):
    vdd = corner.vdd
    held = frontend.held_analog(corner, CODES[0]).replace("Vtune tune_en 0 0", f"Vtune tune_en 0 {vdd}")
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        for bit in range(frontend.BITS):
            control.append(f"alter vscode{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        for _, instance, path in FILTER:
            control += measure_lines(path, probe_name(instance), f"{instance.lower()}_{code}")
    control += measure_lines("xdut.xcore.", REFERENCE_PROBE, "reference", node=GATE)
    netlist = corner.folder / "probed_netlist.spice"
    netlist.write_text(probed_gate(corner.netlist.read_text(), REFERENCE_PROBE))
    return "\n".join([
        f"daybreak loop gains at {corner.name}",
        f".include {corner.header}", f".include {netlist}", cells_text(),
        f"Vdd vdd 0 {vdd}",
        "* Each loop's AC starts from an operating point that needs gmin stepping, so the plain Newton",
        "* attempt that fails first is skipped. The margins read as they do without it.",
        ".option noopiter",
        frontend.references(), frontend.half_bridge("dc 0"), frontend.adc_load(), held,
        *control, ".endc", ".end",
    ]) + "\n"


def margin(corner, tag):
    table = frontend.read_table(corner.folder / f"loop_{tag}.dat")
    return measure.phase_margin(table["frequency"], table["loop_re"] + 1j * table["loop_im"])


def main():
    corner = frontend.Corner()
    frontend.run(corner, "loop", deck(corner))
    worst = None
    for code in CODES:
        for _, instance, _ in FILTER:
            unity, pm = margin(corner, f"{instance.lower()}_{code}")
            print(f"pm_{instance.lower()}_code{code}_deg = {pm:.4g}")
            print(f"unity_{instance.lower()}_code{code}_mhz = {unity / 1e6:.4g}")
            worst = pm if worst is None else min(worst, pm)
    unity, reference = margin(corner, "reference")
    print(f"reference_unity_mhz = {unity / 1e6:.4g}")
    print(f"filter_pm_deg = {worst:.4g}")
    print(f"reference_pm_deg = {reference:.4g}")


if __name__ == "__main__":
    frontend.bench_main("stability", main)
