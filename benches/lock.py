"""A lock of the whole macro with its logic, and what the record says of it."""

from dataclasses import dataclass

import numpy as np

import frontend
import measure

RELEASE_S = 1.0e-6           # PD released once the supply has ramped
LONGEST_LOCK_S = 14.0e-6     # 2 + 96 + 32 x 8 + 1 clocks at 26 MHz, with margin
VC = "v(xmacro.xana.vc)"
STROBE = "v(xmacro.cmp_clk)"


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
