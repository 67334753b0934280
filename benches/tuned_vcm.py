#!/usr/bin/env python3
"""Tuned corner with VCM from the source that the row names, one of the worst that the Ports table allows."""

import os

import frontend
import tuned


def source(environ):
    """VCM's source from the row's conditions vcm_ohm and vcm_farad, which signoff hands over in the environment."""
    try:
        ohm = float(environ["SIGNOFF_VCM_OHM"])
        farad = float(environ["SIGNOFF_VCM_FARAD"])
    except KeyError as error:
        raise frontend.BenchError(f"VCM source not given: {error.args[0]} is not set") from error
    except ValueError as error:
        raise frontend.BenchError(f"VCM source unreadable: {error}") from error
    return frontend.VcmSource(ohm, farad)


def main():
    corner = frontend.Corner()
    vcm = source(os.environ)
    print(f"# VCM through {vcm.ohm:g} ohm, {vcm.farad:g} F at the pin")
    result, fc_khz, _ = tuned.lock_and_corner(corner, vcm)
    print(f"code = {result.code}")
    print(f"vc_lock_mv = {result.vc_lock_mv:.4g}")
    if result.vc_above_mv is not None:
        print(f"vc_above_mv = {result.vc_above_mv:.4g}")
    print(f"fc_khz = {fc_khz:.4f}")

    # the same code with the bench's own VCM source parts the AC's share of the shift from the lock's
    bench_khz, _ = tuned.corner_and_gain(corner, result.code, record="ac_bench")
    print(f"fc_bench_vcm_khz = {bench_khz:.4f}")


if __name__ == "__main__":
    frontend.bench_main("tuned_vcm", main)
