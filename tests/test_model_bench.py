"""The model bench's conversions: the input level, the noise budget and a seed of its own for every draw."""
from dataclasses import replace

import numpy as np
import pytest

from hodex import model_bench
from hodex.fit import Fit
from hodex.model import ideal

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
