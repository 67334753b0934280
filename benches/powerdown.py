#!/usr/bin/env python3
"""Power-down current: the analog on transistors with CLK running at the pin, the logic's leakage from Liberty."""


import frontend
import logic_power
import measure

STOP_S = 6.0e-6


def main():
    corner = frontend.Corner()
    deck = frontend.lock_deck(corner, [], [f"tran 5n {STOP_S:.6g} uic"], save=("i(vdd)",),
                              record="powerdown.dat")
    frontend.run(corner, "powerdown", deck)
    table = frontend.read_table(corner.folder / "powerdown.dat")
    analog = -measure.average(table["time"], table["i(vdd)"], STOP_S - 2.0e-6, STOP_S) * 1e6
    leakage, liberty = logic_power.leakage_ua(corner.folder)
    print(f"analog_ua = {analog:.4g}")
    print(f"logic_ua = {leakage:.4g}")
    print(f"# logic leakage from {liberty}")
    print(f"idd_ua = {analog + leakage:.4g}")


if __name__ == "__main__":
    frontend.bench_main("powerdown", main)
