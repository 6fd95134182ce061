"""The model bench's conversions: the input level, the noise budget and a seed of its own for every draw."""
from dataclasses import replace

import numpy as np
import pytest

from hodex import model_bench
from hodex.fit import Fit
from hodex.model import Tracking, ideal
from hodex.sndr import SpectrumError

LSB = 2.0 / 1024
SIGMA = np.full(11, 0.002)


def fitted(sigma=np.zeros(11), **noise):
    return Fit(replace(ideal(alpha=1.0, c_total=1.0), **noise), np.asarray(sigma), {})


def test_input_at_minus_1_dbfs_and_noise_of_known_power():
    # LSB/2 on each of the three noises, sqrt(3)/2 LSB in all: 10 log10(1/12 + 3/4) - 10 log10(1/12) = 10.0 dB
    # below the ideal 60.95 dB, the comparator's share a little less as it only moves decisions near a threshold
    spectra = model_bench.sndr_draws(fitted(top_noise=LSB / 2, storage_noise=LSB / 2, comparator_noise=LSB / 2),
                                     draws=3)
    for result in spectra:
        assert result.signal_dbfs == pytest.approx(-1.0, abs=0.02)
        assert 60.95 - 10.0 - 0.3 < result.sndr_db < 60.95 - 8.45
    quiet = model_bench.sndr_draws(fitted(), draws=2)
    assert [result.sndr_db for result in quiet] == pytest.approx([60.95, 60.95], abs=0.1)


def test_every_draw_has_its_own_seeds():
    mismatch = [result.sndr_db for result in model_bench.sndr_draws(fitted(SIGMA), draws=6)]
    assert len(set(mismatch)) == 6
    noisy = [result.sndr_db for result in model_bench.sndr_draws(fitted(top_noise=LSB / 2), draws=6)]
    assert len(set(noisy)) == 6


def test_draws_take_the_seeds_one_to_n(monkeypatch):
    seeds = []
    draw = model_bench.draw
    monkeypatch.setattr(model_bench, "draw", lambda model, sigma, seed: seeds.append(seed) or draw(model, sigma, seed))
    assert len(model_bench.sndr_draws(fitted(SIGMA))) == 20
    assert seeds == list(range(1, 21))


def test_tracking_error_and_residual_reach_the_conversions():
    # the residual joins the top plates' noise at the comparator's input, times the array's share
    cycles, frequency = model_bench.tone()
    amplitude = model_bench.AMPLITUDE
    third = Tracking(frequency, amplitude, np.array([0, 0, 0, amplitude * 10 ** (-50 / 20)]), 1e-3)
    base = Fit(replace(ideal(alpha=0.9, c_total=1.0), top_noise=0.5e-3), np.zeros(11), {"a": (1, "", "")})
    joined = model_bench.with_tracking(base, third, {"track_sinad_db": (49.0, "dB", "")})
    assert joined.model.top_noise == pytest.approx(np.hypot(0.5e-3, 0.9e-3), rel=1e-9)
    assert set(joined.figures) == {"a", "track_sinad_db"}
    assert cycles == 2047 and frequency == pytest.approx(999512, abs=1)
    quiet = replace(joined, model=replace(joined.model, top_noise=0.0))
    assert [result.sndr_db for result in model_bench.sndr_draws(quiet, draws=2)] == pytest.approx([49.66] * 2, abs=0.2)


def test_tracking_at_another_tone_is_refused():
    sampling = Tracking(1e6, model_bench.AMPLITUDE, np.zeros(4, dtype=complex), 0.0)
    with pytest.raises(SpectrumError, match="simulated at"):
        model_bench.sndr_draws(replace(fitted(), tracking=sampling), draws=1)
