"""The convert bench: its clock settings, the excursion, the agreement, and what it prints from a run."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hodex import blocks, convert_bench
from hodex.codes import CodeError, PolarityError, ideal_code
from hodex.raw import RawFileError

CASES = Path(__file__).parent / "cases"

# AVDD ramps to 1.8 V by 100 ns, PD falls at 100 ns; TOPN 0.3 V over AVDD at the start, TOPP 50 mV over it at
# 1 us, GN 120 mV under ground at 2 us
EXCURSION_SOURCES = """vavdd avdd 0 pwl(0 0 100n 1.8)
vtopp topp 0 pwl(0 0 100n 0.8 1u 0.8 1.01u 1.85 1.02u 0.8)
vtopn topn 0 pwl(0 0.3 100n 0.8)
vgp gp 0 pwl(0 0 100n 1.2)
vgn gn 0 pwl(0 0 100n 1.2 2u 1.2 2.01u -0.12 2.02u 1.2)
"""
WRITE = "write out.raw done top vinp vinn dvdd pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9"


def simulate(case, folder, sources=EXCURSION_SOURCES, traces=" avdd topp topn gp gn"):
    """A converter-pin case with the excursion nodes added, run by ngspice; its raw file."""
    text = (CASES / case).read_text()
    assert WRITE in text
    text = text.replace(".control\n", sources + ".control\n").replace(WRITE, WRITE + traces)
    (folder / case).write_text(text)
    subprocess.run(["ngspice", "-b", case], cwd=folder, check=True, capture_output=True)
    return folder / "out.raw"


def ramp(values):
    time = np.linspace(0.0, 1e-6, len(values))
    return {"time": time, "avdd": np.full(len(values), 1.8),
            **{node: np.full(len(values), 0.9) for node in convert_bench.EXCURSION_NODES}}


def test_clock_from_signoff():
    assert convert_bench.clock({}) == {"fclk": 32e6, "duty": 0.5}
    assert convert_bench.clock({"SIGNOFF_FCLK": "40000000.0"}) == {"fclk": 40e6, "duty": 0.5}
    assert convert_bench.clock({"SIGNOFF_DUTY": "0.45", "SIGNOFF_FCLK": "3.2e7"}) == {"fclk": 32e6, "duty": 0.45}
    assert convert_bench.at_base(convert_bench.clock({"SIGNOFF_FCLK": "32000000.0", "SIGNOFF_DUTY": "0.5"}))
    assert not convert_bench.at_base(convert_bench.clock({"SIGNOFF_FCLK": "40000000.0"}))
    assert not convert_bench.at_base(convert_bench.clock({"SIGNOFF_DUTY": "0.55"}))
    with pytest.raises(blocks.SimulationError):
        convert_bench.clock({"SIGNOFF_FCLK": "32 MHz"})
    with pytest.raises(blocks.SimulationError):
        convert_bench.clock({"SIGNOFF_DUTY": "55"})


def test_inner_nets_of_the_extraction():
    deck = "+ v(xadc.topp) v(xadc.xcmp.x1.gp) v(xadc.xcmp.x1.gn)\nlet gp = v(xadc.xcmp.x1.gp)\n"
    assert convert_bench.flat_body(deck, flat=False) == deck
    assert convert_bench.flat_body(deck, flat=True) == ("+ v(xadc.topp) v(xadc.xcmp.x1_gp) v(xadc.xcmp.x1_gn)\n"
                                                        "let gp = v(xadc.xcmp.x1_gp)\n")
    deck_text = (blocks.ROOT / convert_bench.DECK).read_text()
    flat = convert_bench.flat_body(deck_text, flat=True)
    assert "xadc.xcmp.x1_gp" in flat and "xadc.xcmp.x1_gn" in flat and "xcmp.x1." not in flat


def test_excursion_known_answer():
    traces = ramp([0.9] * 11)
    assert convert_bench.excursion(traces) == (0.0, "topp", 0.0)
    traces["topn"][3] = 1.85
    traces["gp"][7] = -0.2
    worst, node, when = convert_bench.excursion(traces)
    assert worst == pytest.approx(0.2) and node == "gp" and when == pytest.approx(0.7e-6)


def test_excursion_follows_avdd():
    # 1.0 V is outside while AVDD is still at 0.9 V, and inside once it is at 1.8 V
    traces = ramp([0.9] * 5)
    traces["avdd"] = np.array([0.0, 0.9, 1.8, 1.8, 1.8])
    for node in convert_bench.EXCURSION_NODES:
        traces[node] = 0.5 * traces["avdd"]
    traces["topp"] = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    assert convert_bench.excursion(traces)[:2] == (pytest.approx(0.1), "topp")


def test_excursion_worst_in_both_orders():
    for first, second in (("topp", "gn"), ("gn", "topp")):
        traces = ramp([0.9] * 5)
        traces[first][1] = 1.9    # 0.1 V over AVDD
        traces[second][3] = -0.3  # 0.3 V under AVSS
        assert convert_bench.excursion(traces)[:2] == (pytest.approx(0.3), second)
        traces[second][3] = -0.05
        assert convert_bench.excursion(traces)[:2] == (pytest.approx(0.1), first)


def test_excursion_from_a_start_time():
    traces = ramp([0.9] * 11)
    traces["topn"][2] = 1.95   # 0.15 V over AVDD at 0.2 us
    traces["gp"][6] = 1.85     # 0.05 V at 0.6 us
    assert convert_bench.excursion(traces)[:2] == (pytest.approx(0.15), "topn")
    worst, node, when = convert_bench.excursion(traces, start=0.25e-6)
    assert (worst, node, when) == (pytest.approx(0.05), "gp", pytest.approx(0.6e-6))
    assert convert_bench.excursion(traces, start=0.65e-6) == (0.0, "topp", 0.65e-6)
    with pytest.raises(CodeError, match="ends before"):
        convert_bench.excursion(traces, start=2e-6)


def test_excursion_of_garbled_traces_fails():
    traces = ramp([0.9] * 5)
    traces["gn"][2] = np.nan
    with pytest.raises(CodeError, match="gn"):
        convert_bench.excursion(traces)
    del traces["gn"]
    with pytest.raises(KeyError):
        convert_bench.excursion(traces)


def test_agreement_is_the_largest_difference_either_way():
    assert convert_bench.agreement([5, 153, 341], [5, 154, 341]) == 1
    assert convert_bench.agreement([5, 154, 341], [5, 153, 341]) == 1
    assert convert_bench.agreement([5, 153, 341], [7, 153, 340]) == 2
    assert convert_bench.agreement([7, 153, 340], [5, 153, 341]) == 2
    assert convert_bench.agreement([4, 153], np.array([4, 153])) == 0
    with pytest.raises(CodeError):
        convert_bench.agreement([5, 153], [5, 153, 341])
    with pytest.raises(CodeError):
        convert_bench.agreement([], [])


def test_run_read_from_its_raw_file(tmp_path):
    rows, errors, whole, released = convert_bench.read_run(simulate("convert_known.sp", tmp_path))
    assert errors == [-2, 0, 3, 1, 0, -1, 2, 0]
    assert [code for _, _, code in rows][5] == 639
    assert whole == (pytest.approx(0.3, abs=1e-6), "topn", 0.0)
    worst, node, when = released
    assert worst == pytest.approx(0.12, abs=1e-6) and node == "gn" and when == pytest.approx(2.01e-6, abs=1e-9)


def test_swapped_run_fails(tmp_path):
    with pytest.raises(PolarityError):
        convert_bench.read_run(simulate("convert_swapped.sp", tmp_path))


def test_run_without_excursion_nodes_fails(tmp_path):
    raw = simulate("convert_known.sp", tmp_path, sources="", traces="")
    with pytest.raises(RawFileError, match="avdd"):
        convert_bench.read_run(raw)


def test_missing_or_cut_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        convert_bench.read_run(tmp_path / "convert.raw")
    whole = simulate("convert_known.sp", tmp_path).read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[: len(whole) // 2])
    with pytest.raises((RawFileError, CodeError)):
        convert_bench.read_run(tmp_path / "cut.raw")


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A signoff folder whose convert run is the known case, and whose model gives each code plus a shift."""
    raw = simulate("convert_known.sp", tmp_path)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt hodex_comparator A B\nX1 x1_gn A cap\n.ends\n")
    values = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    state = {"figures": {"p_active_mw": 0.606, "convert_done": 1.0}, "shift": np.array([0, 0, -1, 0, 0, 0, 0, 1]),
             "fits": 0, "params": None}

    def run(body, corner, name, done, params=None, extra="", minutes=20):
        assert Path(body).read_text().count("xadc.xcmp.x1_gp") == 2
        shutil.copy(raw, corner.folder / "convert.raw")
        state["params"] = params
        return dict(state["figures"])

    def fitted(corner):
        state["fits"] += 1
        return "fitted"

    def model_codes(fitted_model, vdiffs):
        assert fitted_model == "fitted"
        return np.array([ideal_code(vdiff) for vdiff in vdiffs]) + state["shift"]

    monkeypatch.setattr(convert_bench.blocks, "run", run)
    monkeypatch.setattr(convert_bench.fit, "fit", fitted)
    monkeypatch.setattr(convert_bench, "model_codes", model_codes)
    return state


