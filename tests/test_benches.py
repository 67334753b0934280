import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import frontend  # noqa: E402
import lock  # noqa: E402
import logic_power  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import stability  # noqa: E402
import tuned  # noqa: E402
import tuned_vcm  # noqa: E402

VDD = 1.2


def code_table(code, points=4):
    table = {"time": np.linspace(0, 1e-6, points)}
    for bit in range(frontend.BITS):
        table[f"v(code{bit})"] = np.full(points, VDD if (code >> bit) & 1 else 0.0)
    return table


# CODE DECODING

@pytest.mark.parametrize("code", [0, 1, 16, 22, 31])
def test_decode_reads_every_bit(code):
    assert lock.decode(code_table(code), -1, VDD) == code


def test_decode_keeps_the_bit_order():
    assert lock.decode(code_table(0b00011), -1, VDD) != lock.decode(code_table(0b11000), -1, VDD)


# STROBE SAMPLES

def strobed(levels, period=300e-9):
    time = np.arange(0, len(levels) * period, 1e-9)
    strobe = np.where((time % period) > period * 0.6, VDD, 0.0)
    vc = np.repeat(levels, int(round(period / 1e-9)))[: time.size]
    return time, vc, strobe


def test_strobe_samples_follow_each_step():
    time, vc, strobe = strobed([0.45, 0.42, 0.39])
    samples = lock.strobe_samples(time, vc, strobe, VDD)
    assert samples == pytest.approx([0.45, 0.42, 0.39], abs=1e-6)


def test_summarise_reports_the_last_two_steps():
    time, vc, strobe = strobed([0.45, 0.402, 0.397])
    table = code_table(12, time.size)
    table.update({"time": time, "v(xmacro.xana.vc)": vc, "v(xmacro.cmp_clk)": strobe,
                  "v(locked)": np.where(time > 0.85e-6, VDD, 0.0)})
    result = lock.summarise(table, VDD, 0.1e-6)
    assert result.code == 12
    assert result.vc_lock_mv == pytest.approx(-3.0, abs=1e-3)
    assert result.vc_above_mv == pytest.approx(2.0, abs=1e-3)
    assert result.lock_us == pytest.approx(0.75, abs=0.01)


def test_summarise_fails_without_a_lock():
    time, vc, strobe = strobed([0.45, 0.42])
    table = code_table(3, time.size)
    table.update({"time": time, "v(xmacro.xana.vc)": vc, "v(xmacro.cmp_clk)": strobe,
                  "v(locked)": np.zeros(time.size)})
    with pytest.raises(frontend.BenchError):
        lock.summarise(table, VDD, 0.1e-6)


# RECORDS WITH PD PULSES

def repeat_record(first_code, last_code, pulses=((3e-6, 4e-6), (6e-6, 7e-6)), stray_edge=None):
    """PD high until 1 us and during each pulse, LOCKED from 2.5 us to the first pulse and after 9 us."""
    time = np.linspace(0, 10e-6, 20001)
    high = time < 1e-6
    for start, end in pulses:
        high |= (time > start) & (time < end)
    locked = ((time > 2.5e-6) & (time < pulses[0][0])) | (time > 9e-6)
    table = {"time": time, "v(pd)": np.where(high, VDD, 0.0), "v(locked)": np.where(locked, VDD, 0.0)}
    for bit in range(frontend.BITS):
        level = np.where(time < 5e-6, (first_code >> bit) & 1, (last_code >> bit) & 1)
        table[f"v(code{bit})"] = level * VDD
    clock = np.where((time % 40e-9) > 20e-9, VDD, 0.0)
    clock[high] = 0.0
    if stray_edge is not None:
        clock[(time > stray_edge) & (time < stray_edge + 10e-9)] = VDD
    table["v(xmacro.clk_gated)"] = clock
    return table


@pytest.mark.parametrize("first, last", [(12, 12), (12, 14), (14, 12)])
def test_repeats_reads_both_locks(first, last):
    record = lock.repeats(repeat_record(first, last), VDD)
    assert record.first_code == first
    assert record.last_code == last
    assert record.last_release == pytest.approx(7e-6, abs=1e-9)
    assert record.last_locked == pytest.approx(9e-6, abs=1e-9)
    assert record.pd_clock_edges == 0


