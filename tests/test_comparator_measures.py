"""Known answers for the offset and decide benches' own measurements, on a behavioural comparator."""
import pytest

from deckrun import run_deck

FRONT = {"benches/comparator_front.spice": "tests/cases/comparator_standin.spice"}
SUPPLY = {"vdd": 1.8, "dvdd": 1.8}
STEP = 6e-3 / 2**7 * 1e3  # the search's last interval, mV
T_NS = 1e9 / 32e6


def standin(**values):
    return SUPPLY | values


def test_offset_search_finds_both_trip_points(tmp_path):
    # trip 0.9 mV after Q low, 1.1 mV after Q high
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="1m", sv_hyst="0.2m"))
    assert run.figures["vos_mv"] == [pytest.approx(1.1, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.2, abs=STEP)]
    assert run.figures["vcm_v"] == [pytest.approx(0.8, abs=1e-6)]


def test_offset_keeps_the_larger_magnitude_and_the_sign(tmp_path):
    # trip -0.7 mV after Q low, -0.3 mV after Q high
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="-0.5m", sv_hyst="0.4m"))
    assert run.figures["vos_mv"] == [pytest.approx(-0.7, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.4, abs=STEP)]


def test_offset_out_of_range_gives_no_value(tmp_path):
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="3.5m", sv_hyst=0))
    assert "vos_mv" not in run.figures
    assert "hysteresis_mv" not in run.figures


def test_decide_times_both_signs_from_the_dac_edge(tmp_path):
    # strobe at duty x T after the DAC edge, then the stand-in's 2 ns and its output edge
    run = run_deck("benches/decide.sp", FRONT, tmp_path, standin(sv_os="1m", sv_hyst="0.2m", sv_gain=200))
    expected = 0.5 * T_NS + 2.0 + 0.2
    assert run.figures["t_dec_ns"] == [pytest.approx(expected, abs=0.15)] * 2
    assert run.figures["trip_low_mv"] == [pytest.approx(0.9, abs=STEP / 2)]
    assert run.figures["trip_high_mv"] == [pytest.approx(1.1, abs=STEP / 2)]
    assert run.figures["chain_gain"] == [pytest.approx(200, rel=0.01)]
    assert run.figures["alpha_top"] == [pytest.approx(0.95, rel=0.01)]


def test_decide_change_after_the_trial_gives_no_time(tmp_path):
    # Q changes 17 ns after the strobe: past the trial's end, before the search reads it
    run = run_deck("benches/decide.sp", FRONT, tmp_path, standin(sv_delay="17n"))
    assert "t_dec_ns" not in run.figures
    assert run.figures["trip_low_mv"] == [pytest.approx(0.9, abs=STEP / 2)]


def test_decide_one_sign_late_gives_no_time(tmp_path):
    # Q rises 17 ns after the strobe (2 + 15) and falls on time: the + sign run does not decide within its trial
    run = run_deck("benches/decide.sp", FRONT, tmp_path, standin(sv_rise="15n"))
    assert "t_dec_ns" not in run.figures
    assert run.figures["trip_low_mv"] == [pytest.approx(0.9, abs=STEP / 2)]
