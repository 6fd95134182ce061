"""Known answers for the spectrum: an ideal quantizer, white noise of known power, a known spur."""
import numpy as np
import pytest

from hodex.sndr import SpectrumError, coherent_bin, spectrum, worst

FS = 2e6
COUNT = 4096
CYCLES = 2047


def sine(amplitude, cycles=CYCLES, count=COUNT, offset=512.0):
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def test_bin_is_odd_and_near_1_mhz():
    assert coherent_bin(1e6, FS, COUNT) == 2047
    assert coherent_bin(250e3, FS, COUNT) == 511
    with pytest.raises(SpectrumError):
        coherent_bin(1.2e6, FS, COUNT)
    with pytest.raises(SpectrumError):
        coherent_bin(1e6, FS, 4000)


def test_ideal_10_bit_quantizer_at_minus_1_dbfs():
    amplitude = 512 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(sine(amplitude)), 0, 1023)
    result = spectrum(codes, CYCLES, FS)
    # 6.02 N + 1.76 - 1 dB
    assert result.sndr_db == pytest.approx(60.96, abs=0.25)
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.01)
    assert result.enob == pytest.approx(9.834, abs=0.05)
    assert result.frequency_hz[CYCLES] == pytest.approx(999_511.7, abs=0.1)


def test_white_noise_of_known_power():
    rng = np.random.default_rng(7)
    amplitude, sigma = 400.0, 2.0
    codes = sine(amplitude) + rng.normal(0.0, sigma, COUNT)
    result = spectrum(codes, CYCLES, FS)
    # signal power A^2/2 against sigma^2: 43.01 dB
    assert result.sndr_db == pytest.approx(10 * np.log10(amplitude**2 / 2 / sigma**2), abs=0.2)


def test_known_spur():
    amplitude = 400.0
    third = amplitude * 10 ** (-70 / 20)
    codes = sine(amplitude) + third * np.sin(2 * np.pi * (3 * CYCLES % COUNT) * np.arange(COUNT) / COUNT)
    result = spectrum(codes, CYCLES, FS)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.01)
    assert result.sndr_db == pytest.approx(70.0, abs=0.01)


def test_wrong_bin_reads_no_signal():
    codes = np.floor(sine(450.0))
    assert spectrum(codes, CYCLES - 2, FS).sndr_db < -20


def test_incoherent_records_are_refused():
    codes = np.floor(sine(450.0))
    for cycles in (2046, 0, 2048, 3000):
        with pytest.raises(SpectrumError):
            spectrum(codes, cycles, FS)
    with pytest.raises(SpectrumError):
        spectrum(codes[:8], 3, FS)
    with pytest.raises(SpectrumError):
        spectrum(np.full(COUNT, 512.0), CYCLES, FS)
    bad = codes.copy()
    bad[10] = np.nan
    with pytest.raises(SpectrumError):
        spectrum(bad, CYCLES, FS)


def test_worst_is_the_lowest_in_either_order():
    assert worst([60.1, 57.3]) == 1
    assert worst([57.3, 60.1]) == 0
    assert worst([59.0, 56.5, 58.0]) == 1
    with pytest.raises(ValueError):
        worst([])


def write_corner(folder, corner, noise, seed):
    from hodex.model_bench import write_spectrum
    rng = np.random.default_rng(seed)
    codes = np.floor(sine(456.0) + rng.normal(0.0, noise, COUNT))
    place = folder / corner / "spec" / "model" / corner
    place.mkdir(parents=True)
    result = spectrum(codes, CYCLES, FS)
    write_spectrum(place / "spectrum.csv", result)
    return result.sndr_db


def test_spectrum_file_keeps_sndr(tmp_path):
    from hodex.sndr import read_spectrum, sndr_of
    expected = write_corner(tmp_path, "tt", 1.0, 1)
    frequency, dbfs = read_spectrum(tmp_path / "tt" / "spec" / "model" / "tt" / "spectrum.csv")
    assert len(frequency) == COUNT // 2
    assert sndr_of(dbfs)[0] == pytest.approx(expected, abs=0.01)


def test_spectrum_file_with_an_empty_bin(tmp_path):
    from hodex.sndr import SpectrumError, read_spectrum, sndr_of
    expected = write_corner(tmp_path, "tt", 1.0, 1)
    path = tmp_path / "tt" / "spec" / "model" / "tt" / "spectrum.csv"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].split(",")[0] + ",-inf"
    path.write_text("\n".join(lines) + "\n")
    frequency, dbfs = read_spectrum(path)
    assert dbfs[-1] == -np.inf
    assert sndr_of(dbfs)[0] == pytest.approx(expected, abs=0.05)
    for bad in ("nan", "inf"):
        path.write_text("\n".join(lines[:-1] + [lines[-1].split(",")[0] + "," + bad]) + "\n")
        with pytest.raises(SpectrumError):
            read_spectrum(path)


@pytest.mark.parametrize("noisier", ["a", "b"])
def test_report_picks_the_worst_corner_either_way(tmp_path, noisier):
    from hodex.sndr import report
    write_corner(tmp_path, "a", 3.0 if noisier == "a" else 0.5, 1)
    write_corner(tmp_path, "b", 3.0 if noisier == "b" else 0.5, 2)
    assert report(tmp_path, ["a", "b"], tmp_path / "out") == noisier
    assert (tmp_path / "out" / "spectrum.csv").is_file()


def test_report_fails_on_a_missing_or_cut_spectrum(tmp_path):
    from hodex.sndr import main
    write_corner(tmp_path, "a", 1.0, 1)
    assert main([str(tmp_path), "--corners", "a b", "-o", str(tmp_path / "out")]) == 1
    path = tmp_path / "a" / "spec" / "model" / "a" / "spectrum.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10]) + "\n")
    assert main([str(tmp_path), "--corners", "a", "-o", str(tmp_path / "out")]) == 1
    path.write_text("\n".join(lines[:100] + ["2000,-9"]) + "\n")
    assert main([str(tmp_path), "--corners", "a", "-o", str(tmp_path / "out")]) == 1
    path.write_text("\n".join(lines[:100] + ["abc,-9"]) + "\n")
    assert main([str(tmp_path), "--corners", "a", "-o", str(tmp_path / "out")]) == 1
    path.write_text("\n".join(lines[1:]) + "\n")
    assert main([str(tmp_path), "--corners", "a", "-o", str(tmp_path / "out")]) == 1
