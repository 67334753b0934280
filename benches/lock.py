"""A lock of the whole macro with its logic, and what the record says of it."""

from dataclasses import dataclass

import numpy as np

import frontend
import measure

RELEASE_S = 1.0e-6           # PD released once the supply has ramped
LONGEST_LOCK_S = 14.0e-6     # 2 + 96 + 32 x 8 + 1 clocks at 26 MHz, with margin
LIMIT_S = 80e-6              # a record with PD pulses that has not locked by then fails
HOLD_S = 0.2e-6              # locked time before PD is asserted again
PULSE_S = 1.0e-6             # PD pulse
MID_TUNE_S = 5.0e-6          # after a release, four tuning steps past the bias wait
VC = "v(xmacro.xana.vc)"
STROBE = "v(xmacro.cmp_clk)"
CLOCK_GATED = "v(xmacro.clk_gated)"
PD = "v(pd)"


@dataclass
class Lock:
    code: int
    lock_us: float
    vc_lock_mv: float
    vc_above_mv: float | None
    table: dict


def decode(table, at_index, vdd):
    code = 0
    for bit in range(frontend.BITS):
        if table[f"v(code{bit})"][at_index] > vdd / 2:
            code |= 1 << bit
    return code


def strobe_samples(time, vc, strobe, vdd):
    """VC at every rising edge of the comparator strobe, in order."""
    samples = []
    after = time[0]
    while True:
        try:
            edge = measure.first_crossing(time, strobe, vdd / 2, rising=True, after=after)
        except measure.MeasureError:
            return samples
        samples.append(float(np.interp(edge, time, vc)))
        after = edge + 1e-9


def summarise(table, vdd, release_s):
    time = table["time"]
    locked = table["v(locked)"]
    if locked[-1] < vdd / 2:
        raise frontend.BenchError("LOCKED never rose")
    locked_at = measure.first_crossing(time, locked, vdd / 2, rising=True, after=release_s)
    code = decode(table, -1, vdd)
    samples = strobe_samples(time, table[VC], table[STROBE], vdd)
    if not samples:
        raise frontend.BenchError("the comparator was never strobed")
    vc_lock = (samples[-1] - frontend.VREF1) * 1e3
    vc_above = (samples[-2] - frontend.VREF1) * 1e3 if len(samples) > 1 else None
    return Lock(code, (locked_at - release_s) * 1e6, vc_lock, vc_above, table)


def run_lock(corner, settle_s=50e-9, signal="0", save=(), vcm=frontend.BENCH_VCM):
    """A lock from power-up whose record ends settle_s after LOCKED rises."""
    stop = RELEASE_S + LONGEST_LOCK_S + settle_s
    deck = frontend.lock_deck(corner, [(RELEASE_S, False)], frontend.until_lock(corner.vdd, stop, settle_s),
                              signal=signal, save=(VC, STROBE) + tuple(save), vcm=vcm)
    frontend.run(corner, "lock", deck)
    table = frontend.read_table(corner.folder / "lock.dat")
    return summarise(table, corner.vdd, RELEASE_S)


# RECORDS WITH PD PULSES

def pause(after):
    """Pause the run 'after' seconds from now."""
    return ["delete all", "let last = length(time) - 1", f"let finish = time[last] + {after:.6g}",
            "stop when time > $&finish", "resume"]


def repeat_script(vdd, settle_s):
    """A lock, a PD pulse after it, a tune cut short by a second pulse, and the lock that follows, with settle_s
    of record after it."""
    high = f"{vdd / 2:.4g}"
    lines = [f"stop when v(locked) > {high}", f"tran 5n {LIMIT_S:.6g} uic"]
    lines += pause(HOLD_S)
    lines += [f"alter vpdstep dc = {vdd}"] + pause(PULSE_S) + ["alter vpdstep dc = 0"]
    lines += pause(MID_TUNE_S)
    lines += [f"alter vpdstep dc = {vdd}"] + pause(PULSE_S) + ["alter vpdstep dc = 0"]
    lines += ["delete all", f"stop when v(locked) > {high}", "resume"]
    lines += pause(settle_s)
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
    try:
        locked_at = measure.first_crossing(time, table["v(locked)"], vdd / 2, rising=True, after=release)
    except measure.MeasureError:
        locked_at = None
    if locked_at is None or locked_at > end:
        raise frontend.BenchError(f"no lock between {release * 1e6:.3g} us and {end * 1e6:.3g} us")
    index = min(int(np.searchsorted(time, locked_at + 50e-9)), time.size - 1)
    return decode(table, index, vdd), locked_at


def edges_while(time, value, level, windows):
    """Rising edges of value through level inside any of the windows."""
    return sum(1 for t in crossings(time, value, level, rising=True) if any(a <= t <= b for a, b in windows))


@dataclass
class Repeats:
    first_code: int
    last_code: int
    last_release: float
    last_locked: float
    pd_clock_edges: int


def repeats(table, vdd):
    """The codes of the first lock and of the lock after the two PD pulses, the last release and LOCKED time,
    and the gated clock edges while PD was high."""
    time = table["time"]
    found = releases(time, table[PD], vdd)
    if len(found) != 3:
        raise frontend.BenchError(f"expected three PD releases, found {len(found)}")
    asserted = assertions(time, table[PD], vdd, found[0])
    if len(asserted) != 2:
        raise frontend.BenchError(f"expected two PD pulses, found {len(asserted)}")

    first, _ = lock_after(table, vdd, found[0], asserted[0])
    interrupted = table["v(locked)"][(time > found[1]) & (time < asserted[1])]
    if interrupted.size and interrupted.max() > vdd / 2:
        raise frontend.BenchError("the tune meant to be cut short locked before the second pulse")
    last, locked_at = lock_after(table, vdd, found[2], time[-1])

    powered_down = [(0.0, found[0]), (asserted[0], found[1]), (asserted[1], found[2])]
    edges = edges_while(time, table[CLOCK_GATED], vdd / 2, powered_down)
    return Repeats(first, last, found[2], locked_at, edges)
