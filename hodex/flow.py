"""Figures of the sequencer's run through the stock OpenROAD flow, read from the flow's own metrics and reports.

route_violations counts the detailed router's DRC errors and the nets that break the antenna rule; the slacks are
the flow's final worst setup and hold slack over its corners. They must agree with each corner's own slack, the
final constraints must keep the project's clock and derate, and the routed netlist must hold at most 300 cells
with logic and every delay cell of the code's clear that the RTL asks for, or no figure is given.
"""

import json
import math
import re
import sys
from pathlib import Path

STAGES = Path("sky130hd/hodex_seq/base")
SDC = Path(__file__).resolve().parent.parent / "logic/flow/hodex_seq.sdc"
CORNERS = ("slow", "fast")
AGREE_NS = 0.001


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise FlowError(f"{path}: {err}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {key}")
    return value


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {key} = {value} is not a count")
    return int(value)


CORNER_LINE = re.compile(r"(\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")


def read_corners(path):
    """Each corner's worst setup and hold slack, from the flow's 6_corners.rpt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise FlowError(f"{path}: {err}") from None
    corners = {}
    for line in lines:
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: unread line {line!r}")
        name = match.group(1)
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"{path}: unread line {line!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)) or name in corners:
            raise FlowError(f"{path}: unread line {line!r}")
        corners[name] = (setup, hold)
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(corners)}, not {sorted(CORNERS)}")
    return corners


CLOCK = re.compile(r"create_clock\s.*?-period\s+(\S+)(?:\s+-waveform\s+\{\s*(\S+)\s+(\S+)\s*\})?")


def clock_of(text, path):
    """Period and rise and fall times of the one clock that an SDC creates."""
    clocks = CLOCK.findall(text)
    if len(clocks) != 1:
        raise FlowError(f"{path}: {len(clocks)} create_clock lines, not 1")
    period, rise, fall = clocks[0]
    try:
        period = float(period)
        edges = (float(rise), float(fall)) if rise else (0.0, period / 2)
    except ValueError:
        raise FlowError(f"{path}: unread clock {clocks[0]}") from None
    return period, *edges


DERATE = re.compile(r"set_timing_derate\s+-(early|late)\s+(\S+)")


def derates_of(text, path):
    """{early: factor, late: factor} of an SDC's set_timing_derate lines; both must be there, once each."""
    found = {}
    for kind, value in DERATE.findall(text):
        try:
            factor = float(value)
        except ValueError:
            raise FlowError(f"{path}: unread derate {value!r}") from None
        if kind in found:
            raise FlowError(f"{path}: two {kind} derates")
        found[kind] = factor
    if sorted(found) != ["early", "late"]:
        raise FlowError(f"{path}: derates {sorted(found)}, not early and late")
    return found


MAX_CELLS = 300
RTL = Path(__file__).resolve().parent.parent / "rtl/hodex_seq.sv"
CLEAR_DELAYS = re.compile(r"localparam\s+int\s+CLEAR_DELAYS\s*=\s*(\d+)\s*;")
DELAY_CELL = re.compile(r"^\s*sky130_fd_sc_hd__dlygate4sd3_1\s+\S*u_delay\S*\s*\(", re.M)


def clear_delays(rtl_text, path):
    """The number of delay cells in the code's clear, from the RTL."""
    found = CLEAR_DELAYS.findall(rtl_text)
    if len(found) != 1:
        raise FlowError(f"{path}: no single CLEAR_DELAYS")
    return int(found[0])
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.M)
NO_LOGIC = re.compile(r"__(tap|fill|decap)")


def logic_cells(text):
    """Cell instances of a routed netlist, tap, fill and decap cells left out."""
    return [cell for cell in INSTANCE.findall(text) if not NO_LOGIC.search(cell)]


def flow_figures(work, sdc=SDC, rtl=RTL):
    work = Path(work)
    logs, reports = work / "logs" / STAGES, work / "reports" / STAGES
    route_json, final_json = logs / "5_2_route.json", logs / "6_report.json"
    route, final = read_metrics(route_json), read_metrics(final_json)
    violations = count(route, "detailedroute__route__drc_errors", route_json) + count(
        route, "detailedroute__antenna__violating__nets", route_json
    )
    setup = metric(final, "finish__timing__setup__ws", final_json)
    hold = metric(final, "finish__timing__hold__ws", final_json)

    corners = read_corners(reports / "6_corners.rpt")
    worst_setup = min(s for s, _ in corners.values())
    worst_hold = min(h for _, h in corners.values())
    if abs(worst_setup - setup) > AGREE_NS or abs(worst_hold - hold) > AGREE_NS:
        raise FlowError(
            f"final metrics (setup {setup}, hold {hold}) are not the worst of the corners "
            f"(setup {worst_setup}, hold {worst_hold})"
        )

    final_sdc = work / "results" / STAGES / "6_final.sdc"
    try:
        wanted, timed = clock_of(Path(sdc).read_text(), sdc), clock_of(final_sdc.read_text(), final_sdc)
    except OSError as err:
        raise FlowError(str(err)) from None
    if any(abs(a - b) > 1e-4 for a, b in zip(wanted, timed)):
        raise FlowError(f"{final_sdc}: clock {timed} (period, rise, fall), not {wanted} as in {sdc}")
    wanted, timed = derates_of(Path(sdc).read_text(), sdc), derates_of(final_sdc.read_text(), final_sdc)
    if any(abs(wanted[kind] - timed[kind]) > 1e-4 for kind in wanted):
        raise FlowError(f"{final_sdc}: derates {timed}, not {wanted} as in {sdc}")

    final_v = work / "results" / STAGES / "6_final.v"
    try:
        cells = logic_cells(final_v.read_text())
    except OSError as err:
        raise FlowError(str(err)) from None
    if not cells or len(cells) > MAX_CELLS:
        raise FlowError(f"{final_v}: {len(cells)} cells with logic, not 1 to {MAX_CELLS}")
    wanted = clear_delays(Path(rtl).read_text(), rtl)
    kept = len(DELAY_CELL.findall(final_v.read_text()))
    if kept != wanted:
        raise FlowError(f"{final_v}: {kept} delay cells in the code's clear, not {wanted} as in {rtl}")

    figures = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    return figures, corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hodex.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures, corners = flow_figures(argv[0])
    except FlowError as err:
        print(f"flow figures: {err}", file=sys.stderr)
        return 1
    for name, (setup, hold) in corners.items():
        print(f"corner {name}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
