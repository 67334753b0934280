#!/usr/bin/env python3
"""Tuned corner with VCM from the worst sources that the Ports table allows."""

import os
import sys

import frontend
import measure
import tuned

# the two worst sources of the Ports table, undecoupled and decoupled
UNDECOUPLED = frontend.VcmSource(ohm=200.0, farad=20e-12)
DECOUPLED = frontend.VcmSource(ohm=200.0, farad=10e-9)


def sources(environ):
    """The Ports table's worst sources, or the one that a sweep gives with --at vcm_ohm=... --at vcm_farad=..."""
    if "SIGNOFF_VCM_OHM" not in environ and "SIGNOFF_VCM_FARAD" not in environ:
        return {"": UNDECOUPLED, "decoupled_": DECOUPLED}
    try:
        ohm = float(environ.get("SIGNOFF_VCM_OHM", UNDECOUPLED.ohm))
        farad = float(environ.get("SIGNOFF_VCM_FARAD", 0.0))
    except ValueError as error:
        raise frontend.BenchError(f"VCM source unreadable: {error}") from error
    return {"": frontend.VcmSource(ohm, farad)}


def main():
    corner = frontend.Corner()
    for prefix, vcm in sources(os.environ).items():
        print(f"# VCM through {vcm.ohm:g} ohm, {vcm.farad:g} F at the pin")
        result, fc_khz, gain_db = tuned.lock_and_corner(corner, vcm)
        print(f"{prefix}code = {result.code}")
        print(f"{prefix}vc_lock_mv = {result.vc_lock_mv:.4g}")
        if result.vc_above_mv is not None:
            print(f"{prefix}vc_above_mv = {result.vc_above_mv:.4g}")
        print(f"{prefix}fc_khz = {fc_khz:.4f}")

        # the same code with the bench's own VCM source parts the AC's share of the shift from the lock's
        bench_khz, _ = tuned.corner_and_gain(corner, result.code, record="ac_bench")
        print(f"{prefix}fc_bench_vcm_khz = {bench_khz:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (frontend.BenchError, measure.MeasureError) as error:
        print(f"tuned_vcm: {error}", file=sys.stderr)
        sys.exit(1)
