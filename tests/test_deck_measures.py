"""Known answers for measurements that the benches make themselves, each on the deck's own control text."""
import pytest

from deckrun import ROOT, run_control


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


def test_pd_excursion_from_pd_rise_either_rail(tmp_path):
    run = run_control("benches/pd.sp", "tests/cases/pd_standin.spice", tmp_path)
    # TOPP 0.12 V below AVSS after PD's rise; a gate's 0.05 V above AVDD is smaller, and its 0.3 V before
    # PD's rise does not count
    assert run.figures["excursion_v"] == [pytest.approx(0.12, abs=2e-3)]


def test_pd_excursion_above_the_supply(tmp_path):
    standin = (tmp_path / "standin.spice")
    text = (ROOT / "tests/cases/pd_standin.spice").read_text()
    standin.write_text(text.replace("0.61u -0.12 0.65u -0.12", "0.61u 0.1 0.65u 0.1"))
    run = run_control("benches/pd.sp", standin, tmp_path)
    assert run.figures["excursion_v"] == [pytest.approx(0.05, abs=2e-3)]


def test_pd_no_excursion_reads_zero(tmp_path):
    standin = (tmp_path / "standin.spice")
    text = (ROOT / "tests/cases/pd_standin.spice").read_text()
    text = text.replace("0.61u -0.12 0.65u -0.12", "0.61u 0.1 0.65u 0.1").replace("0.71u 1.85 0.8u 1.85", "0.71u 1.7 0.8u 1.7")
    standin.write_text(text)
    run = run_control("benches/pd.sp", standin, tmp_path)
    assert run.figures["excursion_v"] == [0.0]
