#!/usr/bin/env python3
"""Corner of the ladder netlisted as drawn (segmented rppd lines) against the same lines as one rppd each."""

import sys

import frontend
import tuned

sys.path.insert(0, str(frontend.ROOT / "scripts"))
import gen_leapfrog  # noqa: E402

TYPICAL_CODE = 15            # the lock at typical


def main():
    corner = frontend.Corner()
    lumped = corner.folder / "leapfrog_lumped.spice"
    lumped.write_text(gen_leapfrog.netlist(lumped=True))

    drawn, _ = tuned.corner_and_gain(corner, TYPICAL_CODE, "leapfrog_segmented")
    single, _ = tuned.corner_and_gain(corner, TYPICAL_CODE, lumped.stem, lumped)
    print(f"code = {TYPICAL_CODE}")
    print(f"fc_segmented_khz = {drawn:.4f}")
    print(f"fc_lumped_khz = {single:.4f}")
    print(f"lumped_shift_pct = {(single / drawn - 1) * 100:.3f}")


if __name__ == "__main__":
    frontend.bench_main("segments", main)
