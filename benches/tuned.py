#!/usr/bin/env python3
"""Tuned corner: a lock of the whole macro on transistors, then AC with the locked code held."""

import sys

import numpy as np

import frontend
import lock
import measure


def ac_deck(corner, code):
    return "\n".join([
        f"daybreak tuned AC at {corner.name}, code {code}",
        frontend.includes(corner, frontend.PARENTS[:-2]),
        f"Vdd vdd 0 {corner.vdd}",
        frontend.references(), frontend.half_bridge("dc 0 ac 1"), frontend.adc_load(),
        frontend.held_analog(corner, code),
        ".control",
        "save v(vout)",
        "ac dec 100 1k 2meg",
        "let gain = vm(vout)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata ac.dat gain",
        ".endc", ".end",
    ]) + "\n"


def main():
    corner = frontend.Corner()
    result = lock.run_lock(corner)

    frontend.run(corner, "ac", ac_deck(corner, result.code))
    table = frontend.read_table(corner.folder / "ac.dat")
    freq = table["frequency"]
    # gain from the half-bridge's Thevenin voltage, which moves by half of the lower arm's source
    gain_db = 20 * np.log10(2 * table["gain"])

    print(f"code = {result.code}")
    print(f"lock_us = {result.lock_us:.4g}")
    print(f"vc_lock_mv = {result.vc_lock_mv:.4g}")
    if result.vc_above_mv is not None:
        print(f"vc_above_mv = {result.vc_above_mv:.4g}")
    print(f"gain_db = {measure.gain_at(freq, gain_db, 10e3):.4f}")
    print(f"fc_khz = {measure.corner_hz(freq, gain_db, 10e3) / 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (frontend.BenchError, measure.MeasureError) as error:
        print(f"tuned: {error}", file=sys.stderr)
        sys.exit(1)
