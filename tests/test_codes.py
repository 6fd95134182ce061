import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hodex.codes import (CodeError, PolarityError, check_conversion_period, codes_on_done, ideal_code,
                         worst_error)
from hodex.post import convert_figures, main, wake_time, TRACES
from hodex.raw import RawFileError, read_traces

CASES = Path(__file__).parent / "cases"
INPUTS = [-0.990, -0.700, -0.333, -0.0049, 0.0029, 0.250, 0.666, 0.985]


def simulate(case, folder):
    shutil.copy(CASES / case, folder / case)
    subprocess.run(["ngspice", "-b", case], cwd=folder, check=True, capture_output=True)
    return folder / "out.raw"


@pytest.fixture(scope="module")
def known_raw(tmp_path_factory):
    return simulate("convert_known.sp", tmp_path_factory.mktemp("known"))


def test_ideal_codes():
    assert ideal_code(0.0) == 512
    assert ideal_code(-1.0) == 0
    assert ideal_code(0.99999) == 1023
    assert ideal_code(1.5) == 1023
    assert ideal_code(0.25) == 640
    assert ideal_code(-0.0049) == 509


def test_known_codes(known_raw):
    traces = read_traces(known_raw, TRACES)
    rows, errors = convert_figures(traces, count=8)
    assert errors == [-2, 0, 3, 1, 0, -1, 2, 0]
    assert [round(vdiff, 4) for _, vdiff, _ in rows] == INPUTS
    assert [code for _, _, code in rows][5] == 639
    # first DONE ends the first conversion: 200 ns + 500 ns
    assert rows[0][0] == pytest.approx(700e-9, abs=1e-9)


def test_codes_read_at_the_edge_would_be_stale(known_raw):
    traces = read_traces(known_raw, TRACES)
    codes = [code for _, code in codes_on_done(traces, 1.8)]
    time = traces["time"]
    at_edge = []
    for rise, _ in codes_on_done(traces, 1.8):
        bits = [np.interp(rise, time, traces[f"dout{bit}"]) > 0.9 for bit in range(10)]
        at_edge.append(sum(int(b) << i for i, b in enumerate(bits)))
    assert at_edge[1:] == codes[:-1]


def test_post_prints_figures(known_raw, capsys):
    assert main(["post", "convert", str(known_raw)]) == 0
    out = capsys.readouterr().out
    assert "err_max_lsb = 3" in out
    assert out.count("code = ") == 8


def test_swapped_polarity_is_an_error(tmp_path, capsys):
    raw = simulate("convert_swapped.sp", tmp_path)
    with pytest.raises(PolarityError):
        convert_figures(read_traces(raw, TRACES), count=8)
    assert main(["post", "convert", str(raw)]) == 1
    assert "err_max_lsb" not in capsys.readouterr().out


def test_missing_raw_fails(tmp_path, capsys):
    with pytest.raises(RawFileError):
        read_traces(tmp_path / "none.raw", TRACES)
    assert main(["post", "convert", str(tmp_path / "none.raw")]) == 1
    assert "=" not in capsys.readouterr().out


def test_truncated_raw_fails(known_raw, tmp_path):
    data = known_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        read_traces(cut, TRACES)


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Variables: x\n")
    with pytest.raises(RawFileError):
        read_traces(garbled, TRACES)


def test_too_few_codes_fail(known_raw):
    traces = read_traces(known_raw, TRACES)
    with pytest.raises(CodeError):
        convert_figures(traces, count=9)


def test_mid_level_bit_is_an_error(known_raw):
    traces = read_traces(known_raw, TRACES)
    traces["dout3"] = np.full_like(traces["dout3"], 0.9)
    with pytest.raises(CodeError):
        codes_on_done(traces, 1.8)


def test_worst_error_in_both_orders():
    assert worst_error([0.0, 0.25], [510, 641]) == (2, 0.0)
    assert worst_error([0.25, 0.0], [641, 510]) == (2, 0.0)
    assert worst_error([0.0, 0.25], [513, 636]) == (4, 0.25)
    assert worst_error([0.25, 0.0], [636, 513]) == (4, 0.25)


def test_wake_time(tmp_path):
    raw = simulate("wake_known.sp", tmp_path)
    t_wake, rows = wake_time(read_traces(raw, TRACES))
    # bad code at the second conversion's end, good from the third: 1.7 us - 0.1 us release
    assert t_wake == pytest.approx(1.6e-6, abs=2e-9)
    assert len(rows) == 4


def test_negative_worst_error(tmp_path, capsys):
    raw = simulate("convert_negative.sp", tmp_path)
    rows, errors = convert_figures(read_traces(raw, TRACES), count=8)
    assert errors == [1, 0, -3, 2, 0, -1, 1, 0]
    worst, where = worst_error([vdiff for _, vdiff, _ in rows], [code for _, _, code in rows])
    assert worst == 3
    assert where == pytest.approx(-0.333, abs=1e-4)
    assert main(["post", "convert", str(raw)]) == 0
    assert "err_max_lsb = 3\n" in capsys.readouterr().out


# wake cases: release at 0.1 us, conversion k (from 0) ends with DONE at 0.2 us + (k + 1) x 0.5 us

def test_wake_codes_3_lsb_off_are_good(tmp_path):
    raw = simulate("wake_3lsb.sp", tmp_path)
    t_wake, rows = wake_time(read_traces(raw, TRACES))
    # +3 and -3 LSB codes after a bad one: good from the third conversion
    assert t_wake == pytest.approx(1.6e-6, abs=2e-9)
    assert len(rows) == 3


def test_wake_code_4_lsb_off_is_bad(tmp_path):
    raw = simulate("wake_4lsb.sp", tmp_path)
    t_wake, _ = wake_time(read_traces(raw, TRACES))
    # -4 LSB at the third conversion: good from the fourth
    assert t_wake == pytest.approx(2.1e-6, abs=2e-9)


def test_wake_bad_last_code_fails(tmp_path, capsys):
    raw = simulate("wake_last_bad.sp", tmp_path)
    with pytest.raises(CodeError, match="last code"):
        wake_time(read_traces(raw, TRACES))
    assert main(["post", "wake", str(raw)]) == 1
    assert "t_wake_us" not in capsys.readouterr().out


def test_wake_single_good_code_fails(tmp_path, capsys):
    raw = simulate("wake_one_good.sp", tmp_path)
    with pytest.raises(CodeError, match="fewer than two good codes"):
        wake_time(read_traces(raw, TRACES))
    assert main(["post", "wake", str(raw)]) == 1
    assert "t_wake_us" not in capsys.readouterr().out


def test_conversion_a_clock_short_fails():
    period = 500e-9
    done = [700e-9 + period * k for k in range(9)]
    check_conversion_period(done)
    for short in (1, 4, 8):
        shifted = [t - (period / 16 if k >= short else 0) for k, t in enumerate(done)]
        with pytest.raises(CodeError, match="15.00 clocks"):
            check_conversion_period(shifted)
    longer = [t + (period / 16 if k >= 3 else 0) for k, t in enumerate(done)]
    with pytest.raises(CodeError, match="17.00 clocks"):
        check_conversion_period(longer)
    # a quarter clock of jitter is no missed clock
    check_conversion_period([t + (period / 64 if k % 2 else 0) for k, t in enumerate(done)])


def test_known_codes_come_every_conversion(known_raw):
    traces = read_traces(known_raw, TRACES)
    check_conversion_period([rise for rise, _ in codes_on_done(traces, 1.8)])
