"""Known answers for the fit: weights from a DAC with a nonlinear top-plate parasitic, the schedule's code
sources, the kit's sigmas, and the DAC run's raw file missing, cut short or too short."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hodex import blocks, fit
from hodex.model import BITS, DUMMY

CASES = Path(__file__).parent / "cases"
UNIT = 4e-15
VREFP, VREFN, VCM, VIN = 1.3, 0.3, 0.8, 0.8


def true_units(slip=None):
    units = np.array([2**bit for bit in range(BITS - 1, -1, -1)] + [1], dtype=float)
    if slip:
        units[BITS - 1 - slip[0]] = slip[1]
    return units


def parasitic_charge(v):
    # 250 fF with 20 % of nonlinearity over a volt
    return 250e-15 * (v + 0.1 * v**2)


def top_levels(units, sign, schedule=fit.SCHEDULE):
    """Top-plate voltage in each window of the schedule, by charge conservation with the nonlinear parasitic."""
    caps = units * UNIT
    sampled = np.sum(caps * (VCM - VIN)) + parasitic_charge(VCM)
    levels = []
    for code, dummy in schedule:
        on = np.array([(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)] + [dummy], dtype=float)
        if sign < 0:
            on = 1 - on
        bottom = VREFN + on * (VREFP - VREFN)
        v = VCM
        for _ in range(50):
            residue = np.sum(caps * (v - bottom)) + parasitic_charge(v) - sampled
            v -= residue / (np.sum(caps) + 250e-15 * (1 + 0.2 * v))
        levels.append(v)
    return np.array(levels)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("slip", [None, (7, 120)])
def test_weights_of_a_nonlinear_top_plate(sign, slip):
    units = true_units(slip)
    weights = fit.dac_weights(top_levels(units, sign), VREFP - VREFN, sign)
    # against the incremental capacitance at VCM, where the decisions are taken
    c_total = np.sum(units) * UNIT + 250e-15 * (1 + 0.2 * VCM)
    assert weights == pytest.approx(units * UNIT / c_total, rel=2e-4)
    assert weights[BITS - 1 - 7] / weights[DUMMY] == pytest.approx(slip[1] if slip else 128, abs=0.02)


def test_large_steps_would_read_the_parasitic_as_weight():
    # the MSB stepped alone from code 0 reads 0.27 % heavy against the dummy stepped alone at code 512
    levels = top_levels(true_units(), +1, [(0, 0), (512, 0), (512, 0), (512, 1)])
    ratio = (levels[1] - levels[0]) / (levels[3] - levels[2])
    assert ratio / 512 - 1 == pytest.approx(0.0027, abs=0.0002)


def test_top_capacitance():
    levels = np.zeros(len(fit.SCHEDULE))
    levels[22] = 2e-3
    levels[23] = 0.2e-3
    assert fit.top_capacitance(levels, 20e-15) == pytest.approx(20e-15 / 1.9e-3)
    with pytest.raises(blocks.SimulationError):
        fit.top_capacitance(-levels, 20e-15)


def pwl_level(source, at, values):
    """Value of a PWL source line at a time, with the deck's parameters substituted."""
    text = re.search(r"pwl\((.*)\)", source)[1]
    words = [float(eval(word.strip("{}"), {}, values)) for word in re.findall(r"\{[^}]*\}|\S+", text)]
    times, levels = words[0::2], words[1::2]
    return np.interp(at, times, levels)


def test_code_sources_follow_the_schedule():
    values = {"tb": 650e-9, "t1": 690e-9, "tw": 25e-9, "edge": 0.5e-9, "dvdd": 1.8, "tramp": 200e-9}
    sources = {line.split()[0]: line for line in fit.code_sources().splitlines()}
    assert len(sources) == 2 * (BITS + 1)
    for window, (code, dummy) in enumerate(fit.SCHEDULE):
        middle = values["tb"] + 20e-9 if window == 0 else values["t1"] + (window - 0.5) * values["tw"]
        for bit in range(BITS):
            high = (code >> bit) & 1
            assert pwl_level(sources[f"Vp{bit}"], middle, values) == pytest.approx(1.8 * high)
            assert pwl_level(sources[f"Vn{bit}"], middle, values) == pytest.approx(1.8 * (1 - high))
        assert pwl_level(sources["Vpdum"], middle, values) == pytest.approx(1.8 * dummy)
        assert pwl_level(sources["Vndum"], middle, values) == pytest.approx(1.8 * (1 - dummy))
    # sampling: code 0 before tb
    assert pwl_level(sources["Vp9"], 600e-9, values) == 0
    assert pwl_level(sources["Vn9"], 600e-9, values) == pytest.approx(1.8)


