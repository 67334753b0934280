#!/usr/bin/env python3
"""Corner of the ladder netlisted as drawn (segmented rppd lines) against the same lines as one rppd each."""

import sys

import numpy as np

import frontend
import measure

sys.path.insert(0, str(frontend.ROOT / "scripts"))
import gen_leapfrog  # noqa: E402

TYPICAL_CODE = 15            # the lock at typical


def ac_deck(corner, leapfrog, code):
    parents = [name for name in frontend.PARENTS[:-2] if name != "leapfrog"]
    return "\n".join([
        f"daybreak ladder AC at {corner.name}, code {code}, {leapfrog.stem}",
        frontend.includes(corner, parents),
        f".include {leapfrog}",
        f"Vdd vdd 0 {corner.vdd}",
        frontend.references(), frontend.half_bridge("dc 0 ac 1"), frontend.adc_load(),
        frontend.held_analog(corner, code),
        ".control",
        "save v(vout)",
        "ac dec 100 1k 2meg",
        "let gain = vm(vout)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {leapfrog.stem}.dat gain",
        ".endc", ".end",
    ]) + "\n"


def corner_khz(corner, leapfrog):
    frontend.run(corner, leapfrog.stem, ac_deck(corner, leapfrog, TYPICAL_CODE))
    table = frontend.read_table(corner.folder / f"{leapfrog.stem}.dat")
    gain_db = 20 * np.log10(2 * table["gain"])
    return measure.corner_hz(table["frequency"], gain_db, 10e3) / 1e3


def main():
    corner = frontend.Corner()
    segmented = corner.folder / "leapfrog_segmented.spice"
    lumped = corner.folder / "leapfrog_lumped.spice"
    segmented.write_text(gen_leapfrog.netlist())
    lumped.write_text(gen_leapfrog.netlist(lumped=True))

    drawn = corner_khz(corner, segmented)
    single = corner_khz(corner, lumped)
    print(f"code = {TYPICAL_CODE}")
    print(f"fc_segmented_khz = {drawn:.4f}")
    print(f"fc_lumped_khz = {single:.4f}")
    print(f"lumped_shift_pct = {(single / drawn - 1) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (frontend.BenchError, measure.MeasureError) as error:
        print(f"segments: {error}", file=sys.stderr)
        sys.exit(1)
