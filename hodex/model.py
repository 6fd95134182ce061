"""Behavioural model of the converter: charge redistribution on both DACs, comparator offset and noise.

Each top plate holds the charge that it sampled at VCM against its input, so in a trial it sits at

    V_top = VCM + sum_k c_k (V_k - V_in),      c_k = C_k / C_total

with V_k the bottom plate of capacitor k (VREFP or VREFN) and C_total everything on the top plate. The P
DAC takes the trial code and keeps its dummy unit on VREFN; the N DAC takes the complement and keeps its
dummy on VREFP. The comparator keeps the bit when

    V_top,N - V_top,P + n_top > V_os + n_storage + n_comparator

where n_top is the noise that the top plates' charge keeps from the release of the top-plate switches
(at least sqrt(kT/C_total) of each plate), n_storage the noise that stage 3's storage capacitors keep from
the release of its loop, both frozen once a sample, and n_comparator is drawn anew for every decision. The
three noise figures are estimates from .noise, referred to the comparator's input.

V_in is the input as the bottom plates sampled it. For a sine of amplitude A at the tone where the sampling
network was simulated, the sample at the source's phase theta is

    V_inp - V_inn = A sin(theta) + e(theta),      e(theta) = Re sum_h c_h exp(j h theta),  h >= 2

where e is what the top plates' charge keeps beyond the sine, each harmonic of the tone with its own phase.
The fundamental's own gain and lag are left out, since they change no SNDR.
"""
from dataclasses import dataclass, replace

import numpy as np

BITS = 10
FULL_SCALE_CODE = 2**BITS - 1
BOLTZMANN = 1.380649e-23
DUMMY = BITS  # index of the dummy unit after D9..D0


@dataclass(frozen=True)
class Dac:
    """One DAC as its top plate sees it: c_k for D9..D0 and the dummy unit, and the total capacitance."""
    weights: np.ndarray
    c_total: float

    @property
    def alpha(self):
        """Share of the top plate's capacitance that is the array, against the parasitic rest."""
        return float(np.sum(self.weights))


@dataclass(frozen=True)
class Converter:
    p: Dac
    n: Dac
    vrefp: float
    vrefn: float
    vcm: float
    offset: float  # V at the comparator's input (TOPN - TOPP)
    comparator_noise: float  # V rms a decision, estimate from .noise
    storage_noise: float  # V rms a sample, estimate from .noise
    top_noise: float  # V rms a sample, TOPN - TOPP, estimate from .noise

    @property
    def lsb(self):
        return 2 * (self.vrefp - self.vrefn) / 2**BITS

    def input_referred(self, volts):
        """A voltage at the comparator's input, referred to VINP - VINN."""
        return volts / (0.5 * (self.p.alpha + self.n.alpha))


@dataclass(frozen=True)
class Tracking:
    """The sampling network at one tone: c_h of e(theta) for h = 0, 1, 2, ... (c_0 = c_1 = 0), and the rms of
    the tracked error that no harmonic holds, all in V of VINP - VINN."""
    frequency: float
    amplitude: float
    harmonics: np.ndarray
    residual: float

    def error(self, amplitude, phase):
        """e(theta) at each phase; the harmonics hold for the simulated amplitude alone."""
        if not np.isclose(amplitude, self.amplitude, rtol=1e-6, atol=0):
            raise ValueError(f"the sampling network was simulated at {self.amplitude:g} V, not {amplitude:g} V")
        order = np.arange(len(self.harmonics))
        return np.real(np.exp(1j * np.outer(np.asarray(phase, dtype=float), order)) @ self.harmonics)


def ktc_noise(dac, temperature):
    """sqrt(kT/C_total) of one top plate at a temperature in C: what a resistive switch leaves on it."""
    return float(np.sqrt(BOLTZMANN * (temperature + 273.15) / dac.c_total))