def test_repeats_counts_an_edge_inside_a_pulse():
    assert lock.repeats(repeat_record(12, 12, stray_edge=6.5e-6), VDD).pd_clock_edges == 1
    assert lock.repeats(repeat_record(12, 12, stray_edge=8.0e-6), VDD).pd_clock_edges == 0


def test_repeats_fails_without_the_second_pulse():
    with pytest.raises(frontend.BenchError):
        lock.repeats(repeat_record(12, 12, pulses=((3e-6, 4e-6),)), VDD)


def test_repeats_fails_when_the_tune_cut_short_locks():
    table = repeat_record(12, 12)
    time = table["time"]
    table["v(locked)"] = np.where((time > 5.5e-6) & (time < 5.8e-6), VDD, table["v(locked)"])
    with pytest.raises(frontend.BenchError):
        lock.repeats(table, VDD)


def test_releases_finds_each_falling_edge():
    time = np.linspace(0, 10e-6, 10001)
    pd = np.where((time < 1e-6) | ((time > 4e-6) & (time < 5e-6)), VDD, 0.0)
    assert lock.releases(time, pd, VDD) == pytest.approx([1e-6, 5e-6], abs=2e-9)


def test_assertions_leave_out_the_rise_at_power_up():
    time = np.linspace(0, 10e-6, 10001)
    # low at the start, up with the supply, released at 1 us, pulsed high from 3 us to 4 us and from 6 us to 7 us
    pd = np.where((time > 0.2e-6) & (time < 1e-6) | (time > 3e-6) & (time < 4e-6) | (time > 6e-6) & (time < 7e-6),
                  VDD, 0.0)
    first = lock.releases(time, pd, VDD)[0]
    assert first == pytest.approx(1e-6, abs=2e-9)
    assert lock.assertions(time, pd, VDD, first) == pytest.approx([3e-6, 6e-6], abs=2e-9)
    assert len(lock.assertions(time, pd, VDD, 0.0)) == 3


def test_edges_while_counts_only_inside_the_windows():
    time = np.linspace(0, 10e-6, 100001)
    clock = np.where((time * 1e6) % 1 < 0.5, 0.0, VDD)
    assert lock.edges_while(time, clock, VDD / 2, [(0, 3.1e-6)]) == 3
    assert lock.edges_while(time, clock, VDD / 2, [(3.9e-6, 4.1e-6), (7.9e-6, 8.6e-6)]) == 1


def test_an_edge_in_the_release_step_counts_only_if_it_comes_first():
    # PD falls through 0.6 V a tenth into the step from 1 us to 2 us
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    pd = np.array([VDD, 0.66, 0.06, 0.0])
    later = np.array([0.0, 0.0, 0.9, VDD])       # crosses 0.6 V two thirds into the step
    earlier = np.array([0.0, 0.58, VDD, VDD])    # crosses 0.6 V a thirtieth into the step
    release = lock.releases(time, pd, VDD)[0]
    assert release == pytest.approx(1.1e-6)
    assert lock.edges_while(time, later, VDD / 2, [(0.0, release)]) == 0
    assert lock.edges_while(time, earlier, VDD / 2, [(0.0, release)]) == 1


def test_crossings_are_interpolated_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert lock.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert lock.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_lock_after_fails_when_the_lock_comes_too_late():
    table = code_table(5, 1001)
    table["time"] = np.linspace(0, 10e-6, 1001)
    table["v(locked)"] = np.where(table["time"] > 8e-6, VDD, 0.0)
    assert lock.lock_after(table, VDD, 1e-6, 9e-6)[0] == 5
    with pytest.raises(frontend.BenchError):
        lock.lock_after(table, VDD, 1e-6, 7e-6)


# PROBE INSERTION

def test_probe_goes_between_the_pin_and_its_net():
    text = "XI1 O1 VCM VG1 NBIAS PD VDD VSS opamp\nXI2 O2 VCM VG2 NBIAS PD VDD VSS opamp\n"
    changed = stability.probed(text, "XI1", "pxi1")
    assert "XI1 pxi1_net VCM VG1" in changed
    assert "Vpxi1 pxi1_net O1 dc 0 ac 0" in changed
    assert "XI2 O2 VCM VG2" in changed


def test_probe_of_a_missing_instance_fails():
    with pytest.raises(frontend.BenchError):
        stability.probed("XI1 O1 VCM VG1 opamp\n", "XI9", "pxi9")


