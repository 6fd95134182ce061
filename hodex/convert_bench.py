"""Command bench convert: eight DC inputs on the converter, then the model with its noise off against its codes.

    python3 -m hodex.convert_bench
"""
import os
import re
import sys
import time

import numpy as np

from hodex import blocks, fit
from hodex.codes import CodeError, crossings, worst_error
from hodex.model import convert
from hodex.post import TRACES, convert_figures, supply_level
from hodex.raw import RawFileError, read_traces

INPUTS = 8
VCM_IN = 0.8
DECK = "benches/convert.sp"
BASE = {"fclk": 32e6, "duty": 0.5}
# TOPP, TOPN and stage 1's gates, against AVDD at the macro's pin; AVSS is the deck's ground
EXCURSION_NODES = ["topp", "topn", "gp", "gn"]
COMPARATOR_INNER = re.compile(r"\bxadc\.xcmp\.x([1-4])\.(\w+)")


def clock(environment):
    """fclk and duty from signoff's at-parameters, the base 32 MHz and 50 % where unset."""
    settings = {}
    for name, default in BASE.items():
        text = environment.get(f"SIGNOFF_{name.upper()}", "")
        try:
            settings[name] = float(text) if text else default
        except ValueError as error:
            raise blocks.SimulationError(f"SIGNOFF_{name.upper()}={text!r} is no number") from error
    if not 0 < settings["duty"] < 1 or settings["fclk"] <= 0:
        raise blocks.SimulationError(f"no clock at fclk {settings['fclk']:g} Hz, duty {settings['duty']:g}")
    return settings


def at_base(settings):
    return all(np.isclose(settings[name], value, rtol=1e-9, atol=0) for name, value in BASE.items())


def flat_body(text, flat):
    """The deck with the comparator's inner nets as the extraction names them (xadc.xcmp.x1_gp)."""
    return COMPARATOR_INNER.sub(r"xadc.xcmp.x\1_\2", text) if flat else text


def excursion(traces, nodes=EXCURSION_NODES, avss=0.0, start=0.0):
    """Largest max(0, v - AVDD, AVSS - v) of the nodes from start to the run's end, in volts, and the node and
    time."""
    worst, where, when = 0.0, nodes[0], max(start, float(traces["time"][0]))
    inside = traces["time"] >= start
    if not np.any(inside):
        raise CodeError(f"the run ends before {start * 1e6:.4f} us")
    for node in nodes:
        wave = traces[node][inside]
        outside = np.maximum(np.maximum(wave - traces["avdd"][inside], avss - wave), 0.0)
        if not np.all(np.isfinite(outside)):
            raise CodeError(f"{node} is not finite")
        index = int(np.argmax(outside))
        if outside[index] > worst:
            worst, where, when = float(outside[index]), node, float(traces["time"][inside][index])
    return worst, where, when


def release_time(traces):
    """PD's last fall, from the raw file."""
    releases = crossings(traces["time"], traces["pd"], supply_level(traces) / 2, rising=False)
    if len(releases) == 0:
        raise CodeError("PD is never released")
    return float(releases[-1])


def agreement(transistor_codes, model_codes):
    """Largest absolute code difference; both lists must hold the same number of codes."""
    if len(transistor_codes) != len(model_codes) or not len(model_codes):
        raise CodeError(f"{len(transistor_codes)} codes from the transistors, {len(model_codes)} from the model")
    return int(np.max(np.abs(np.asarray(transistor_codes) - np.asarray(model_codes))))


def read_run(raw):
    """The eight (DONE time, sampled VINP - VINN, code) rows, their errors, and the excursion over the whole run
    and from PD release, from the raw file."""
    traces = read_traces(raw, TRACES + ["avdd"] + EXCURSION_NODES)
    rows, errors = convert_figures(traces, count=INPUTS)
    return rows, errors, excursion(traces), excursion(traces, start=release_time(traces))


def model_codes(fitted, vdiffs):
    vdiffs = np.asarray(vdiffs, dtype=float)
    return convert(fitted.model, VCM_IN + vdiffs / 2, VCM_IN - vdiffs / 2, noise=False)


def main():
    start = time.time()
    try:
        corner = blocks.Corner.from_environment()
        settings = clock(os.environ)
        body = corner.folder / "convert_body.sp"
        flat = blocks.comparator_is_flat(corner.netlist.read_text())
        body.write_text(flat_body((blocks.ROOT / DECK).read_text(), flat))
        found = blocks.run(body, corner, "convert", "convert_done", params=settings, minutes=40)
        (power,) = blocks.need(found, ["p_active_mw"], "convert")
        rows, errors, ramp, (excursion_v, node, when) = read_run(corner.folder / "convert.raw")
        converted = time.time()
        vdiffs = [vdiff for _, vdiff, _ in rows]
        codes = [code for _, _, code in rows]
        worst, _ = worst_error(vdiffs, codes)
        modelled = None
        if at_base(settings):
            modelled = model_codes(fit.fit(corner), vdiffs)
            agree = agreement(codes, modelled)
    except (blocks.SimulationError, RawFileError, CodeError) as error:
        print(f"convert bench: {error}", file=sys.stderr)
        return 1

    print(f"convert at {corner.name}, fclk {settings['fclk'] / 1e6:g} MHz, duty {settings['duty']:g}")
    for index, ((done_time, vdiff, code), error) in enumerate(zip(rows, errors)):
        model = f", model {modelled[index]}" if modelled is not None else ""
        print(f"input {vdiff:+.4f} V: code {code}, error {error:+d} LSB{model}, DONE at {done_time * 1e6:.3f} us")
    for code in codes:
        print(f"code = {code}")
    print(f"err_max_lsb = {worst}")
    print(f"p_active_mw = {power:.6g}")
    # From PD release on: before it the references are up ahead of AVDD, the harder power-up order, and the
    # top plates rest at VREFN with AVDD still ramping. That part is printed, not judged.
    print(f"excursion_v = {excursion_v:.4g}")
    print(f"largest excursion from PD release on {node} at {when * 1e6:.4f} us; over the whole run with the "
          f"supply ramp, {ramp[0]:.4g} V on {ramp[1]} at {ramp[2] * 1e6:.4f} us")
    if modelled is not None:
        print(f"agree_lsb = {agree}")
        print(f"model fit {time.time() - converted:.0f} s")
    else:
        print("no model fit away from 32 MHz and 50 % duty")
    print(f"converter {converted - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
