# =============================================================================
# test_ratio.py  Tests of the ratio error, improvement and split factor
# =============================================================================

import pytest

from wastherm.ratio import improvement, main, ratio_error_pct
from wastherm import theta
from wastherm.theta import split_factor
from wastherm.waveform import MeasurementError


def test_ratio_error_both_signs():
    assert ratio_error_pct(201e-9, 200e-9) == pytest.approx(0.5)
    assert ratio_error_pct(199e-9, 200e-9) == pytest.approx(0.5)
    assert ratio_error_pct(404e-9, 200e-9, mirror_ratio=2.0) == pytest.approx(1.0)


def test_ratio_error_rejects_dead_branch():
    with pytest.raises(MeasurementError):
        ratio_error_pct(0.0, 200e-9)


def test_improvement_in_both_orders():
    assert improvement(0.17, 0.02) == pytest.approx(8.5)
    assert improvement(0.02, 0.17) == pytest.approx(0.02 / 0.17)


def test_improvement_rejects_zero_and_sign():
    with pytest.raises(MeasurementError):
        improvement(0.17, 0.0)
    with pytest.raises(MeasurementError):
        improvement(-0.17, 0.02)


def test_split_factor_equal_betas():
    # theta = 1/2 - 1/beta for M = b = 1
    assert split_factor(500, 500, 500) == pytest.approx(0.5 - 1 / 500)


def test_split_factor_follows_each_beta():
    # a larger beta_4 needs less diverted current, a larger beta_b more
    base = split_factor(580, 685, 630)
    assert split_factor(580, 685, 700) > base
    assert split_factor(580, 800, 630) < base
    assert 0.49 < base < 0.5


def test_split_factor_rejects_nonsense():
    with pytest.raises(MeasurementError):
        split_factor(0, 685, 630)


def test_command_reads_the_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ic_a = 2.0004e-07\nic_b = 2.0e-07\nic_a_theta0 = 1.9966e-07\nic_b_theta0 = 2.0e-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["error_pct"]) == pytest.approx(0.02)
    assert float(printed["improvement"]) == pytest.approx(8.5)


def test_command_fails_on_missing_probe(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("ic_a = 2.0e-07\nic_b = 2.0e-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


def test_theta_command_reads_the_betas(tmp_path, monkeypatch, capsys):
    # equal betas of 500 give theta = 1/2 - 1/500
    (tmp_path / "run.log").write_text("beta_a = 500\nbeta_b = 500\nbeta_4 = 500\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert theta.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["theta"]) == pytest.approx(0.498)


def test_theta_command_fails_on_garbled_beta(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("beta_a = 500\nbeta_b = nan-ish\nbeta_4 = 500\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert theta.main() == 1