CORE = """.subckt core VC VDD VSS
X7 xtune_drain xtune_gate xtune_src VSS sg13_lv_nmos w=5u l=2u
X9 xtune_src xtune_gate xtune_drain VSS sg13_lv_nmos w=5u l=2u
X8 xtune_gate xtune_xopr_n2 VSS VSS sg13_lv_nmos w=4u l=4u
Cw1 xtune_gate VSS 1f
.ends core
.subckt opamp OUT VDD VSS
.ends opamp
"""


def test_reference_probe_cuts_only_the_gate_fingers():
    changed = stability.probed_gate(CORE, "pref")
    assert "X7 xtune_drain pref_load xtune_src VSS" in changed
    assert "X9 xtune_src pref_load xtune_drain VSS" in changed
    assert "X8 xtune_gate xtune_xopr_n2 VSS VSS" in changed
    assert "Cw1 xtune_gate VSS 1f" in changed
    core = changed[:changed.index(".ends core")]
    assert "Vpref xtune_gate pref_load dc 0 ac 0" in core
    assert "Ipref 0 xtune_gate dc 0 ac 0" in core


def test_reference_probe_without_its_fingers_fails():
    with pytest.raises(frontend.BenchError):
        stability.probed_gate(CORE.replace("xtune_drain", "other"), "pref")
    with pytest.raises(frontend.BenchError):
        stability.probed_gate(".subckt opamp OUT VDD VSS\n.ends opamp\n", "pref")


# LOGIC POWER FROM OPENSTA

CASES = Path(__file__).resolve().parent / "cases"


def test_total_row_reads_leakage_and_total():
    leakage, total = logic_power.total_row((CASES / "sta_clocked_report.txt").read_text(), "typ")
    assert leakage == pytest.approx(2.45e-8)
    assert total == pytest.approx(3.60e-5)


def test_total_row_of_an_idle_report():
    leakage, total = logic_power.total_row((CASES / "sta_leakage_report.txt").read_text(), "fast")
    assert leakage == pytest.approx(5.35e-8)
    assert total == pytest.approx(5.35e-8)


@pytest.mark.parametrize("text", ["", "Error 307: -activity requires a clock to be defined\n",
                                  "Total                  3.60e-05   0.00e+00   n/a   3.60e-05 100.0%\n"])
def test_total_row_refuses_a_missing_or_garbled_report(text):
    with pytest.raises(frontend.BenchError):
        logic_power.total_row(text, "typ")


def test_worst_leakage_current_in_either_order():
    low, high = ("a.lib", (1.2e-8, 1.2)), ("b.lib", (5.4e-8, 1.08))
    for order in ([low, high], [high, low]):
        current, view = logic_power.worst_current(dict(order))
        assert view == "b.lib"
        assert current == pytest.approx(0.05)


def test_worst_leakage_divides_by_each_view_supply():
    # more power at the higher supply, yet less current
    current, view = logic_power.worst_current({"fast": (6.0e-8, 1.32), "slow": (5.0e-8, 1.08)})
    assert view == "slow"
    assert current == pytest.approx(5.0e-8 / 1.08 * 1e6)


def test_worst_leakage_needs_a_view():
    with pytest.raises(frontend.BenchError):
        logic_power.worst_current({})


