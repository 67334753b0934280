#!/usr/bin/env python3
"""Wake-up: one record holding a lock from every node at 0 V, a 1 us PD pulse after it, a tune cut short by a
second PD pulse, and the lock that follows."""


import numpy as np

import frontend
import lock
import measure

FIRST_RELEASE_S = 1.0e-6
HOLD_S = 0.2e-6              # locked time before PD is asserted again
PULSE_S = 1.0e-6             # PD pulse
MID_TUNE_S = 5.0e-6          # after the second release, four tuning steps past the bias wait
TAIL_S = 8.0e-6              # record kept after the last lock, past the ringing of the code change
LIMIT_S = 80e-6              # a run that has not locked by then fails
SENSOR_OFFSET = "dc 0.02"    # bridge off balance, so VOUT settles 0.1 V above VCM
CLOCK_GATED = "v(xmacro.clk_gated)"


def pause(after):
    """Pause the run 'after' seconds from now."""
    return ["delete all", "let last = length(time) - 1", f"let finish = time[last] + {after:.6g}",
            "stop when time > $&finish", "resume"]


def script(vdd):
    high = f"{vdd / 2:.4g}"
    lines = [f"stop when v(locked) > {high}", f"tran 5n {LIMIT_S:.6g} uic"]
    lines += pause(HOLD_S)
    lines += [f"alter vpdstep dc = {vdd}"] + pause(PULSE_S) + ["alter vpdstep dc = 0"]
    lines += pause(MID_TUNE_S)
    lines += [f"alter vpdstep dc = {vdd}"] + pause(PULSE_S) + ["alter vpdstep dc = 0"]
    lines += ["delete all", f"stop when v(locked) > {high}", "resume"]
    lines += pause(TAIL_S)
    return lines


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated inside the time step.

    A PD release and the first gated clock edge after it can share one time step, so both are timed within
    the step, never at its end."""
    if rising:
        steps = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        steps = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
    share = (level - value[steps]) / (value[steps + 1] - value[steps])
    return [float(t) for t in time[steps] + share * (time[steps + 1] - time[steps])]


def releases(time, pd, vdd):
    """Times at which PD falls through mid-supply."""
    return crossings(time, pd, vdd / 2, rising=False)


def assertions(time, pd, vdd, after):
    """Times at which PD rises through mid-supply after a given time. PD starts from 0 V with the supply and
    the pin's capacitance, so its first rise is part of power-up and is left out by 'after'."""
    return [t for t in crossings(time, pd, vdd / 2, rising=True) if t > after]


def lock_after(table, vdd, release, end):
    """Code and LOCKED time of the lock that follows one release, before end."""
    time = table["time"]
    locked_at = measure.first_crossing(time, table["v(locked)"], vdd / 2, rising=True, after=release)
    if locked_at > end:
        raise frontend.BenchError(f"no lock between {release * 1e6:.3g} us and {end * 1e6:.3g} us")
    index = min(int(np.searchsorted(time, locked_at + 50e-9)), time.size - 1)
    return lock.decode(table, index, vdd), locked_at


def edges_while(time, value, level, windows):
    """Rising edges of value through level inside any of the windows."""
    return sum(1 for t in crossings(time, value, level, rising=True) if any(a <= t <= b for a, b in windows))


def final_vout(corner, code):
    """VOUT at DC with the code held, the value that the wake-up settles to."""
    control = ["op", "let final_vout = v(vout)", "print final_vout"]
    deck = frontend.held_deck(corner, "daybreak settled output", code, SENSOR_OFFSET, control)
    return frontend.read_values(frontend.run(corner, "final", deck), ["final_vout"])["final_vout"]


def main():
    corner = frontend.Corner()
    vdd = corner.vdd
    deck = frontend.lock_deck(corner, [(FIRST_RELEASE_S, False)], script(vdd), signal=SENSOR_OFFSET,
                              save=(CLOCK_GATED, "v(vout)", "v(pd)"), record="wake.dat")
    frontend.run(corner, "wake", deck)
    table = frontend.read_table(corner.folder / "wake.dat")
    time = table["time"]

    found = releases(time, table["v(pd)"], vdd)
    if len(found) != 3:
        raise frontend.BenchError(f"expected three PD releases, found {len(found)}")
    asserted = assertions(time, table["v(pd)"], vdd, found[0])
    if len(asserted) != 2:
        raise frontend.BenchError(f"expected two PD pulses, found {len(asserted)}")

    first, _ = lock_after(table, vdd, found[0], asserted[0])
    interrupted = table["v(locked)"][(time > found[1]) & (time < asserted[1])]
    if interrupted.size and interrupted.max() > vdd / 2:
        raise frontend.BenchError("the tune meant to be cut short locked before the second pulse")
    last, locked_at = lock_after(table, vdd, found[2], time[-1])

    final = final_vout(corner, last)
    settled = measure.settle_time(time, table["v(vout)"], found[2], final, 0.01)
    wake = max(locked_at - found[2], settled)

    powered_down = [(0.0, found[0]), (asserted[0], found[1]), (asserted[1], found[2])]
    clock_edges = edges_while(time, table[CLOCK_GATED], vdd / 2, powered_down)

    print(f"first_code = {first}")
    print(f"last_code = {last}")
    print(f"code_spread = {abs(first - last)}")
    print(f"lock_us = {(locked_at - found[2]) * 1e6:.4g}")
    print(f"settle_us = {settled * 1e6:.4g}")
    print(f"pd_clock_edges = {clock_edges}")
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"tail_error_mv = {(table['v(vout)'][-1] - final) * 1e3:.3g}")


if __name__ == "__main__":
    frontend.bench_main("wake", main)
