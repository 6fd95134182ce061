import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hodex.runfolder import (RunFolderError, figures, lowest_sndr_corner, netlist_source, offset_samples,
                             offset_spread, read_spectrum, worst_offset_corner)

CASES = Path(__file__).parent / "cases"
PLOTS = Path(__file__).parent.parent / "doc" / "plots.py"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def offset_run(root, corners):
    for corner, values in corners.items():
        for sample, value in enumerate(values, start=1):
            write(root / "spec" / "offset" / f"{corner}_sample_{sample}" / "run.log",
                  f"vos_mv = {value}\nhysteresis_mv = 0\n")


def model_run(root, corners):
    for corner, values in corners.items():
        write(root / "spec" / "model" / corner / "command.log", "".join(f"sndr_db = {v}\n" for v in values))


def test_figures_reads_every_value(tmp_path):
    write(tmp_path / "run.log", "t_dec_ns = 16.5\nchain_gain = 233\nt_dec_ns = 1.7e1\n")
    assert figures(tmp_path / "run.log", "t_dec_ns") == [16.5, 17.0]


def test_figure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RunFolderError, match="no such run log"):
        figures(tmp_path / "none.log", "vos_mv")
    write(tmp_path / "run.log", "vos_mv_other = 1\n")
    with pytest.raises(RunFolderError, match="prints no vos_mv"):
        figures(tmp_path / "run.log", "vos_mv")
    write(tmp_path / "run.log", "vos_mv = 1.2.3\n")
    with pytest.raises(RunFolderError, match="not a number"):
        figures(tmp_path / "run.log", "vos_mv")


def test_offset_spread_known_answer():
    # mean 1, sample sigma 2: abs(mean) + 3 sigma = 7
    spread, mean, sigma = offset_spread([-1.0, 1.0, 3.0])
    assert (spread, mean, sigma) == pytest.approx((7.0, 1.0, 2.0))
    spread, mean, _ = offset_spread([-3.0, -1.0, 1.0])
    assert (spread, mean) == pytest.approx((7.0, -1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_corner_in_both_orders(order):
    # wide: mean 0, sigma 0.2 gives 0.6; shifted: mean -0.5, sigma 0.02 gives 0.56
    corners = [("wide", [-0.2, 0.0, 0.2]), ("shifted", [-0.52, -0.5, -0.48])]
    corner, spread, mean, sigma = worst_offset_corner(dict(corners[::order]))
    assert corner == "wide"
    assert spread == pytest.approx(0.6)


def test_offset_samples_in_sample_order(tmp_path):
    offset_run(tmp_path, {"tt": [0.1] * 9 + [-0.4], "ss": [0.2, 0.3]})
    samples = offset_samples(tmp_path)
    assert sorted(samples) == ["ss", "tt"]
    assert samples["tt"][-1] == -0.4 and len(samples["tt"]) == 10


def test_offset_sample_without_value_fails(tmp_path):
    offset_run(tmp_path, {"tt": [0.1, 0.2]})
    write(tmp_path / "spec" / "offset" / "tt_sample_3" / "run.log", "search ran off its range\n")
    with pytest.raises(RunFolderError, match="tt_sample_3"):
        offset_samples(tmp_path)


def test_offset_without_samples_fails(tmp_path):
    with pytest.raises(RunFolderError, match="no runs of the offset bench"):
        offset_samples(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_sndr_corner_in_both_orders(tmp_path, order):
    corners = [("tt", [61.0, 60.5]), ("ss", [59.0, 57.2, 58.0]), ("ff", [58.5, 57.9])]
    model_run(tmp_path, dict(corners[::order]))
    assert lowest_sndr_corner(tmp_path) == ("ss", 57.2)


def test_model_run_without_sndr_fails(tmp_path):
    model_run(tmp_path, {"tt": [60.0]})
    write(tmp_path / "spec" / "model" / "ss" / "command.log", "error: fit failed\n")
    with pytest.raises(RunFolderError, match="prints no sndr_db"):
        lowest_sndr_corner(tmp_path)


def spectrum_text(rows=64):
    frequency = np.arange(1, rows + 1) * 1e3
    level = np.full(rows, -90.0)
    level[40] = -1.0
    return "frequency_hz,dbfs\n" + "".join(f"{f},{d}\n" for f, d in zip(frequency, level))


def test_spectrum_reads(tmp_path):
    write(tmp_path / "spectrum.csv", spectrum_text())
    frequency, dbfs = read_spectrum(tmp_path / "spectrum.csv")
    assert len(frequency) == 64 and frequency[40] == 41e3 and dbfs[40] == -1.0


@pytest.mark.parametrize("text", ["", "freq,level\n1,2\n", spectrum_text()[:200],
                                  spectrum_text().replace("-90.0", "nan"),
                                  spectrum_text().replace("\n41000.0,", "\n41000.0;")])
def test_garbled_spectrum_fails(tmp_path, text):
    write(tmp_path / "spectrum.csv", text)
    with pytest.raises(RunFolderError):
        read_spectrum(tmp_path / "spectrum.csv")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(RunFolderError, match="no such spectrum"):
        read_spectrum(tmp_path / "spectrum.csv")


def test_netlist_source(tmp_path):
    netlists = tmp_path / "netlists"
    write(netlists / "hodex_bias.schematic.spice", "* hodex_bias\n")
    write(netlists / "sky130_fd_sc_hd__mux2_1.spice", "* sky130_fd_sc_hd__mux2_1, extracted by Magic\n")
    assert netlist_source(tmp_path) == "schematic"
    write(netlists / "hodex_comparator.spice", "* hodex_comparator, extracted by Magic\n")
    assert netlist_source(tmp_path) == "hodex_comparator extracted, other cells schematic"
    write(netlists / "hodex_vcm.spice", "* hodex_vcm\n")
    with pytest.raises(RunFolderError, match="neither"):
        netlist_source(tmp_path)


def test_plots_fail_on_a_missing_input(tmp_path):
    model_run(tmp_path, {"tt": [60.0]})
    result = subprocess.run([sys.executable, str(PLOTS), str(tmp_path), "spectrum", "--run-name", "case",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "spectrum.csv: no such spectrum" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_offset_plot_names_its_worst_corner(tmp_path):
    offset_run(tmp_path, {"tt": [-0.05, 0.0, 0.05], "ss": [-0.3, 0.0, 0.2]})
    write(tmp_path / "netlists" / "hodex_comparator.spice", "* hodex_comparator, extracted by Magic\n")
    result = subprocess.run([sys.executable, str(PLOTS), str(tmp_path), "offset", "--run-name", "case",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "hodex_offset.png: ss, abs(mean) + 3 sigma 0.788 mV" in result.stdout
    assert (tmp_path / "hodex_offset.png").stat().st_size > 5000


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_wake_plot_takes_the_longest_wake_up(tmp_path, names):
    # wake_4lsb wakes at 2.1 us, wake_known at 1.6 us
    for name, case in zip(names, ["wake_4lsb.sp", "wake_known.sp"]):
        folder = tmp_path / "spec" / "wake" / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / case)
        subprocess.run(["ngspice", "-b", case], cwd=folder, check=True, capture_output=True)
        (folder / "out.raw").rename(folder / "wake.raw")
    write(tmp_path / "netlists" / "hodex_comparator.spice", "* hodex_comparator, extracted by Magic\n")
    result = subprocess.run([sys.executable, str(PLOTS), str(tmp_path), "wake", "--run-name", "case",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"hodex_wake.png: {names[0]}, t_wake 2.1000 us" in result.stdout
