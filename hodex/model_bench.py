"""Command bench model: the DAC, comparator and sampling network simulated at signoff's corner, then the
model's SNDR.

    python3 -m hodex.model_bench
"""
import sys
import time
from dataclasses import replace

import numpy as np

from hodex import blocks, fit, tracking
from hodex.model import convert, draw, sine_inputs
from hodex.sndr import SpectrumError, coherent_bin, spectrum, worst

FS = 2e6
COUNT = 4096
FIN = 1e6
LEVEL_DBFS = -1.0
FULL_SCALE = 1.0  # V peak differential: VREFP - VREFN
AMPLITUDE = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
DRAWS = 20


def tone():
    """The coherent sine's cycles in the record, and its frequency."""
    cycles = coherent_bin(FIN, FS, COUNT)
    return cycles, cycles / COUNT * FS


def with_tracking(fitted, sampling, figures):
    """The fit with the sampling network's error; what its harmonics do not hold joins the top plates' noise."""
    model = fitted.model
    residual = sampling.residual * 0.5 * (model.p.alpha + model.n.alpha)
    model = replace(model, top_noise=float(np.hypot(model.top_noise, residual)))
    return replace(fitted, model=model, figures=fitted.figures | figures, tracking=sampling)


def sndr_draws(fitted, draws=DRAWS):
    """The spectrum of the sine at each mismatch draw; draw k takes seed k for its DAC and 1000 + k for noise."""
    cycles, frequency = tone()
    if fitted.tracking is not None and not np.isclose(fitted.tracking.frequency, frequency, rtol=1e-9, atol=0):
        raise SpectrumError(f"the sampling network was simulated at {fitted.tracking.frequency:.7g} Hz, "
                            f"not at the tone's {frequency:.7g} Hz")
    vinp, vinn = sine_inputs(AMPLITUDE, cycles, COUNT, tracking=fitted.tracking)
    spectra = []
    for seed in range(1, draws + 1):
        drawn = draw(fitted.model, fitted.sigma, seed)
        codes = convert(drawn, vinp, vinn, rng=np.random.default_rng(1000 + seed))
        spectra.append(spectrum(codes, cycles, FS))
    return spectra


def write_spectrum(path, result):
    """frequency_hz, dbfs of every bin but DC, with a header line."""
    lines = ["frequency_hz,dbfs"]
    lines += [f"{frequency:.6g},{level:.4f}" for frequency, level in zip(result.frequency_hz[1:], result.dbfs[1:])]
    path.write_text("\n".join(lines) + "\n")


def print_figures(figures):
    for name, (value, unit, note) in figures.items():
        print(f"{name} = {value:.6g}   {unit}, {note}")


def main():
    start = time.time()
    try:
        corner = blocks.Corner.from_environment()
        fitted = fit.fit(corner)
        fitted = with_tracking(fitted, *tracking.run(corner, tone()[1], AMPLITUDE, fitted.model.lsb))
        spectra = sndr_draws(fitted)
    except (blocks.SimulationError, SpectrumError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for seed, result in enumerate(spectra, start=1):
        print(f"draw {seed}: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB")
    for result in spectra:
        print(f"sndr_db = {result.sndr_db:.3f}")
    lowest = spectra[worst([result.sndr_db for result in spectra])]
    print(f"enob = {lowest.enob:.3f}")
    print(f"sfdr_db = {lowest.sfdr_db:.2f}")
    print_figures(fitted.figures)
    write_spectrum(corner.folder / "spectrum.csv", lowest)
    print(f"model at {corner.name}: fitted and converted in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
