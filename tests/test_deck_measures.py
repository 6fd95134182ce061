"""Known answers for measurements that the benches make themselves, each on the deck's own control text."""
import pytest

from deckrun import run_control


def test_pd_sums_pin_current_magnitudes(tmp_path):
    run = run_control("benches/pd.sp", "tests/cases/pd_standin.spice", tmp_path)
    # 0.4 uA on AVDD over the last 1 us, +1.5 and -1.5 uA on VREFP and VREFN; a signed sum gives 0.4
    assert run.figures["i_pd_ua"] == [pytest.approx(3.4, rel=0.01)]


def test_startup_time_after_each_release(tmp_path):
    run = run_control("benches/startup.sp", "tests/cases/startup_standin.spice", tmp_path)
    # within 5 % of 20 uA from 290 ns after the first release and 580 ns after the second
    assert run.figures["t_start_ns"] == [pytest.approx(290, abs=3), pytest.approx(580, abs=3)]
    assert run.figures["i_unit_ua"] == [pytest.approx(20, rel=1e-3)]
    assert run.figures["i_bias_ua"] == [pytest.approx(40, rel=1e-3)]
    assert run.figures["i_pd_bias_ua"] == [pytest.approx(0.1, rel=0.01)]


def test_startup_that_never_starts_prints_no_time(tmp_path):
    run = run_control("benches/startup.sp", "tests/cases/startup_dead.spice", tmp_path)
    assert run.figures["i_unit_ua"] == [pytest.approx(20, rel=1e-3)]
    assert "t_start_ns" not in run.figures
