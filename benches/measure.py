"""Waveform measurements used by the daybreak benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _checked(*arrays):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise MeasureError("need a one-dimensional record of at least two points")
        if not np.all(np.isfinite(values)):
            raise MeasureError("record holds a value that is not finite")
        out.append(values)
    if len({values.size for values in out}) != 1:
        raise MeasureError("records differ in length")
    return out


def gain_at(freq, mag_db, at_hz):
    """Magnitude in dB at one frequency, interpolated on a log axis."""
    freq, mag_db = _checked(freq, mag_db)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep")
    return float(np.interp(math.log10(at_hz), np.log10(freq), mag_db))


def corner_hz(freq, mag_db, reference_hz, drop_db=3.0):
    """First frequency above reference_hz where the gain falls drop_db below its value there."""
    freq, mag_db = _checked(freq, mag_db)
    target = gain_at(freq, mag_db, reference_hz) - drop_db
    start = int(np.searchsorted(freq, reference_hz))
    for i in range(max(start, 1), freq.size):
        if mag_db[i] <= target < mag_db[i - 1]:
            lo, hi = math.log10(freq[i - 1]), math.log10(freq[i])
            share = (mag_db[i - 1] - target) / (mag_db[i - 1] - mag_db[i])
            return 10 ** (lo + share * (hi - lo))
    raise MeasureError("the gain never falls by the drop within the sweep")


def settle_time(time, value, start, final, tolerance):
    """Time after start from which value stays within tolerance (a fraction of the step) of final."""
    time, value = _checked(time, value)
    if start < time[0] or start >= time[-1]:
        raise MeasureError("start lies outside the record")
    initial = float(np.interp(start, time, value))
    band = abs(final - initial) * tolerance
    if band <= 0:
        raise MeasureError("the record has no step to settle")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the record ends before it settles")
    return float(time[last + 1] - start)


def end_share(time, value, start, final, tolerance, window):
    """Largest distance of value from final over the record's last window, as a share of the settling band
    (tolerance, a fraction of the step from start)."""
    time, value = _checked(time, value)
    if start < time[0] or start >= time[-1] or not 0 < window < time[-1] - start:
        raise MeasureError("start or window lies outside the record")
    band = abs(final - float(np.interp(start, time, value))) * tolerance
    if band <= 0:
        raise MeasureError("the record has no step to settle")
    last = time >= time[-1] - window
    return float(np.max(np.abs(value[last] - final)) / band)


def first_crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    time, value = _checked(time, value)
    begin = 0 if after is None else int(np.searchsorted(time, after))
    for i in range(max(begin, 1), time.size):
        a, b = value[i - 1], value[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]))
    raise MeasureError("no crossing of the level")


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoids)."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def thd_db(time, value, fundamental_hz, periods, harmonics=9):
    """THD over the last whole periods of a record, from a resampled FFT."""
    time, value = _checked(time, value)
    span = periods / fundamental_hz
    if time[-1] - time[0] < span:
        raise MeasureError("record is shorter than the periods asked for")
    points = 256 * periods
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    bins = [periods * k for k in range(2, harmonics + 2) if periods * k < spectrum.size]
    distortion = math.sqrt(sum(spectrum[b] ** 2 for b in bins))
    if distortion == 0:
        return -300.0
    return 20 * math.log10(distortion / fundamental)


def band_rms(freq, density, low_hz, high_hz):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low_hz to high_hz."""
    freq, density = _checked(freq, density)
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("frequencies must rise and densities be positive")
    if not freq[0] <= low_hz < high_hz <= freq[-1]:
        raise MeasureError("band lies outside the sweep")
    grid = np.concatenate(([low_hz], freq[(freq > low_hz) & (freq < high_hz)], [high_hz]))
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a return ratio T (instability at T = -1).

    The margin is the angle between T and -1 where |T| crosses one; where it crosses more than once, the
    crossing with the least margin is returned.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.size != loop_gain.size or freq.size < 2:
        raise MeasureError("loop gain record is malformed")
    if not np.all(np.isfinite(loop_gain)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain record holds a value that is not finite or frequencies that do not rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls to one")
    # phase followed from the lowest frequency, so a lag past 180 degrees is not read as a lead
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    worst = None
    for i in crossings:
        lo, hi = math.log10(freq[i]), math.log10(freq[i + 1])
        share = math.log10(magnitude[i]) / (math.log10(magnitude[i]) - math.log10(magnitude[i + 1]))
        unity = 10 ** (lo + share * (hi - lo))
        margin = 180.0 - abs(math.degrees(phase[i] + share * (phase[i + 1] - phase[i])))
        if worst is None or margin < worst[1]:
            worst = (unity, margin)
    return worst
