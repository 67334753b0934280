import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import frontend  # noqa: E402
import measure  # noqa: E402


def butterworth_db(freq, corner, order=4, gain_db=20.0):
    return gain_db - 10 * np.log10(1 + (freq / corner) ** (2 * order))


# CORNER

def test_corner_of_a_known_butterworth():
    freq = np.logspace(3, 6.3, 400)
    assert measure.corner_hz(freq, butterworth_db(freq, 250e3), 10e3) == pytest.approx(250e3, rel=2e-3)


def test_corner_tells_a_factor_of_two():
    freq = np.logspace(3, 6.3, 400)
    assert measure.corner_hz(freq, butterworth_db(freq, 125e3), 10e3) == pytest.approx(125e3, rel=2e-3)


def test_corner_fails_when_the_gain_never_drops():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.corner_hz(freq, np.full(freq.size, 20.0), 10e3)


def test_gain_at_reads_the_passband():
    freq = np.logspace(3, 6.3, 400)
    assert measure.gain_at(freq, butterworth_db(freq, 250e3), 10e3) == pytest.approx(20.0, abs=1e-3)


def test_gain_at_fails_outside_the_sweep():
    with pytest.raises(measure.MeasureError):
        measure.gain_at([1e3, 1e4], [0.0, 0.0], 1e6)


# SETTLING

def settling_record(tau, final=0.8, start=1e-6):
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settle_time_of_an_exponential():
    time, value = settling_record(1e-6)
    assert measure.settle_time(time, value, 1e-6, 0.8, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=1e-2)


def test_settle_time_tells_a_factor_of_two():
    time, value = settling_record(2e-6)
    assert measure.settle_time(time, value, 1e-6, 0.8, 0.01) == pytest.approx(2 * math.log(100) * 1e-6, rel=1e-2)


def test_settle_time_sees_a_falling_step():
    time, value = settling_record(1e-6, final=-0.5)
    assert measure.settle_time(time, value, 1e-6, -0.5, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=1e-2)


def test_end_share_of_an_exponential():
    # 0.8 V step from 1 us with a 1 us time constant, record to 8 us: the last microsecond starts 6 us in
    time = np.linspace(0, 8e-6, 80001)
    value = np.where(time < 1e-6, 0.0, 0.8 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    expected = math.exp(-6) / 0.01
    assert measure.end_share(time, value, 1e-6, 0.8, 0.01, 1e-6) == pytest.approx(expected, rel=1e-3)
    slower = np.where(time < 1e-6, 0.0, 0.8 * (1 - np.exp(-(time - 1e-6) / 2e-6)))
    assert measure.end_share(time, slower, 1e-6, 0.8, 0.01, 1e-6) == pytest.approx(math.exp(-3) / 0.01, rel=1e-3)


def test_end_share_sees_a_falling_step():
    time = np.linspace(0, 8e-6, 80001)
    value = np.where(time < 1e-6, 0.0, -0.5 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    assert measure.end_share(time, value, 1e-6, -0.5, 0.01, 1e-6) == pytest.approx(math.exp(-6) / 0.01, rel=1e-3)


def test_end_share_fails_on_a_window_past_the_record():
    time = np.linspace(0, 8e-6, 801)
    value = np.where(time < 1e-6, 0.0, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.end_share(time, value, 1e-6, 0.8, 0.01, 7.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.end_share(time, np.zeros(801), 1e-6, 0.0, 0.01, 1e-6)


def test_settle_time_fails_when_the_record_ends_unsettled():
    time, value = settling_record(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-6, 0.8, 0.01)


# CROSSINGS AND AVERAGES

def test_first_crossing_keeps_rising_and_falling_apart():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * math.pi * time)
    assert measure.first_crossing(time, value, 0.5, rising=True) == pytest.approx(1 / 12, abs=1e-3)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-3)


def test_first_crossing_fails_without_one():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.5)


def test_average_of_a_ramp():
    time = np.linspace(0, 2, 201)
    assert measure.average(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0)


def test_average_fails_outside_the_record():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1], [1, 1], 0.5, 2.0)


# DISTORTION

