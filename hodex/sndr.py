"""SNDR, ENOB and SFDR of a coherently sampled sine, from its codes.

    python3 -m hodex.sndr FOLDER --corners "A B C" -o OUT    the model's spectrum at its worst corner
"""
import argparse
import sys
from dataclasses import dataclass
from math import gcd
from pathlib import Path

import numpy as np

BITS = 10


class SpectrumError(Exception):
    """Codes that cannot give a coherent spectrum."""


@dataclass
class Spectrum:
    frequency_hz: np.ndarray
    dbfs: np.ndarray  # each bin's power against a full-scale sine
    sndr_db: float
    sfdr_db: float
    signal_dbfs: float

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def coherent_bin(fin_target, fs, count):
    """The odd bin nearest fin_target, so that the sine visits count distinct phases."""
    if count & (count - 1):
        raise SpectrumError(f"{count} samples: a power of two is needed")
    cycles = int(round(fin_target / fs * count))
    if cycles % 2 == 0:
        cycles -= 1
    if not 0 < cycles < count // 2:
        raise SpectrumError(f"{fin_target} Hz lies outside the first Nyquist zone at {fs} Hz")
    return cycles


def spectrum(codes, cycles, fs, bits=BITS):
    """Power spectrum of the codes with a rectangular window.

    The input must be coherent (cycles whole periods, coprime with the record length), so that the whole
    sine falls in one bin. A record that is not coherent is refused rather than windowed.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16 or not np.all(np.isfinite(codes)):
        raise SpectrumError(f"{count} codes, or codes that are not numbers")
    if gcd(int(cycles), count) != 1 or not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not a coherent record")

    half = count // 2
    power = np.abs(np.fft.rfft(codes - np.mean(codes)))[: half + 1] ** 2
    power[1:half] *= 2
    power /= count**2
    full_scale = (2**bits / 2) ** 2 / 2

    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    noise_and_distortion = np.sum(rest)
    if signal <= 0 or noise_and_distortion <= 0:
        raise SpectrumError("no signal, or no noise at all: the codes are not a quantised sine")
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / full_scale)
    return Spectrum(np.arange(half + 1) * fs / count, dbfs, 10 * np.log10(signal / noise_and_distortion),
                    10 * np.log10(signal / np.max(rest)), 10 * np.log10(signal / full_scale))


def worst(values):
    """Index of the lowest value."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return int(np.argmin(values))


def read_spectrum(path):
    """(frequency_hz, dbfs) of a spectrum.csv that the model bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such spectrum")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "frequency_hz,dbfs":
        raise SpectrumError(f"{path}: no frequency_hz,dbfs header")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise SpectrumError(f"{path}: unreadable line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 16 or np.any(np.diff(rows[:, 0]) <= 0):
        raise SpectrumError(f"{path}: not a whole spectrum")
    # a bin with no power at all reads -inf dBFS: the codes are integers, so a bin's sum can be exactly zero
    frequency, dbfs = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(frequency)) or np.any(np.isnan(dbfs)) or np.any(dbfs == np.inf):
        raise SpectrumError(f"{path}: levels that are not numbers")
    return frequency, dbfs


def sndr_of(dbfs):
    """SNDR and SFDR of a spectrum without its DC bin: the largest bin is the signal."""
    power = 10 ** (np.asarray(dbfs) / 10)
    signal = int(np.argmax(power))
    rest = np.delete(power, signal)
    return 10 * np.log10(power[signal] / np.sum(rest)), 10 * np.log10(power[signal] / np.max(rest)), signal


def report(folder, corners, out):
    """Print the spectrum of the corner with the lowest SNDR, and write it under out."""
    results = {}
    for corner in corners:
        frequency, dbfs = read_spectrum(Path(folder) / corner / "spec" / "model" / corner / "spectrum.csv")
        results[corner] = (frequency, dbfs, *sndr_of(dbfs))
    names = list(results)
    corner = names[worst([results[name][2] for name in names])]
    frequency, dbfs, sndr_db, sfdr_db, signal = results[corner]
    for name in names:
        print(f"{name}: worst draw SNDR {results[name][2]:.2f} dB")
    print(f"worst corner {corner}: signal at {frequency[signal] / 1e3:.1f} kHz, {dbfs[signal]:.2f} dBFS, "
          f"SNDR {sndr_db:.2f} dB, ENOB {(sndr_db - 1.76) / 6.02:.2f}, SFDR {sfdr_db:.2f} dB")
    order = np.argsort(dbfs)[::-1]
    print("largest bins besides the signal:")
    for index in [index for index in order if index != signal][:5]:
        print(f"  {frequency[index] / 1e3:9.1f} kHz  {dbfs[index]:7.2f} dBFS")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["frequency_hz,dbfs"] + [f"{f:.6g},{d:.4f}" for f, d in zip(frequency, dbfs)]
    (out / "spectrum.csv").write_text("\n".join(lines) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency / 1e3, dbfs, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model, {corner}, worst of 20 DAC draws: SNDR {sndr_db:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")
    print(f"written {out / 'spectrum.csv'} and {out / 'spectrum.png'}")
    return corner


def main(argv):
    parser = argparse.ArgumentParser(description="The model's spectrum at its worst corner")
    parser.add_argument("folder", help="signoff sim output folders, one a corner")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        report(args.folder, args.corners.split(), args.out)
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
