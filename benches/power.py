#!/usr/bin/env python3
"""Locked supply power: the analog from a transient after a lock, the logic from the typical Liberty."""


import frontend
import lock
import logic_power
import measure

SETTLE_S = 1.5e-6            # the supply current settles within 0.25 us of LOCKED; the last 1 us is averaged


def main():
    corner = frontend.Corner()
    result = lock.run_lock(corner, settle_s=SETTLE_S, save=("i(vdd)",))
    time = result.table["time"]
    current = -measure.average(time, result.table["i(vdd)"], time[-1] - 1.0e-6, time[-1])
    analog_mw = current * corner.vdd * 1e3
    logic_mw = logic_power.locked_mw(corner.folder)
    print(f"code = {result.code}")
    print(f"analog_mw = {analog_mw:.4g}")
    print(f"logic_mw = {logic_mw:.4g}")
    print(f"power_mw = {analog_mw + logic_mw:.4g}")


if __name__ == "__main__":
    frontend.bench_main("power", main)
