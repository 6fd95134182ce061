"""Known answers for the fit: weights from a DAC with a nonlinear top-plate parasitic, the schedule's code
sources, the kit's sigmas, and the DAC run's raw file missing, cut short or too short."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hodex import blocks, fit
from hodex.model import BITS, BOLTZMANN, DUMMY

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


# the fit with its two block runs stubbed: a P DAC with D7 at 120 units, an exact N DAC, and comparator
# figures of known value, at ss
CHARGE = 20e-15
REST = {"hold_topp": 0.7991, "hold_topn": 0.7993, "hold_g1p": 1.101, "hold_g1n": 1.102, "hold_g2p": 1.103,
        "hold_g2n": 1.104, "hold_g3p": 1.105, "hold_g3n": 1.106, "hold_vbn": 0.840, "latch_in": 3.3e-3,
        "vcm": 0.8004}
DAC_RUN = FOUND | {"charge_c": CHARGE, "mim_mismatch": 0.0047, "mim_edge_um": 0.15, "model_dac_done": 1}
NOISE_RUN = {"storage_noise_v": 3.0e-3, "top_noise_v": 20e-6, "latch_in_noise_v": 25.2e-3, "chain_gain": 168.0,
             "gate3_gain": 27.0, "stage12_gain": 30.0, "sample_vbn": 0.845, "top_vbn": 0.846, "amplify_vbn": 0.844,
             "held_topp_error": 2e-6, "held_topn_error": 2e-6, "held_g1_error": -2e-8, "held_g3p_error": -1e-4,
             "model_noise_done": 1}


def c_total(units):
    return np.sum(units) * UNIT + 250e-15 * (1 + 0.2 * VCM)


def charged_levels(units, sign):
    levels = top_levels(units, sign)
    levels[22] += CHARGE / c_total(units)
    return levels


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """fit.fit on known block figures, the noise run's own replaced (None drops one); gives the result and
    the noise run's params."""
    def fitted(**noise):
        seen = {}

        def run(body, corner, name, done, params=None, extra=""):
            seen[name] = params
            figures = DAC_RUN if name == "model_dac" else NOISE_RUN | noise
            return {key: value for key, value in figures.items() if value is not None}

        levels = {"topp": charged_levels(true_units((7, 120)), +1), "topn": charged_levels(true_units(), -1),
                  "vrefp": np.full(len(fit.SCHEDULE), VREFP), "vrefn": np.full(len(fit.SCHEDULE), VREFN)}
        monkeypatch.setattr(blocks, "run", run)
        monkeypatch.setattr(fit, "dac_levels", lambda raw, found: (levels, dict(REST)))
        corner = blocks.Corner("ss_n40C_1v62", -40.0, 1.62, tmp_path / "header.spice", CASES / "cdac_mim.spice",
                               tmp_path)
        return fit.fit(corner), seen["model_noise"]
    return fitted


def test_fit_known_answer(stubbed):
    result, params = stubbed()
    model = result.model
    p_units, n_units = true_units((7, 120)), true_units()
    assert model.p.weights == pytest.approx(p_units * UNIT / c_total(p_units), rel=2e-4)
    assert model.n.weights == pytest.approx(n_units * UNIT / c_total(n_units), rel=2e-4)
    assert model.p.c_total == pytest.approx(c_total(p_units), rel=1e-3)
    assert model.n.c_total == pytest.approx(c_total(n_units), rel=1e-3)
    assert (model.vrefp, model.vrefn, model.vcm) == pytest.approx((VREFP, VREFN, 0.8004))
    assert model.offset == pytest.approx(-3.3e-3 / 168.0)
    # the latch input's noise by the chain, stage 3's storage by stages 1 and 2
    assert model.comparator_noise == pytest.approx(25.2e-3 / 168.0)
    assert model.storage_noise == pytest.approx(3.0e-3 / 30.0)
    # 20 uV from .noise lies under kT/C of both plates at -40 C, which the model keeps
    ktc = np.sqrt(BOLTZMANN * 233.15 * (1 / c_total(p_units) + 1 / c_total(n_units)))
    assert model.top_noise == pytest.approx(ktc, rel=1e-9)
    assert result.sigma == pytest.approx(0.0047 / (1.65 * np.sqrt(p_units)), rel=1e-12)

    # the noise run gets the DAC run's holds and weights
    assert {name: params[name] for name in REST if name.startswith("hold_")} == \
        {name: value for name, value in REST.items() if name.startswith("hold_")}
    assert params["wp7"] == pytest.approx(model.p.weights[2]) and params["wpdum"] == model.p.weights[DUMMY]
    assert params["wn9"] == model.n.weights[0] and params["wn0"] == model.n.weights[9]
    assert len([name for name in params if name.startswith("w")]) == 2 * (BITS + 1)

    alpha = 0.5 * (model.p.alpha + model.n.alpha)
    figures = {name: value for name, (value, _, _) in result.figures.items()}
    assert figures["cmp_noise_uv"] == pytest.approx(1e6 * 25.2e-3 / 168.0 / alpha)
    assert figures["storage_noise_uv"] == pytest.approx(1e6 * 3.0e-3 / 30.0 / alpha)
    assert figures["top_noise_uv"] == pytest.approx(20.0 / alpha)
    assert figures["dac_ktc_uv"] == pytest.approx(1e6 * ktc / alpha)
    assert figures["chain_gain"] == 168.0
    assert figures["dac_dnl_lsb"] == pytest.approx(8.0, abs=0.01)


def test_fit_keeps_the_larger_top_plate_noise(stubbed):
    result, _ = stubbed(top_noise_v=45e-6)
    assert result.model.top_noise == 45e-6


@pytest.mark.parametrize("figure, value", [("sample_vbn", 0.870), ("top_vbn", 0.815), ("amplify_vbn", 0.0),
                                           ("held_g3p_error", 3e-3), ("stage12_gain", 0.9)])
def test_fit_refuses_a_noise_run_off_its_state(stubbed, figure, value):
    with pytest.raises(blocks.SimulationError, match="model_noise"):
        stubbed(**{figure: value})


def test_fit_refuses_a_noise_run_without_a_figure(stubbed):
    with pytest.raises(blocks.SimulationError, match="top_noise_v"):
        stubbed(top_noise_v=None)
