import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import offset_stats  # noqa: E402


def write_log(run, folder, **figures):
    path = run / "spec" / "dc_offset" / folder
    path.mkdir(parents=True)
    lines = ["Circuit: daybreak untrimmed dc offset", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.6e}" for name, value in figures.items()]
    (path / "run.log").write_text("\n".join(lines) + "\n")


def test_mean_and_sigma_over_the_samples(tmp_path, capsys):
    write_log(tmp_path, "tt", vout_offset_mv=4.0, input_offset_mv=0.4)
    for sample, value in enumerate((1.0, 2.0, 3.0, 6.0), 1):
        write_log(tmp_path, f"tt_sample_{sample}", vout_offset_mv=value, input_offset_mv=value / 10)

    corners = offset_stats.collect(tmp_path, "dc_offset", "vout_offset_mv")
    assert corners["tt"]["nominal"] == 4.0
    mean, sigma = offset_stats.summary(list(corners["tt"]["samples"].values()))
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.160247, rel=1e-6)

    offset_stats.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "vout_offset_mv at tt: 4 samples, mean +3.0000, sigma 2.1602 (without mismatch +4.0000)" in out
    assert "input_offset_mv at tt: 4 samples, mean +0.3000, sigma 0.2160" in out


def test_corner_names_with_underscores_keep_their_samples_apart(tmp_path):
    write_log(tmp_path, "ss_cold_sample_1", vout_offset_mv=1.0)
    write_log(tmp_path, "ss_cold_sample_2", vout_offset_mv=2.0)
    corners = offset_stats.collect(tmp_path, "dc_offset", "vout_offset_mv")
    assert list(corners) == ["ss_cold"]
    assert corners["ss_cold"]["samples"] == {1: 1.0, 2: 2.0}


def test_a_log_without_the_figure_fails(tmp_path):
    write_log(tmp_path, "tt_sample_1", input_offset_mv=0.1)
    with pytest.raises(SystemExit):
        offset_stats.main([str(tmp_path)])
