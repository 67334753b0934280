#!/usr/bin/env python3
"""Distortion at 300 mVpp output and 20 kHz after a lock, with the locked code held and the tuner off."""


import numpy as np

import frontend
import lock
import measure

TONE_HZ = 20e3
OUTPUT_PP = 0.300
PERIODS = 3                  # the first period takes the start-up, the last two are analysed
ANALYSED = 2


def sine_deck(corner, code, amplitude):
    stop = PERIODS / TONE_HZ
    control = ["save v(vout)", f"tran 20n {stop:.6g} 0 20n",
               "set wr_singlescale", "set wr_vecnames", "wrdata sine.dat v(vout)"]
    return frontend.held_deck(corner, "daybreak distortion", code, f"sin(0 {amplitude:.6g} {TONE_HZ:g})", control,
                              options=[".option method=gear reltol=1e-4"])


def main():
    corner = frontend.Corner()
    result = lock.run_lock(corner)
    # the passband gain from the lower arm's source is half the macro's gain of ten
    amplitude = OUTPUT_PP / 2 / 5.0
    frontend.run(corner, "sine", sine_deck(corner, result.code, amplitude))
    table = frontend.read_table(corner.folder / "sine.dat")
    time, vout = table["time"], table["v(vout)"]
    last = time >= time[-1] - ANALYSED / TONE_HZ
    swing = float(np.max(vout[last]) - np.min(vout[last]))
    print(f"code = {result.code}")
    print(f"output_mvpp = {swing * 1e3:.4g}")
    print(f"thd_db = {measure.thd_db(time, vout, TONE_HZ, ANALYSED):.4g}")


if __name__ == "__main__":
    frontend.bench_main("thd", main)
