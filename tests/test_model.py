"""Known answers for the model: ideal codes, offset, one mistyped bit, noise of known power, mismatch."""
from dataclasses import replace

import numpy as np
import pytest

from hodex.codes import ideal_code
from hodex.model import (BOLTZMANN, Dac, Tracking, convert, draw, ideal, ktc_noise, mismatch_sigma, sine_inputs,
                          with_mismatch)
from hodex.sndr import spectrum

# the eight DC inputs, +0.250 V moved off its exact code transition
INPUTS = [-0.990, -0.700, -0.333, -0.0049, 0.0029, 0.2501, 0.666, 0.985]
LSB = 2.0 / 1024
CYCLES, COUNT, FS = 2047, 4096, 2e6


def codes_of(model, vdiffs, **keywords):
    vdiffs = np.asarray(vdiffs, dtype=float)
    return convert(model, 0.8 + vdiffs / 2, 0.8 - vdiffs / 2, noise=False, **keywords)


def sine_sndr(model, seed=1, noise=True):
    vinp, vinn = sine_inputs(10 ** (-1 / 20), CYCLES, COUNT)
    rng = np.random.default_rng(seed) if noise else None
    return spectrum(convert(model, vinp, vinn, rng=rng, noise=noise), CYCLES, FS).sndr_db


def test_ideal_model_gives_ideal_codes():
    model = ideal()
    assert list(codes_of(model, INPUTS)) == [ideal_code(v) for v in INPUTS]
    rng = np.random.default_rng(3)
    vdiffs = rng.uniform(-1.0, 1.0, 2000)
    assert list(codes_of(model, vdiffs)) == [ideal_code(v) for v in vdiffs]


def test_parasitic_share_scales_both_sides_alike():
    vdiffs = np.linspace(-0.999, 0.999, 777)
    assert list(codes_of(ideal(alpha=0.8), vdiffs)) == list(codes_of(ideal(alpha=1.0), vdiffs))


def test_code_rises_with_the_input():
    codes = codes_of(ideal(), [-0.4999, 0.0001, 0.5001])
    assert list(codes) == [256, 512, 768]


def test_offset_at_the_comparator_input():
    # +2 LSB at the comparator's input is 2 / alpha LSB at the converter's input
    model = replace(ideal(alpha=0.9), offset=0.9 * 2 * LSB)
    vdiffs = np.array([-0.3001, 0.1003, 0.4507])
    assert list(codes_of(model, vdiffs)) == [ideal_code(v - 2 * LSB) for v in vdiffs]


def test_one_mistyped_bit_costs_sndr():
    model = ideal(alpha=1.0)
    assert sine_sndr(model, noise=False) == pytest.approx(60.95, abs=0.1)
    units = np.array([512, 256, 112, 64, 32, 16, 8, 4, 2, 1, 1], dtype=float)
    slipped = replace(model, p=Dac(units / 1024, model.p.c_total), n=Dac(units / 1024, model.n.c_total))
    assert sine_sndr(slipped, noise=False) < 50


def test_sampling_error_of_a_known_third_harmonic():
    # -50 dBc of third harmonic on the sampled sine: with quantisation, -10 log10(10^-6.095 + 10^-5) = 49.66 dB
    amplitude = 10 ** (-1 / 20)
    third = amplitude * 10 ** (-50 / 20) * np.exp(0.4j)
    sampling = Tracking(CYCLES / COUNT * FS, amplitude, np.array([0, 0, 0, third]), 0.0)
    vinp, vinn = sine_inputs(amplitude, CYCLES, COUNT, tracking=sampling)
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    assert vinp - vinn == pytest.approx(amplitude * np.sin(phase) + np.real(third * np.exp(3j * phase)), abs=1e-12)
    assert vinp + vinn == pytest.approx(np.full(COUNT, 1.6), abs=1e-12)
    codes = convert(ideal(alpha=1.0), vinp, vinn, noise=False)
    assert spectrum(codes, CYCLES, FS).sndr_db == pytest.approx(49.66, abs=0.15)


def test_ktc_of_one_top_plate():
    c_total = 4 * BOLTZMANN * 300.15 / LSB**2
    assert ktc_noise(ideal(c_total=c_total).p, 27.0) == pytest.approx(LSB / 2, rel=1e-9)
    assert ktc_noise(ideal(c_total=c_total).p, -40.0) == pytest.approx(LSB / 2 * np.sqrt(233.15 / 300.15))


