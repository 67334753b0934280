#!/usr/bin/env python3
"""Wake-up: one record holding a lock from every node at 0 V, a 1 us PD pulse after it, a tune cut short by a
second PD pulse, and the lock that follows. The wake-up runs from the last release to that lock and VOUT
settled within 1% of its DC value."""


import frontend
import lock
import measure

TAIL_S = 5.0e-6              # record kept after the last lock, past the ringing of the PD pulse
END_WINDOW_S = 1.0e-6        # the record's last microsecond must lie within half the band
SENSOR_OFFSET = "dc 0.02"    # bridge off balance, so VOUT settles 0.1 V above VCM


def final_vout(corner, code):
    """VOUT at DC with the code held, the value that the wake-up settles to."""
    control = ["op", "let final_vout = v(vout)", "print final_vout"]
    deck = frontend.held_deck(corner, "daybreak settled output", code, SENSOR_OFFSET, control)
    return frontend.read_values(frontend.run(corner, "final", deck), ["final_vout"])["final_vout"]


def main():
    corner = frontend.Corner()
    vdd = corner.vdd
    deck = frontend.lock_deck(corner, [(lock.RELEASE_S, False)], lock.repeat_script(vdd, TAIL_S),
                              signal=SENSOR_OFFSET, save=(lock.CLOCK_GATED, "v(vout)", lock.PD), record="wake.dat")
    frontend.run(corner, "wake", deck)
    table = frontend.read_table(corner.folder / "wake.dat")
    time, vout = table["time"], table["v(vout)"]
    record = lock.repeats(table, vdd)
    release = record.last_release

    final = final_vout(corner, record.last_code)
    settled = measure.settle_time(time, vout, release, final, 0.01)
    wake = max(record.last_locked - release, settled)
    # a record that ends with VOUT near the band's edge cannot show that it stays inside
    share = measure.end_share(time, vout, release, final, 0.01, END_WINDOW_S)
    if share > 0.5:
        raise frontend.BenchError(f"VOUT ends the record at {share:.2f} of the 1% band, too near its edge")

    print(f"first_code = {record.first_code}")
    print(f"last_code = {record.last_code}")
    print(f"code_spread = {abs(record.first_code - record.last_code)}")
    print(f"lock_us = {(record.last_locked - release) * 1e6:.4g}")
    print(f"settle_us = {settled * 1e6:.4g}")
    print(f"pd_clock_edges = {record.pd_clock_edges}")
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"tail_error_mv = {(vout[-1] - final) * 1e3:.3g}")
    print(f"end_band_share = {share:.3g}")


if __name__ == "__main__":
    frontend.bench_main("wake", main)
