#!/usr/bin/env python3
"""Tuned corner: a lock of the whole macro on transistors, then AC with the locked code held."""


import numpy as np

import frontend
import lock
import measure


def ac_deck(corner, code, record="ac", leapfrog=None, vcm=frontend.BENCH_VCM):
    control = ["save v(vout)", "ac dec 100 1k 2meg", "let gain = vm(vout)",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {record}.dat gain"]
    return frontend.held_deck(corner, "daybreak tuned AC", code, "dc 0 ac 1", control, leapfrog=leapfrog, vcm=vcm)


def corner_and_gain(corner, code, record="ac", leapfrog=None, vcm=frontend.BENCH_VCM):
    """-3 dB corner in kHz and gain at 10 kHz in dB of the macro with the code held."""
    frontend.run(corner, record, ac_deck(corner, code, record, leapfrog, vcm))
    table = frontend.read_table(corner.folder / f"{record}.dat")
    freq = table["frequency"]
    # gain from the half-bridge's Thevenin voltage, which moves by half of the lower arm's source
    gain_db = 20 * np.log10(2 * table["gain"])
    return measure.corner_hz(freq, gain_db, 10e3) / 1e3, measure.gain_at(freq, gain_db, 10e3)


def lock_and_corner(corner, vcm=frontend.BENCH_VCM):
    """A lock from power-up, then the corner and passband gain of its code, VCM from the given source in both."""
    result = lock.run_lock(corner, vcm=vcm)
    fc_khz, gain_db = corner_and_gain(corner, result.code, vcm=vcm)
    return result, fc_khz, gain_db


def main():
    corner = frontend.Corner()
    result, fc_khz, gain_db = lock_and_corner(corner)

    print(f"code = {result.code}")
    print(f"lock_us = {result.lock_us:.4g}")
    print(f"vc_lock_mv = {result.vc_lock_mv:.4g}")
    if result.vc_above_mv is not None:
        print(f"vc_above_mv = {result.vc_above_mv:.4g}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"fc_khz = {fc_khz:.4f}")


if __name__ == "__main__":
    frontend.bench_main("tuned", main)
