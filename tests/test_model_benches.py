import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
import model  # noqa: E402
import spread  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


yield_bench = load("yield")


# SPREAD

@pytest.mark.parametrize("rows", [
    [(0.8, 20, 260.0), (1.2, 8, 245.0)],
    [(1.2, 8, 245.0), (0.8, 20, 260.0)],
])
def test_spread_takes_the_worst_in_either_order(rows):
    assert spread.worst_error(rows) == pytest.approx((4.0, 0.8))


def test_spread_counts_errors_below_the_target():
    assert spread.worst_error([(0.9, 12, 262.0), (1.1, 10, 237.0)]) == pytest.approx((5.2, 1.1))


def test_spread_without_points_fails():
    with pytest.raises(frontend.BenchError):
        spread.worst_error([])


# YIELD

def core(offset_mv, ramp_pct, master_scale):
    figures = {"offset_mv": offset_mv, "ramp_error_pct": ramp_pct}
    figures.update({f"cm_ff_{code}": (3000 + 100 * code) * master_scale for code in model.CODES})
    figures.update({f"cs_ff_{code}": 2900 + 100 * code for code in model.CODES})
    return figures


def test_sigmas_have_known_answers():
    cores = [core(-1.0, 0.1, 1.0), core(1.0, -0.1, 1.002)]
    resistors = [{"rn_r1_pct": 0.3}, {"rn_r1_pct": -0.3}]
    spread_of = yield_bench.sigmas(cores, resistors)
    assert spread_of["offset_v"] == pytest.approx(np.sqrt(2) * 1e-3)
    assert spread_of["eps_i"] == pytest.approx(np.sqrt(2) * 1e-3)
    assert spread_of["rn_ohm"] == pytest.approx(np.sqrt(2) * 3e-3)
    # the master scaled by 0.2 % in one sample of two: sigma sqrt(2) * 0.1 % of every ratio
    for name in ["cm0_f"] + [f"cm_bit{b}_f" for b in range(5)]:
        assert spread_of[name] == pytest.approx(np.sqrt(2) * 1e-3, rel=2e-3)


def test_draws_follow_their_sigmas():
    params = {"offset_v": 1e-3, "eps_i": 0.0, "rn_ohm": 33e3, "cm0_f": 3e-12}
    params.update({f"cm_bit{b}_f": 1e-13 * 2 ** b for b in range(5)})
    sigma = {"offset_v": 5e-4, "eps_i": 2e-3, "rn_ohm": 2e-3, "cm0_f": 1e-3}
    sigma.update({f"cm_bit{b}_f": 1e-3 for b in range(5)})
    names, rows = yield_bench.draws(params, sigma, 4000, 1)
    table = np.array(rows)
    assert names[:3] == ["offset_v", "eps_i", "rn_ohm"]
    assert np.mean(table[:, 0]) == pytest.approx(1e-3, abs=5e-5)
    assert np.std(table[:, 0]) == pytest.approx(5e-4, rel=0.05)
    assert np.std(table[:, 2]) / 33e3 == pytest.approx(2e-3, rel=0.05)
    assert np.mean(table[:, 8]) == pytest.approx(1.6e-12, rel=1e-3)
    assert yield_bench.draws(params, sigma, 5, 1)[1] == yield_bench.draws(params, sigma, 5, 1)[1]


def test_drawn_header_draws_what_has_a_twin(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n.LIB dio_tt\n.ENDL dio_tt\n")
    header = f".lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1\n.temp 27\n"
    drawn = model.drawn_header(header, 1003).splitlines()
    assert drawn == [f".lib {library} mos_tt_mismatch", f".lib {library} dio_tt", ".temp 27", ".option seed=1003"]
    with pytest.raises(frontend.BenchError):
        model.drawn_header(f".lib {library} dio_tt\n", 1003)
    with pytest.raises(frontend.BenchError):
        model.drawn_header(f".lib {tmp_path / 'absent.lib'} mos_tt\n", 1003)