def ideal(vrefp=1.3, vrefn=0.3, alpha=0.95, c_total=5.8e-12):
    """Exactly binary DACs with a parasitic share 1 - alpha, no offset and no noise."""
    units = np.array([2**bit for bit in range(BITS - 1, -1, -1)] + [1], dtype=float)
    dac = Dac(alpha * units / units.sum(), c_total)
    return Converter(dac, dac, vrefp, vrefn, 0.5 * (vrefp + vrefn), 0.0, 0.0, 0.0, 0.0)


def bottom_plates(codes):
    """0/1 for D9..D0 of each code, one row a code."""
    codes = np.asarray(codes, dtype=np.int64)
    return (codes[:, None] >> np.arange(BITS - 1, -1, -1)[None, :]) & 1


def top_plate(model, dac, on_vrefp, vin):
    """V_top of one DAC; on_vrefp is 0/1 for each capacitor, D9..D0 then the dummy."""
    bottom = model.vrefn + on_vrefp * (model.vrefp - model.vrefn)
    return model.vcm + np.sum(dac.weights[None, :] * (bottom - np.asarray(vin)[:, None]), axis=1)


def convert(model, vinp, vinn, rng=None, noise=True):
    """Codes for the sampled inputs, MSB first; noise=False makes it exact and needs no rng."""
    vinp = np.atleast_1d(np.asarray(vinp, dtype=float))
    vinn = np.atleast_1d(np.asarray(vinn, dtype=float))
    count = len(vinp)
    if noise and rng is None:
        raise ValueError("a noisy conversion needs a seeded rng")

    # sampled once a conversion
    sampled = frozen = np.zeros(count)
    if noise:
        sampled = rng.normal(0.0, model.top_noise, count)
        frozen = rng.normal(0.0, model.storage_noise, count)

    ones, zeros = np.ones((count, 1)), np.zeros((count, 1))
    codes = np.zeros(count, dtype=np.int64)
    for bit in range(BITS - 1, -1, -1):
        trial = codes | (1 << bit)
        bits = bottom_plates(trial)
        top_p = top_plate(model, model.p, np.hstack([bits, zeros]), vinp)
        top_n = top_plate(model, model.n, np.hstack([1 - bits, ones]), vinn)
        decision = top_n - top_p + sampled - model.offset + frozen
        if noise:
            decision = decision + rng.normal(0.0, model.comparator_noise, count)
        codes = np.where(decision > 0, trial, codes)
    return codes


def mismatch_sigma(mismatch, width_um, length_um, mult):
    """Relative sigma of one MIM instance, as the kit's model draws it: A / sqrt(W L mult)."""
    return mismatch / np.sqrt(np.asarray(width_um) * np.asarray(length_um) * np.asarray(mult))


def with_mismatch(dac, sigma, rng):
    """The DAC with each capacitor drawn from its own relative sigma; the parasitic rest is unchanged."""
    error = rng.normal(0.0, 1.0, len(dac.weights)) * np.asarray(sigma)
    grown = dac.weights * error
    scale = 1.0 + np.sum(grown)
    return Dac((dac.weights + grown) / scale, dac.c_total * scale)


def draw(model, sigma, seed):
    """One fixed-seed mismatch draw of both DACs, each capacitor with its relative sigma."""
    rng = np.random.default_rng(seed)
    return replace(model, p=with_mismatch(model.p, sigma, rng), n=with_mismatch(model.n, sigma, rng))


def sine_inputs(amplitude, cycles, count, vcm_in=0.8, tracking=None):
    """VINP, VINN of a differential sine of the given peak amplitude (V), coherent over count samples; with
    tracking, as the sampling network samples them."""
    phase = 2 * np.pi * cycles * np.arange(count) / count
    vdiff = amplitude * np.sin(phase)
    if tracking is not None:
        vdiff = vdiff + tracking.error(amplitude, phase)
    return vcm_in + vdiff / 2, vcm_in - vdiff / 2
