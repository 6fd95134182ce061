"""Known answers for the offset and decide benches' own measurements, on a behavioural comparator."""
import re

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


def test_offset_one_search_out_of_range_gives_no_value(tmp_path):
    # trip 2.85 mV after Q low, 3.05 mV after Q high: only one within the range
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="2.95m", sv_hyst="0.2m"))
    assert "vos_mv" not in run.figures
    assert "hysteresis_mv" not in run.figures


def measured_cycles(run):
    return int(re.search(r"(\d+) measured cycles", run.output).group(1))


def test_offset_in_four_cycles_where_the_latch_input_points_at_the_trip(tmp_path):
    # no latch offset: the warm-up cycles' latch inputs place both searches at their trip points
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="0.31m", sv_hyst="0.02m"))
    assert run.figures["vos_mv"] == [pytest.approx(0.32, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.02, abs=STEP)]
    assert measured_cycles(run) == 4


@pytest.mark.parametrize("lat, shift", [("15m", 15 / 190), ("-40m", -40 / 190), ("0.15", 150 / 190)])
def test_offset_latch_threshold_moves_the_trip_from_the_estimate(tmp_path, lat, shift):
    # the latch decides at sv_lat, not at 0: both trip points lie shift mV from where the latch input is 0
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="0.2m", sv_hyst="0.04m", sv_lat=lat))
    assert run.figures["vos_mv"] == [pytest.approx(0.22 + shift, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.04, abs=STEP)]


@pytest.mark.parametrize("os, vos", [("2.92m", 2.97), ("-2.92m", -2.97)])
def test_offset_finds_trip_points_near_the_range_ends(tmp_path, os, vos):
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os=os, sv_hyst="0.1m" if vos > 0 else "-0.1m"))
    assert run.figures["vos_mv"] == [pytest.approx(vos, abs=STEP / 2)]


def test_offset_finds_the_trip_where_the_latch_input_gives_only_its_sign(tmp_path):
    # the latch input limits at +-1 mV: no cycle's latch input places a trial, the searches halve
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="2.9m", sv_hyst="0.05m", sv_sat="1m"))
    assert run.figures["vos_mv"] == [pytest.approx(2.925, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.05, abs=STEP)]


def test_offset_finds_the_trip_where_the_latch_input_limits(tmp_path):
    # the latch input limits at +-20 mV, 0.1 mV from the trip: the warm-up cycles see only the limit
    run = run_deck("benches/offset.sp", FRONT, tmp_path, standin(sv_os="-2.2m", sv_hyst="0.03m", sv_sat="20m"))
    assert run.figures["vos_mv"] == [pytest.approx(-2.215, abs=STEP / 2)]
    assert run.figures["hysteresis_mv"] == [pytest.approx(0.03, abs=STEP)]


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


def test_decide_measured_cycles_follow_a_search_that_ends_on_b(tmp_path):
    # both searches end in four cycles, the last a B cycle: the measured cycles start on the next one
    run = run_deck("benches/decide.sp", FRONT, tmp_path, standin(sv_os="0.31m", sv_hyst="0.02m", sv_gain=200))
    assert measured_cycles(run) == 4
    assert run.figures["t_dec_ns"] == [pytest.approx(0.5 * T_NS + 2.0 + 0.2, abs=0.15)] * 2
    assert run.figures["trip_low_mv"] == [pytest.approx(0.30, abs=STEP / 2)]
    assert run.figures["trip_high_mv"] == [pytest.approx(0.32, abs=STEP / 2)]
    assert run.figures["chain_gain"] == [pytest.approx(200, rel=0.01)]