def test_mim_instances_and_kit_sigmas():
    instances = fit.mim_instances((CASES / "cdac_mim.spice").read_text())
    assert [mult for _, _, mult in instances] == list(true_units((7, 120)))
    sigma = fit.mismatch_sigmas(instances, 0.0047, 0.15)
    assert sigma[0] == pytest.approx(0.0047 / np.sqrt(1.65 * 1.65 * 512))
    assert sigma[DUMMY] == pytest.approx(0.0047 / 1.65)
    cut = re.sub(r"(?m)^XCD3 .*\n", "", (CASES / "cdac_mim.spice").read_text())
    with pytest.raises(blocks.SimulationError, match="D3"):
        fit.mim_instances(cut)
    with pytest.raises(blocks.SimulationError):
        fit.mim_instances("* nothing\n")


RAW_DECK = """* DAC run stand-in: every trace of the model_dac raw file, as a slow ramp
v1 a 0 pwl(0 0 {stop} 1)
r1 a 0 1k
.control
tran 1n {stop}
let topp = v(a)
let topn = -v(a)
let vrefp = 1.3 + 0*v(a)
let vrefn = 0.3 + 0*v(a)
let vbn = 0.8 + 0*v(a)
let vcm = 0.8 + 0*v(a)
let o3p = 0.01*v(a)
let o3n = 0*v(a)
let g1p = v(a)
let g1n = v(a)
let g2p = v(a)
let g2n = v(a)
let g3p = v(a)
let g3n = v(a)
write model_dac.raw topp topn vrefp vrefn vbn vcm o3p o3n g1p g1n g2p g2n g3p g3n
.endc
.end
"""
FOUND = {"trial_start_s": 650e-9, "steps_start_s": 690e-9, "step_length_s": 25e-9}


def stand_in_raw(folder, stop):
    (folder / "run.sp").write_text(RAW_DECK.replace("{stop}", f"{stop:g}"))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "model_dac.raw"


def test_dac_raw_read(tmp_path):
    levels, rest = fit.dac_levels(stand_in_raw(tmp_path, 1.3e-6), FOUND)
    assert levels["vrefp"] == pytest.approx(np.full(len(fit.SCHEDULE), 1.3))
    # the ramp reaches 1 V at 1.3 us: window 0 is read 3 ns before t1
    assert levels["topp"][0] == pytest.approx((690e-9 - 3e-9) / 1.3e-6, rel=1e-3)
    assert rest["latch_in"] == pytest.approx(0.01 * (650e-9 - 3.5e-9) / 1.3e-6, rel=1e-3)
    assert rest["hold_g1p"] == pytest.approx((650e-9 - 1e-9) / 1.3e-6, rel=1e-3)


def test_dac_raw_missing_short_or_cut(tmp_path):
    with pytest.raises(blocks.SimulationError, match="no such raw file"):
        fit.dac_levels(tmp_path / "model_dac.raw", FOUND)
    short = stand_in_raw(tmp_path, 1.0e-6)
    with pytest.raises(blocks.SimulationError, match="no waveform"):
        fit.dac_levels(short, FOUND)
    whole = stand_in_raw(tmp_path, 1.3e-6).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) * 2 // 3])
    with pytest.raises(blocks.SimulationError):
        fit.dac_levels(cut, FOUND)


def test_carry_dnl():
    from hodex.model import Dac
    assert fit.carry_dnl(Dac(true_units() / 1100, 1e-12)) == pytest.approx(0.0, abs=1e-9)
    assert fit.carry_dnl(Dac(true_units((6, 46)) / 1100, 1e-12)) == pytest.approx(18.0)
    assert fit.carry_dnl(Dac(true_units((9, 513)) / 1100, 1e-12)) == pytest.approx(1.0)