def tone(amplitude_ratio, periods=4, f0=20e3):
    time = np.linspace(0, periods / f0, 8000 * periods)
    value = np.sin(2 * math.pi * f0 * time) + amplitude_ratio * np.sin(2 * math.pi * 3 * f0 * time)
    return time, value


def test_thd_of_a_known_third_harmonic():
    time, value = tone(0.01)
    assert measure.thd_db(time, value, 20e3, 2) == pytest.approx(-40.0, abs=0.05)


def test_thd_tells_a_factor_of_two():
    time, value = tone(0.02)
    assert measure.thd_db(time, value, 20e3, 2) == pytest.approx(-33.98, abs=0.05)


def test_thd_fails_on_a_short_record():
    time, value = tone(0.01, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 20e3, 2)


# NOISE

def test_band_rms_of_white_noise():
    freq = np.logspace(2, 7, 300)
    density = np.full(freq.size, 10e-9)
    assert measure.band_rms(freq, density, 1e3, 250e3) == pytest.approx(10e-9 * math.sqrt(249e3), rel=1e-3)


def test_band_rms_tells_a_factor_of_two():
    freq = np.logspace(2, 7, 300)
    assert measure.band_rms(freq, np.full(freq.size, 20e-9), 1e3, 250e3) == pytest.approx(
        20e-9 * math.sqrt(249e3), rel=1e-3)


def test_band_rms_fails_outside_the_sweep():
    with pytest.raises(measure.MeasureError):
        measure.band_rms([1e4, 1e5], [1e-9, 1e-9], 1e3, 250e3)


# PHASE MARGIN

def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(2, 10, 2000)
    unity, margin = measure.phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 1e7))
    # unity near 1e7 Hz from |T| = 1: margin = 180 - 90 - atan(unity/pole2)
    expected = 90 - math.degrees(math.atan(unity / 1e7))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 5e6 < unity < 1e7


def test_phase_margin_of_a_three_pole_loop_is_small():
    freq = np.logspace(2, 10, 4000)
    s = 1j * freq
    loop = 1e4 / ((1 + s / 1e3) * (1 + s / 1e7) * (1 + s / 2e7))
    unity, margin = measure.phase_margin(freq, loop)
    expected = 90 - math.degrees(math.atan(unity / 1e7)) - math.degrees(math.atan(unity / 2e7))
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_of_an_unstable_loop_is_negative():
    freq = np.logspace(2, 10, 4000)
    s = 1j * freq
    loop = 1e5 / ((1 + s / 1e3) * (1 + s / 1e6) * (1 + s / 2e6))
    _, margin = measure.phase_margin(freq, loop)
    assert margin < 0


def test_phase_margin_sees_a_flipped_sign():
    freq = np.logspace(2, 10, 2000)
    _, plain = measure.phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 1e7))
    _, flipped = measure.phase_margin(freq, -two_pole_loop(freq, 1e4, 1e3, 1e7))
    assert flipped == pytest.approx(180 - plain, abs=0.5)


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(2, 10, 4000)
    s = 1j * freq
    # crosses once near 1 MHz with a lead, rises again through a resonance, crosses near 30 MHz
    loop = 1e4 / (1 + s / 1e2) * (1 + s / 3e6) / (1 + 0.2 * s / 3e7 + (s / 3e7) ** 2)
    unity, margin = measure.phase_margin(freq, loop)
    assert margin < 60


def test_phase_margin_fails_when_the_gain_never_crosses():
    freq = np.logspace(2, 4, 20)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(freq.size, 100.0 + 0j))


# RECORDS

def test_read_table_of_a_record(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    table = frontend.read_table(path)
    assert list(table["v(a)"]) == [1, 2, 3]


def test_read_table_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" time v(a)\n 0 1\n 1 x\n 2 3\n")
    with pytest.raises(frontend.BenchError):
        frontend.read_table(path)


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(frontend.BenchError):
        frontend.read_table(tmp_path / "none.dat")


def test_read_values_fails_on_a_missing_figure():
    with pytest.raises(frontend.BenchError):
        frontend.read_values("a = 1\n", ["a", "b"])