# PLAIN DECKS MADE READY FOR A CORNER

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in {"CORNER": "ss_cold", "VDD": "1.08", "TEMP": "-40", "HEADER": "/x/header.spice",
                        "NETLIST": "/x/cells.spice", "DIR": str(tmp_path)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return frontend.Corner()


PLAIN = """bench title
.include $ROOT/cells/core.spice
.model daybreak_ctrl d_cosim simulation="$ROOT/build/cosim/daybreak_cosim.so" delay=0.3n
* REFERENCES
Rcm vcm_src vcm 100
Vsig vsig 0 0
.control
tran 1n 1u
.endc
.end
"""


def test_edit_puts_each_line_in_place_of_its_namesake(corner):
    text = frontend.edit_deck(PLAIN, corner, ["Rcm vcm_src vcm 1k", "Ccm vcm 0 1n"], parents=["tuner"])
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert "Rcm vcm_src vcm 1k" in lines and "Rcm vcm_src vcm 100" not in lines
    assert lines.index("Ccm vcm 0 1n") == lines.index(".control") - 1
    assert "tran 1n 1u" in lines


def test_edit_swaps_the_cell_includes_for_the_corner_and_parents(corner):
    text = frontend.edit_deck(PLAIN, corner, parents=["tuner", "leapfrog"])
    assert "$ROOT" not in text
    assert ".include /x/header.spice" in text and ".include /x/cells.spice" in text
    assert text.count(".include") == 4
    assert "cells/core.spice" not in text and "cells/leapfrog.spice" in text


def test_edit_replaces_the_control_block(corner):
    lines = frontend.edit_deck(PLAIN, corner, control=["op", "print v(vcm)"], parents=[]).splitlines()
    assert lines[lines.index(".control") + 1:lines.index(".endc")] == ["op", "print v(vcm)"]


@pytest.mark.parametrize("text", ["", "* no title\nR1 a 0 1\n", ".include x\n", "title\nR1 a 0 1\n"])
def test_edit_refuses_a_deck_without_title_or_control(corner, text):
    with pytest.raises(frontend.BenchError):
        frontend.edit_deck(text, corner, control=["op"], parents=[])


def test_edit_refuses_a_name_the_deck_holds_twice(corner):
    with pytest.raises(frontend.BenchError):
        frontend.edit_deck(PLAIN + "Rcm a b 1\n", corner, ["Rcm vcm_src vcm 1k"], parents=[])


def test_lock_deck_feeds_vcm_as_given(corner):
    text = frontend.lock_deck(corner, [(1e-6, False)], ["tran 5n 1u uic"], vcm=frontend.VcmSource(500, 1e-9))
    assert "Rcm vcm_src vcm 500\n" in text and "Ccm vcm 0 1e-09 ic=0.6\n" in text
    assert "Vpdsrc pd_base 0 pwl(0 1.08 1e-06 1.08 1.001e-06 0.0)" in text
    assert text.startswith("daybreak lock") and "Xmacro vin vout vcm" in text
    assert "Ccm" not in frontend.lock_deck(corner, [], ["tran 5n 1u uic"])


def test_only_the_lock_deck_asks_for_klu(corner):
    assert ".option reltol=1e-3 klu\n" in frontend.lock_deck(corner, [], ["tran 5n 1u uic"])
    assert "klu" not in tuned.ac_deck(corner, 15).lower()
    assert "klu" not in noise.noise_deck(corner, 15).lower()


def test_pd_line_steps_at_each_edge():
    line = frontend.pd_line(1.2, [(1e-6, False), (3e-6, True)])
    assert line == "Vpdsrc pd_base 0 pwl(0 1.2 1e-06 1.2 1.001e-06 0.0 3e-06 0.0 3.001e-06 1.2)"


# VCM SOURCE

def test_a_stiff_vcm_source_is_a_milliohm():
    assert frontend.VcmSource(0).lines() == ["Rcm vcm_src vcm 0.001"]


@pytest.mark.parametrize("ohm, farad", [(-1, 0), (100, -1e-9)])
def test_a_negative_vcm_source_fails(ohm, farad):
    with pytest.raises(frontend.BenchError):
        frontend.VcmSource(ohm, farad)


def test_tuned_vcm_takes_its_source_from_the_row():
    vcm = tuned_vcm.source({"SIGNOFF_VCM_OHM": "200", "SIGNOFF_VCM_FARAD": "1e-08"})
    assert (vcm.ohm, vcm.farad) == (200.0, 10e-9)
    assert tuned_vcm.source({"SIGNOFF_VCM_OHM": "1000.0", "SIGNOFF_VCM_FARAD": "0"}).lines() == ["Rcm vcm_src vcm 1000"]


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_VCM_OHM": "200"}, {"SIGNOFF_VCM_FARAD": "2e-11"},
                                     {"SIGNOFF_VCM_OHM": "1k", "SIGNOFF_VCM_FARAD": "0"},
                                     {"SIGNOFF_VCM_OHM": "200", "SIGNOFF_VCM_FARAD": ""},
                                     {"SIGNOFF_VCM_OHM": "-100", "SIGNOFF_VCM_FARAD": "0"}])
def test_tuned_vcm_refuses_a_missing_or_garbled_source(environ):
    with pytest.raises(frontend.BenchError):
        tuned_vcm.source(environ)
