import shutil
from pathlib import Path

import pytest

from hodex import flow, logic
from hodex.flow import FlowError, flow_figures
from hodex.logic import LogError, logic_figures

CASES = Path(__file__).parent / "cases"
STAGES = Path("sky130hd/hodex_seq/base")


# bench and reset logs


def test_logic_sums_each_figure(tmp_path):
    other = tmp_path / "bench_gates.log"
    other.write_text("codes checked 1025\nfailures = 5\n")
    figures = logic_figures(
        {"failures": [CASES / "logic_bench.log", other], "unknown_outputs": [CASES / "logic_reset.log"]}
    )
    assert figures["failures"][0] == 7
    assert figures["unknown_outputs"][0] == 3


def test_logic_prints_figures(tmp_path, capsys):
    clean = tmp_path / "clean.log"
    clean.write_text("failures = 0\n")
    argv = ["--failures", str(clean), str(CASES / "logic_bench.log")]
    argv += ["--unknown_outputs", str(CASES / "logic_reset.log")]
    assert logic.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["failures = 2", "unknown_outputs = 3"]


@pytest.mark.parametrize(
    "text",
    [
        "",                                   # truncated before the figure
        "void: outputs known before power-up\n",
        "failures = 0\nfailures = 0\n",       # printed twice
        "failures = x\n",
        "failures = -1\n",
        "failures = 0.5\n",
    ],
)
def test_logic_garbled_log_gives_no_figure(tmp_path, capsys, text):
    bad = tmp_path / "bad.log"
    bad.write_text(text)
    with pytest.raises(LogError):
        logic_figures({"failures": [CASES / "logic_bench.log", bad]})
    argv = ["--failures", str(bad), "--unknown_outputs", str(CASES / "logic_reset.log")]
    assert logic.main(argv) == 1
    assert " = " not in capsys.readouterr().out


def test_logic_missing_log_or_figure(tmp_path, capsys):
    with pytest.raises(LogError):
        logic_figures({"failures": [tmp_path / "none.log"]})
    assert logic.main(["--failures", str(CASES / "logic_bench.log")]) == 1
    assert logic.main(["--failures", "--unknown_outputs", str(CASES / "logic_reset.log")]) == 1
    assert " = " not in capsys.readouterr().out


# flow reports


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "flow_known", tmp_path / "flow")
    return tmp_path / "flow"


def corners_file(work):
    return work / "reports" / STAGES / "6_corners.rpt"


def test_flow_known(work, capsys):
    figures, corners = flow_figures(work)
    # two router errors and one antenna net
    assert figures == {"route_violations": 3, "setup_slack_ns": 0.253918, "hold_slack_ns": -0.0123}
    assert corners == {"slow": (0.2539, 0.0909), "fast": (1.6006, -0.0123)}
    assert flow.main([str(work)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-3:] == ["route_violations = 3", "setup_slack_ns = 0.2539", "hold_slack_ns = -0.0123"]


def test_flow_corners_in_either_order(work):
    rpt = corners_file(work)
    rpt.write_text("".join(reversed(rpt.read_text().splitlines(keepends=True))))
    assert flow_figures(work)[0]["hold_slack_ns"] == -0.0123
    # the worst setup at fast and the worst hold at slow
    rpt.write_text(
        "slow setup_slack_ns 1.6006 hold_slack_ns -0.0123\nfast setup_slack_ns 0.2539 hold_slack_ns 0.0909\n"
    )
    figures, corners = flow_figures(work)
    assert figures["setup_slack_ns"] == 0.253918 and corners["fast"] == (0.2539, 0.0909)


def test_flow_metrics_must_be_the_worst_corner(work):
    # metrics that saw the slow corner alone
    rpt = corners_file(work)
    rpt.write_text("slow setup_slack_ns 0.2539 hold_slack_ns -0.0123\nfast setup_slack_ns 0.1000 hold_slack_ns 0.1\n")
    with pytest.raises(FlowError, match="not the worst"):
        flow_figures(work)


def test_flow_final_clock_must_keep_its_waveform(work):
    sdc = work / "results" / STAGES / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace(" -waveform {0.0000 11.2500}", ""))
    with pytest.raises(FlowError, match="clock"):
        flow_figures(work)


