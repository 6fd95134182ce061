"""The model's parameters at one corner, from the DAC and comparator simulations (benches/model_*.sp)."""
import re
from dataclasses import dataclass, replace

import numpy as np

from hodex import blocks
from hodex.model import BITS, DUMMY, Converter, Dac, Tracking, ktc_noise
from hodex.raw import RawFileError, read_traces

# P code and P dummy in each half window of model_dac.sp; window 0 is the rest at code 512 before t1.
# For each bit, A has the bit set and those below clear, and B = A - 1 has the dummy on VREFP: from A to B
# the top plate moves by (C_below + C_dummy - C_bit)/C_total, a few LSB at most. A large step would read the
# top plate's nonlinear parasitics as weight, but those drop out of the conversion, where every decision
# that matters is taken with the top plates back near VCM.
REST = 512


def bit_codes(bit):
    a = REST if bit == BITS - 1 else REST + 2**bit
    return [(a, 0), (a - 1, 1)]


SCHEDULE = [(REST, 0)] + [code for bit in range(BITS - 1, -1, -1) for code in bit_codes(bit)] + [(REST, 0)] * 3
BIT_WINDOWS = {bit: (2 * (BITS - 1 - bit) + 1, 2 * (BITS - 1 - bit) + 2) for bit in range(BITS)}
DUMMY_WINDOWS = (21, 20)  # rest, and the dummy alone on VREFP
CHARGE_WINDOWS = (21, 22, 23)  # rest, charge on, charge off
READ = (5e-9, 1e-9)  # each half window is read over the 4 ns that end 1 ns before it does
# The comparator at rest: between the top plates' release and the first trial, with both DACs' bottom plates
# still on the inputs, the top plates hold exactly the sample whatever the bit weights are.
REST_READ = (-6e-9, -1e-9)  # the latch input, from the first trial's start
HOLD_READ = -1e-9  # the floating nodes, from the first trial's start
TRACES = ["topp", "topn", "vrefp", "vrefn", "vbn", "vcm", "o3p", "o3n", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n"]
HOLDS = ["topp", "topn", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n", "vbn"]


def code_sources():
    """PWL sources for p9..p0, pdum and n9..n0, ndum from the schedule; the N side takes the complement.

    Before tb the code is 0, as in the converter's sampling, so the P lines are low and the N lines high.
    """
    lines = []
    for side in "pn":
        for line in [str(bit) for bit in range(BITS - 1, -1, -1)] + ["dum"]:
            def level(code, dummy):
                high = dummy if line == "dum" else (code >> int(line)) & 1
                return high if side == "p" else 1 - high

            previous = level(0, 0)
            points = ["0 0"] if side == "p" else ["0 0 {tramp} {dvdd}"]
            for window, (code, dummy) in enumerate(SCHEDULE):
                start = "tb" if window == 0 else f"t1+{window - 1}*tw"
                now = level(code, dummy)
                if now != previous:
                    points.append(f"{{{start}}} {'{dvdd}' if previous else 0} {{{start}+edge}} {'{dvdd}' if now else 0}")
                    previous = now
            lines.append(f"V{side}{line} {side}{line}_s 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def window_mean(time, wave, start, end):
    """Time average of a wave over [start, end], by the trapezoid rule on the solver's own points."""
    if start < time[0] or end > time[-1]:
        raise blocks.SimulationError(f"no waveform over {start:.4g} to {end:.4g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, wave), points) / (end - start))


def window_levels(traces, name, t1, tw):
    """Mean of a trace at the end of every half window of the schedule."""
    ends = [t1 + window * tw for window in range(len(SCHEDULE))]
    return np.array([window_mean(traces["time"], traces[name], end - READ[0], end - READ[1]) for end in ends])


def dac_weights(levels, reference, sign):
    """c_k for D9..D0 and the dummy from a top plate's window levels; sign +1 for P, -1 for N."""
    rest, dummy_on = DUMMY_WINDOWS
    weights = np.zeros(BITS + 1)
    weights[DUMMY] = sign * (levels[dummy_on] - levels[rest]) / reference
    below = 0.0
    for bit in range(BITS):
        a, b = BIT_WINDOWS[bit]
        weights[BITS - 1 - bit] = below + weights[DUMMY] - sign * (levels[b] - levels[a]) / reference
        below += weights[BITS - 1 - bit]
    return weights


def top_capacitance(levels, charge):
    rest, on, off = CHARGE_WINDOWS
    step = levels[on] - 0.5 * (levels[rest] + levels[off])
    if step <= 0:
        raise blocks.SimulationError(f"the top plate moved {step:.3g} V for a positive charge")
    return charge / step


def mim_instances(netlist_text):
    """(W, L, mult) of the DAC's MIM instances, D9..D0 then the dummy, as the netlist gives them."""
    body = re.search(r"(?ims)^\.subckt\s+hodex_cdac\b(.*?)^\.ends", netlist_text)
    if body is None:
        raise blocks.SimulationError("the netlist holds no hodex_cdac")
    found = {}
    for line in body[1].splitlines():
        if "cap_mim_m3_1" not in line.lower():
            continue
        net = re.search(r"\bB_(D\d|DUM)\b", line, re.I)
        values = {key.lower(): float(value) for key, value in re.findall(r"\b(W|L|mult)=([\d.eE+-]+)", line, re.I)}
        if net is None or not {"w", "l", "mult"} <= values.keys():
            raise blocks.SimulationError(f"unreadable MIM instance: {line.strip()}")
        found[net[1].upper()] = (values["w"], values["l"], values["mult"])
    names = [f"D{bit}" for bit in range(BITS - 1, -1, -1)] + ["DUM"]
    if missing := [name for name in names if name not in found]:
        raise blocks.SimulationError(f"no MIM instance for {', '.join(missing)}")
    return [found[name] for name in names]


def mismatch_sigmas(instances, coefficient, edge_um):
    """Each instance's relative sigma, as the kit's model draws it: A / sqrt((W + dW)(L + dW) mult)."""
    return np.array([coefficient / np.sqrt((w + edge_um) * (l + edge_um) * mult) for w, l, mult in instances])


@dataclass
class Fit:
    model: Converter
    sigma: np.ndarray  # each DAC capacitor's relative mismatch sigma, D9..D0 then the dummy
    figures: dict  # name: (value, unit, note)
    tracking: Tracking | None = None  # the sampling network at the model bench's tone


def dac_levels(raw, found):
    """Window levels of the DAC run's top plates and references, and its rest values at the trial's start."""
    try:
        traces = read_traces(raw, TRACES)
    except RawFileError as error:
        raise blocks.SimulationError(str(error)) from error
    levels = {name: window_levels(traces, name, found["steps_start_s"], found["step_length_s"])
              for name in ("topp", "topn", "vrefp", "vrefn")}
    start, time = found["trial_start_s"], traces["time"]
    rest = {f"hold_{name}": float(np.interp(start + HOLD_READ, time, traces[name])) for name in HOLDS}
    rest["latch_in"] = window_mean(time, traces["o3p"] - traces["o3n"], start + REST_READ[0], start + REST_READ[1])
    rest["vcm"] = float(np.interp(start + HOLD_READ, time, traces["vcm"]))
    return levels, rest


def run_dac(corner):
    found = blocks.run("benches/model_dac.sp", corner, "model_dac", "model_dac_done", extra=code_sources())
    blocks.need(found, ["trial_start_s", "steps_start_s", "step_length_s", "charge_c", "mim_mismatch",
                        "mim_edge_um"], "model_dac")
    levels, rest = dac_levels(corner.folder / "model_dac.raw", found)
    return found, levels, rest


def weight_params(p, n):
    """The DAC weights as model_noise.sp names them: wp9 .. wp0, wpdum and wn9 .. wndum."""
    names = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["dum"]
    return {f"w{side}{name}": float(weight) for side, dac in (("p", p), ("n", n))
            for name, weight in zip(names, dac.weights)}


def run_noise(corner, rest, p, n):
    params = {name: value for name, value in rest.items() if name.startswith("hold_")}
    params |= weight_params(p, n)
    found = blocks.run("benches/model_noise.sp", corner, "model_noise", "model_noise_done", params=params)
    blocks.need(found, ["storage_noise_v", "top_noise_v", "latch_in_noise_v", "chain_gain", "gate3_gain",
                        "stage12_gain", "sample_vbn", "top_vbn", "amplify_vbn", "held_topp_error",
                        "held_topn_error", "held_g1_error", "held_g3p_error"], "model_noise")
    # Every operating point must be the transient's bias, not the bias cell's zero-current state; 20 mV, as
    # the release edges move VBN by about 6 mV in the transient. The holds must hold the amplify state.
    for name in ("sample_vbn", "top_vbn", "amplify_vbn"):
        if abs(found[name] - rest["hold_vbn"]) > 20e-3:
            raise blocks.SimulationError(f"model_noise: {name} {found[name]:.4f} V against the transient's "
                                         f"{rest['hold_vbn']:.4f} V")
    for name in ("held_topp_error", "held_topn_error", "held_g3p_error"):
        if abs(found[name]) > 2e-3:
            raise blocks.SimulationError(f"model_noise: {name} {found[name]:.3g} V, the holds do not hold")
    if abs(found["held_g1_error"]) > 20e-6:
        raise blocks.SimulationError(f"model_noise: stage 1's gates {found['held_g1_error']:.3g} V off their "
                                     "difference in the transient")
    if min(found["chain_gain"], found["gate3_gain"], found["stage12_gain"]) <= 1:
        raise blocks.SimulationError("model_noise: the comparator shows no gain")
    return found


def fit(corner):
    """The model at this corner, with the kit's mismatch sigmas of the DAC and the fitted figures."""
    found, levels, rest = run_dac(corner)
    reference = float(np.mean(levels["vrefp"] - levels["vrefn"]))
    vrefp, vrefn = float(np.mean(levels["vrefp"])), float(np.mean(levels["vrefn"]))
    p = Dac(dac_weights(levels["topp"], reference, +1), top_capacitance(levels["topp"], found["charge_c"]))
    n = Dac(dac_weights(levels["topn"], reference, -1), top_capacitance(levels["topn"], found["charge_c"]))
    noise = run_noise(corner, rest, p, n)

    # Each noise at the comparator's input: the latch input's by the whole chain, and stage 3's storage
    # voltage by the gain of stages 1 and 2 ahead of it, since its frozen charge moves stage 3's gate by
    # that voltage times the same divider that the signal from O2 sees. The kit's switch transistors make
    # less than 4kT/R at zero drain voltage (one switch and its capacitor give 0.89 sqrt(kT/C) at ss), so
    # the top plates keep at least sqrt(kT/C_total) each.
    gain = noise["chain_gain"]
    ktc = float(np.hypot(ktc_noise(p, corner.temp), ktc_noise(n, corner.temp)))
    model = Converter(p, n, vrefp, vrefn, rest["vcm"], 0.0, noise["latch_in_noise_v"] / gain,
                      noise["storage_noise_v"] / noise["stage12_gain"], max(noise["top_noise_v"], ktc))

    # offset: the sampled 0 V with the top-plate switches' injection, where the latch input would cross zero
    offset = -rest["latch_in"] / gain
    model = replace(model, offset=offset)

    instances = mim_instances(corner.netlist.read_text())
    sigma = mismatch_sigmas(instances, found["mim_mismatch"], found["mim_edge_um"])
    to_input = model.input_referred
    figures = {
        "alpha_top": (0.5 * (p.alpha + n.alpha), "", "array share of the top plates"),
        "c_top_ff": (0.5e15 * (p.c_total + n.c_total), "fF", "each top plate, parasitics included"),
        "dac_dnl_lsb": (max(carry_dnl(p), carry_dnl(n)), "LSB", "largest step error at a bit's carry"),
        "chain_gain": (gain, "", "top plates to the latch input, at 10 MHz"),
        "offset_uv": (1e6 * to_input(offset), "uV", "residual offset at the corner, no mismatch"),
        "cmp_noise_uv": (1e6 * to_input(model.comparator_noise), "uV", "estimate from .noise, each decision"),
        "storage_noise_uv": (1e6 * to_input(model.storage_noise), "uV",
                             "estimate from .noise, stage 3's storage as fb3 opens"),
        "top_noise_uv": (1e6 * to_input(noise["top_noise_v"]), "uV",
                         "estimate from .noise, the top plates' charge as top opens"),
        "dac_ktc_uv": (1e6 * to_input(ktc), "uV", "kT/C of both DACs; the model takes the larger of the two"),
        "mim_mismatch_pct_um": (100 * found["mim_mismatch"], "% um", "the kit's MIM coefficient at this corner"),
    }
    return Fit(model, sigma, figures)


def carry_dnl(dac):
    """Largest |C_bit - C_below - C_dummy| over the bits, in LSB: the step error where each bit carries."""
    weights = dac.weights[:BITS][::-1]
    below = np.cumsum(np.concatenate([[0.0], weights[:-1]])) + dac.weights[DUMMY]
    return float(np.max(np.abs(weights - below)) / weights[0])
