"""Figures read back from a signoff build folder (build/signoff/NAME), for the datasheet's plots."""
import re
from pathlib import Path

import numpy as np

from hodex import sndr

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class RunFolderError(Exception):
    """A build folder that lacks a file or figure a plot needs."""


def figures(log, name):
    """Every value printed as 'name = value' in a run log."""
    log = Path(log)
    if not log.is_file():
        raise RunFolderError(f"{log}: no such run log")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise RunFolderError(f"{log}: '{line.strip()}' is not a number") from None
    if not values:
        raise RunFolderError(f"{log}: prints no {name}")
    return values


def runs(run, bench):
    """Run folders of one bench, by name (a corner, with any parameters after it)."""
    folder = Path(run) / "spec" / bench
    found = {path.name: path for path in sorted(folder.iterdir())} if folder.is_dir() else {}
    if not found:
        raise RunFolderError(f"{folder}: no runs of the {bench} bench")
    return found


def offset_samples(run, figure="vos_mv"):
    """The offset bench's mismatch samples, corner by corner, in sample order."""
    by_corner = {}
    for name, path in runs(run, "offset").items():
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        values = figures(path / "run.log", figure)
        if len(values) != 1:
            raise RunFolderError(f"{path / 'run.log'}: {len(values)} values of {figure}, one expected")
        by_corner.setdefault(match.group(1), []).append((int(match.group(2)), values[0]))
    if not by_corner:
        raise RunFolderError(f"{Path(run) / 'spec' / 'offset'}: no mismatch samples")
    return {corner: np.array([value for _, value in sorted(rows)]) for corner, rows in by_corner.items()}


def offset_spread(samples):
    """abs(mean) + 3 sigma, with the sample standard deviation."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise RunFolderError(f"{len(samples)} offset samples: a spread needs two or more")
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def worst_offset_corner(by_corner):
    """The corner with the largest abs(mean) + 3 sigma, and that figure, mean and sigma."""
    spreads = {corner: offset_spread(values) for corner, values in by_corner.items()}
    corner = max(spreads, key=lambda name: spreads[name][0])
    return (corner,) + spreads[corner]


def lowest_sndr_corner(run):
    """The model run with the lowest sndr_db, and that figure; a command bench's output is its command.log."""
    lowest = {name: min(figures(path / "command.log", "sndr_db")) for name, path in runs(run, "model").items()}
    corner = min(lowest, key=lowest.get)
    return corner, lowest[corner]


def read_spectrum(path):
    """frequency_hz and dbfs columns of a model spectrum, after its header line."""
    try:
        return sndr.read_spectrum(path)
    except sndr.SpectrumError as error:
        raise RunFolderError(str(error)) from None


def netlist_source(run):
    """Which of the project's cells the run simulated as extracted layout, in words."""
    folder = Path(run) / "netlists"
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        cell = path.name.split(".")[0]
        if cell.startswith("sky130_"):
            continue
        if path.name.endswith(".schematic.spice"):
            schematic.append(cell)
        elif "extracted" in path.read_text(errors="replace").split("\n", 1)[0]:
            extracted.append(cell)
        else:
            raise RunFolderError(f"{path}: neither a schematic nor an extraction")
    if not extracted and not schematic:
        raise RunFolderError(f"{folder}: no netlists of the project's cells")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{', '.join(extracted)} extracted, other cells schematic"