def test_flow_final_derate_must_be_the_projects(work):
    sdc = work / "results" / STAGES / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(FlowError, match="derates"):
        flow_figures(work)


def test_flow_needs_every_delay_cell_of_the_clear(work, tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("  localparam int CLEAR_DELAYS = 10;\n")
    assert flow_figures(work, rtl=rtl)[0]["route_violations"] == 3
    # a flow that took one of the chain's buffers out
    netlist = work / "results" / STAGES / "6_final.v"
    netlist.write_text(netlist.read_text().replace("\\g_clear_delay[9].u_delay", "buf9"))
    with pytest.raises(FlowError, match="9 delay cells"):
        flow_figures(work, rtl=rtl)
    rtl.write_text("  localparam int DELAYS = 10;\n")
    with pytest.raises(FlowError, match="CLEAR_DELAYS"):
        flow_figures(work, rtl=rtl)


def test_flow_counts_logic_cells_only(work):
    netlist = work / "results" / STAGES / "6_final.v"
    assert flow.logic_cells(netlist.read_text()) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfstp_1"] + [
        "sky130_fd_sc_hd__dlygate4sd3_1"] * 10
    # twelve cells and 289 inverters are one cell too many
    lines = netlist.read_text().splitlines()
    extra = [f" sky130_fd_sc_hd__inv_1 _x{k}_ (.A(pd), .Y(_0_));" for k in range(289)]
    netlist.write_text("\n".join(lines[:-1] + extra + lines[-1:]) + "\n")
    with pytest.raises(FlowError, match="301 cells"):
        flow_figures(work)


@pytest.mark.parametrize(
    "path, edit",
    [
        ("results/{}/6_final.sdc", lambda t: t.replace("set_timing_derate -early 0.9500\n", "")),
        ("results/{}/6_final.sdc", lambda t: t + "set_timing_derate -late 1.05\n"),
        ("results/{}/6_final.v", lambda t: ""),
        ("logs/{}/5_2_route.json", lambda t: t.replace('"detailedroute__antenna__violating__nets": 1,', "")),
        ("logs/{}/5_2_route.json", lambda t: t.replace('_drc_errors": 2,', '_drc_errors": 2.5,')),
        ("logs/{}/6_report.json", lambda t: t.replace("0.253918", '"0.253918"')),
        ("logs/{}/6_report.json", lambda t: t[: len(t) // 2]),
        ("reports/{}/6_corners.rpt", lambda t: t + "typical setup_slack_ns 1 hold_slack_ns 1\n"),
        ("reports/{}/6_corners.rpt", lambda t: t.splitlines()[0] + "\n"),
        ("reports/{}/6_corners.rpt", lambda t: t.replace("0.0909", "nan")),
        ("reports/{}/6_corners.rpt", lambda t: t.replace("hold_slack_ns", "hold")),
        ("results/{}/6_final.sdc", lambda t: t.replace("create_clock", "#")),
    ],
)
def test_flow_garbled_report_gives_no_figure(work, capsys, path, edit):
    target = work / path.format(STAGES)
    target.write_text(edit(target.read_text()))
    with pytest.raises(FlowError):
        flow_figures(work)
    assert flow.main([str(work)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize(
    "path",
    [
        "logs/{}/5_2_route.json",
        "logs/{}/6_report.json",
        "reports/{}/6_corners.rpt",
        "results/{}/6_final.sdc",
        "results/{}/6_final.v",
    ],
)
def test_flow_missing_report(work, path):
    (work / path.format(STAGES)).unlink()
    with pytest.raises(FlowError):
        flow_figures(work)
