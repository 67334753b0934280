#!/usr/bin/env python3
"""Input-referred noise after a lock, an estimate from .noise with the locked code held and the tuner off."""


import frontend
import lock
import measure

LOW_HZ = 1e3
HIGH_HZ = 250e3


def noise_deck(corner, code):
    control = ["noise v(vout) vsig dec 50 500 300k", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "wrdata noise.dat inoise_spectrum onoise_spectrum"]
    return frontend.held_deck(corner, "daybreak noise", code, "dc 0 ac 1", control)


def main():
    corner = frontend.Corner()
    result = lock.run_lock(corner)
    frontend.run(corner, "noise", noise_deck(corner, result.code))
    table = frontend.read_table(corner.folder / "noise.dat")
    # referred to the lower arm's source; the half-bridge's Thevenin voltage moves by half of it
    density = table["inoise_spectrum"] / 2
    total = measure.band_rms(table["frequency"], density, LOW_HZ, HIGH_HZ)
    output = measure.band_rms(table["frequency"], table["onoise_spectrum"], LOW_HZ, HIGH_HZ)
    print(f"code = {result.code}")
    print(f"output_noise_uvrms = {output * 1e6:.4g}")
    print(f"noise_uvrms = {total * 1e6:.4g}")


if __name__ == "__main__":
    frontend.bench_main("noise", main)