def test_sampled_noise_of_known_power():
    # LSB/sqrt(2) rms on the top plates' difference; with quantisation,
    # 10 log10(1/12 + 1/2) - 10 log10(1/12) = 8.45 dB below the ideal 60.95 dB
    model = replace(ideal(alpha=1.0, c_total=1.0), top_noise=LSB / np.sqrt(2))
    assert sine_sndr(model) == pytest.approx(60.95 - 8.45, abs=0.3)


def test_storage_noise_is_frozen_once_a_sample():
    model = replace(ideal(alpha=1.0, c_total=1.0), storage_noise=LSB / np.sqrt(2))
    assert sine_sndr(model) == pytest.approx(60.95 - 8.45, abs=0.3)


def test_comparator_noise_on_every_decision():
    # one sigma above the 511/512 transition the MSB trial is kept with probability 0.841; every later
    # decision is far from its threshold
    sigma = LSB / 10
    model = replace(ideal(alpha=0.9, c_total=1.0), comparator_noise=0.9 * sigma)
    count = 20000
    codes = convert(model, np.full(count, 0.8 + sigma / 2), np.full(count, 0.8 - sigma / 2),
                    rng=np.random.default_rng(11))
    assert set(codes) == {511, 512}
    assert np.mean(codes == 512) == pytest.approx(0.8413, abs=0.008)
    # on a sine it costs less than the same noise added to the input
    model = replace(ideal(alpha=1.0, c_total=1.0), comparator_noise=LSB / np.sqrt(2))
    assert 60.95 - 8.45 < sine_sndr(model) < 60.95 - 6


def test_noise_off_is_a_switch_of_the_call():
    model = replace(ideal(c_total=1e-15), comparator_noise=5 * LSB, storage_noise=5 * LSB, top_noise=5 * LSB)
    assert list(codes_of(model, INPUTS)) == [ideal_code(v) for v in INPUTS]
    with pytest.raises(ValueError):
        convert(model, [0.8], [0.8])


def test_kit_mismatch_sigma():
    # 0.47 % um over sqrt(1.5 um x 1.5 um x 512)
    assert mismatch_sigma(0.0047, 1.5, 1.5, 512) == pytest.approx(0.0047 / np.sqrt(1152), rel=1e-12)
    assert mismatch_sigma(0.0047, 1.5, 1.5, 1) == pytest.approx(0.0031333, rel=1e-4)


def test_mismatch_keeps_the_parasitic_and_repeats_with_its_seed():
    model = ideal(alpha=0.95, c_total=5.8e-12)
    sigma = np.full(11, 0.01)
    drawn = with_mismatch(model.p, sigma, np.random.default_rng(5))
    parasitic = (1 - model.p.alpha) * model.p.c_total
    assert (1 - drawn.alpha) * drawn.c_total == pytest.approx(parasitic, rel=1e-12)
    assert not np.allclose(drawn.weights, model.p.weights)
    same = draw(model, sigma, 9)
    assert np.array_equal(same.p.weights, draw(model, sigma, 9).p.weights)
    assert not np.array_equal(same.p.weights, same.n.weights)
    unchanged = with_mismatch(model.p, np.zeros(11), np.random.default_rng(5))
    assert np.allclose(unchanged.weights, model.p.weights)


def test_mismatch_draw_spreads_each_capacitor_by_its_own_sigma():
    # each capacitor's absolute value, weight times C_total, moves by its own relative sigma, independently
    # of the others and of the other DAC
    model = ideal(alpha=0.95, c_total=5.8e-12)
    sigma = mismatch_sigma(0.0047, 1.65, 1.65, np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]))
    draws = [draw(model, sigma, seed) for seed in range(1, 2001)]
    relative = {side: np.array([getattr(drawn, side).weights * getattr(drawn, side).c_total for drawn in draws])
                / (model.p.weights * model.p.c_total) - 1 for side in "pn"}
    for side in "pn":
        assert np.std(relative[side], axis=0) == pytest.approx(sigma, rel=0.1)
        assert np.all(np.abs(np.mean(relative[side], axis=0)) < 4 * sigma / np.sqrt(2000))
    assert abs(np.corrcoef(relative["p"][:, 0], relative["n"][:, 0])[0, 1]) < 0.1
    assert abs(np.corrcoef(relative["p"][:, 0], relative["p"][:, 10])[0, 1]) < 0.1
