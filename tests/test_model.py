import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
import model  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "model_design.params"
WINDOW_S = 4 / 26e6


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split("=")
            params[name.strip()] = float(value)
    return params


def expected_code(params):
    """First code from 31 down whose window ends at or below VREF1 plus the offset, else 0."""
    current = params["vref2_v"] * (1 + params["eps_i"]) / params["rn_ohm"]
    for code in range(31, -1, -1):
        c = params["cm0_f"] + sum(params[f"cm_bit{b}_f"] for b in range(5) if code >> b & 1)
        if params["vcm_v"] - current * WINDOW_S / c <= params["vref1_v"] + params["offset_v"]:
            return code
    return 0


def ladder_corner_hz(params, code):
    """The leapfrog's -3 dB corner with ideal op-amps, solved here on its own."""
    r1 = params["r1_ohm"]
    c = params["cs0_f"] + sum(params[f"cs_bit{b}_f"] for b in range(5) if code >> b & 1)
    g1, g2 = 1 / r1, 12 / (29 * r1)

    def gain(freq):
        s = 2j * np.pi * freq
        m = np.array([[g1 + s * c, 0, g1, 0, 0, 0], [g2, s * c, 0, g2, 0, 0], [0, 1, 1, 0, 0, 0],
                      [0, 0, g2, s * c, 0, g2], [0, 0, 0, g1, g1 + s * c, 0], [0, 0, 0, 0, 1, 1]])
        return abs(np.linalg.solve(m, np.array([-g1, 0, 0, 0, 0, 0]))[5])

    limit = gain(10e3) * 10 ** (-3 / 20)
    low, high = 10e3, 10e6
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) >= limit else (low, middle)
    return low


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def wake(image, folder, params):
    return model.wake(image, folder, params)


def test_known_ramp_gives_known_code(image, tmp_path):
    params = read_params(DESIGN)
    assert expected_code(params) == 12
    assert wake(image, tmp_path, params)["code"] == 12


@pytest.mark.parametrize("offset_v, code", [(0.010, 14), (-0.010, 10)])
def test_offset_moves_the_trip_its_own_way(image, tmp_path, offset_v, code):
    params = dict(read_params(DESIGN), offset_v=offset_v)
    assert expected_code(params) == code
    assert wake(image, tmp_path, params)["code"] == code


def test_ramp_current_error_counts(image, tmp_path):
    params = dict(read_params(DESIGN), eps_i=0.05)
    assert expected_code(params) == 14
    assert wake(image, tmp_path, params)["code"] == 14


def test_crossing_at_31_locks_at_31(image, tmp_path):
    params = dict(read_params(DESIGN), rn_ohm=10e3)
    result = wake(image, tmp_path, params)
    assert result["code"] == 31
    assert result["vc_lock_mv"] < 0


def test_no_crossing_locks_at_0_without_wrapping(image, tmp_path):
    params = dict(read_params(DESIGN), rn_ohm=200e3)
    result = wake(image, tmp_path, params)
    assert result["code"] == 0
    assert result["vc_lock_mv"] > 0


def test_doubled_rc_moves_the_code_as_the_equations_say(image, tmp_path):
    # 7.0 pF of master at the trip, then 3.5 pF with Rn doubled: codes 29 and 1
    params = dict(read_params(DESIGN), rn_ohm=0.2112 * WINDOW_S / (7.0e-12 * 0.2))
    doubled = dict(params, rn_ohm=2 * params["rn_ohm"])
    assert (expected_code(params), expected_code(doubled)) == (29, 1)
    assert wake(image, tmp_path, params)["code"] == 29
    assert wake(image, tmp_path, doubled)["code"] == 1


def test_ladder_matches_an_independent_solution(image, tmp_path):
    params = dict(read_params(DESIGN), a0=1e12, gbw_hz=1e18)
    for code in (0, 12, 31):
        expected = ladder_corner_hz(params, code) / 1e3
        assert model.ladder_khz(image, tmp_path, params, code) == pytest.approx(expected, rel=1e-4)


def test_finite_bandwidth_raises_the_corner(image, tmp_path):
    ideal = model.ladder_khz(image, tmp_path, dict(read_params(DESIGN), a0=1e12, gbw_hz=1e18), 12)
    finite = model.ladder_khz(image, tmp_path, read_params(DESIGN), 12)
    assert 1.005 < finite / ideal < 1.05