def test_bench_prints_every_figure(signoff_run, capsys):
    assert convert_bench.main() == 0
    out = capsys.readouterr().out
    assert out.count("code = ") == 8
    assert "err_max_lsb = 3\n" in out
    assert "p_active_mw = 0.606\n" in out
    # judged from PD release on; the supply ramp's 0.3 V is printed beside it
    assert "excursion_v = 0.12\n" in out
    assert "largest excursion from PD release on gn at 2.0100 us; over the whole run with the supply ramp, 0.3 V on topn" in out
    # the known case's errors are -2 0 3 1 0 -1 2 0 against the ideal codes, the model's 0 0 -1 0 0 0 0 +1
    assert "agree_lsb = 4\n" in out
    assert signoff_run["fits"] == 1
    assert signoff_run["params"] == {"fclk": 32e6, "duty": 0.5}


def test_bench_fits_the_model_only_at_the_base_clock(signoff_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "40000000.0")
    assert convert_bench.main() == 0
    out = capsys.readouterr().out
    assert "err_max_lsb = 3\n" in out and "agree_lsb =" not in out
    assert signoff_run["fits"] == 0
    assert signoff_run["params"] == {"fclk": 40e6, "duty": 0.5}


def test_bench_without_power_fails(signoff_run, capsys):
    del signoff_run["figures"]["p_active_mw"]
    assert convert_bench.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "p_active_mw" in captured.err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert convert_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
