#!/usr/bin/env python3
"""Tuned corner with VCM from the weakest source that the Ports table allows."""

import os
import sys

import frontend
import measure
import tuned

WORST_VCM = frontend.VcmSource(ohm=200.0, farad=0.0)


def source(environ):
    """The worst allowed source, or the one that a sweep gives with --at vcm_ohm=...,vcm_farad=..."""
    try:
        ohm = float(environ.get("SIGNOFF_VCM_OHM", WORST_VCM.ohm))
        farad = float(environ.get("SIGNOFF_VCM_FARAD", WORST_VCM.farad))
    except ValueError as error:
        raise frontend.BenchError(f"VCM source unreadable: {error}") from error
    return frontend.VcmSource(ohm, farad)


def main():
    corner = frontend.Corner()
    vcm = source(os.environ)
    print(f"# VCM through {vcm.ohm:g} ohm, {vcm.farad:g} F at the pin")
    code = tuned.report(corner, vcm)

    # the same code with the bench's own VCM source, to part the AC's share of the shift from the lock's
    fc_khz, _ = tuned.corner_and_gain(corner, code, record="ac_bench")
    print(f"fc_bench_vcm_khz = {fc_khz:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (frontend.BenchError, measure.MeasureError) as error:
        print(f"tuned_vcm: {error}", file=sys.stderr)
        sys.exit(1)