def test_filter_factor_scales_the_corner(image, tmp_path):
    params = read_params(DESIGN)
    once = wake(image, tmp_path, params)
    twice = wake(image, tmp_path, dict(params, k_filter=2.0))
    assert twice["fc_khz"] == pytest.approx(2 * once["fc_khz"], rel=1e-6)
    assert once["fc_khz"] == pytest.approx(once["ladder_khz"], rel=1e-6)


# BAD PARAMETER FILES

def run_file(image, path):
    return model.run_model(image, path, ["code"])


def test_missing_file_fails(image, tmp_path):
    with pytest.raises(frontend.BenchError):
        run_file(image, tmp_path / "absent.params")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rn_ohm = 33.3e3\n", ""),                 # a parameter left out
    lambda text: text.replace("rn_ohm = 33.3e3", "rn_ohm = abc"),        # no number
    lambda text: text.replace("rn_ohm = 33.3e3", "rn_ohm = 33.3e3x"),    # trailing junk
    lambda text: text.replace("rn_ohm = 33.3e3", "rn_ohm 33.3e3"),       # no equals sign
    lambda text: text + "rn_ohm = 33.3e3\n",                             # twice
    lambda text: text + "rq_ohm = 1\n",                                  # no such parameter
    lambda text: text.replace("rn_ohm = 33.3e3", "rn_ohm = -33.3e3"),    # not physical
])
def test_garbled_file_fails(image, tmp_path, edit):
    path = tmp_path / "garbled.params"
    path.write_text(edit(DESIGN.read_text()))
    with pytest.raises(frontend.BenchError):
        run_file(image, path)


def test_nominal_header_drops_only_the_draw():
    header = ".lib /k/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/cornerRES.lib res_wcs_mismatch\n.option seed=3\n"
    assert model.nominal_header(header) == ".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n" \
        ".option seed=3\n"
    plain = ".lib /k/cornerMOSlv.lib mos_tt\n"
    assert model.nominal_header(plain) == plain
    with pytest.raises(frontend.BenchError):
        model.nominal_header(".include cells.spice\n")


def test_banks_are_taken_bit_by_bit():
    figures = {f"cm_ff_{code}": 3000 + 100 * code for code in model.CODES}
    base, steps = model.bank(figures, "cm")
    assert base == pytest.approx(3e-12)
    assert steps == pytest.approx([100e-15 * (1 << b) for b in range(5)])
    figures["cm_ff_4"] = 3000
    with pytest.raises(frontend.BenchError):
        model.bank(figures, "cm")


# YIELD MODE

DRAW_NAMES = "offset_v eps_i rn_ohm cm0_f cm_bit0_f cm_bit1_f cm_bit2_f cm_bit3_f cm_bit4_f"


def draw_line(params, **change):
    row = dict(params, **change)
    return " ".join(f"{row[name]:.10g}" for name in DRAW_NAMES.split())


def test_yield_counts_the_samples_in_band(image, tmp_path):
    params = read_params(DESIGN)
    params["k_filter"] = 250.0 / wake(image, tmp_path, params)["fc_khz"]
    draws = tmp_path / "draws.txt"
    draws.write_text("\n".join([DRAW_NAMES, draw_line(params), draw_line(params, offset_v=0.010),
                                draw_line(params, rn_ohm=200e3)]) + "\n")
    path = tmp_path / "yield.params"
    model.write_params(path, params)
    result = model.run_model(image, path, ["samples", "yield_pct", "fc_low_khz", "fc_high_khz"],
                             [f"+draws={draws}"])
    assert result["samples"] == 3
    assert result["yield_pct"] == pytest.approx(200 / 3, rel=1e-4)
    assert result["fc_low_khz"] < 250 < result["fc_high_khz"]


@pytest.mark.parametrize("text", [
    "offset_v eps_i rn_ohm\n0 0 33e3\n",                                   # wrong names
    DRAW_NAMES + "\n0 0 33e3 3e-12 1e-13 2e-13 4e-13 8e-13\n",            # eight numbers
    DRAW_NAMES + "\n",                                                     # no sample
])
def test_yield_refuses_a_bad_draws_file(image, tmp_path, text):
    draws = tmp_path / "draws.txt"
    draws.write_text(text)
    params = tmp_path / "design.params"
    shutil.copy(DESIGN, params)
    with pytest.raises(frontend.BenchError):
        model.run_model(image, params, ["samples"], [f"+draws={draws}"])
