"""Command bench agree: the converter's eight codes on transistors against the model with its noise off.

    python3 -m hodex.agree_bench
"""
import sys
import time

import numpy as np

from hodex import blocks, fit
from hodex.codes import CodeError
from hodex.model import convert
from hodex.post import TRACES, convert_figures
from hodex.raw import RawFileError, read_traces

INPUTS = 8
VCM_IN = 0.8


def agreement(transistor_codes, model_codes):
    """Largest absolute code difference; both lists must hold the same number of codes."""
    if len(transistor_codes) != len(model_codes) or not len(model_codes):
        raise CodeError(f"{len(transistor_codes)} codes from the transistors, {len(model_codes)} from the model")
    return int(np.max(np.abs(np.asarray(transistor_codes) - np.asarray(model_codes))))


def sampled_codes(raw):
    """(sampled VINP - VINN, code) of the eight inputs, from the convert deck's raw file."""
    rows, _ = convert_figures(read_traces(raw, TRACES), count=INPUTS)
    return [vdiff for _, vdiff, _ in rows], [code for _, _, code in rows]


def main():
    start = time.time()
    try:
        corner = blocks.Corner.from_environment()
        blocks.run("benches/convert.sp", corner, "convert", None, minutes=30)
        vdiffs, codes = sampled_codes(corner.folder / "convert.raw")
        converted = time.time()
        fitted = fit.fit(corner)
        vdiffs = np.asarray(vdiffs)
        modelled = convert(fitted.model, VCM_IN + vdiffs / 2, VCM_IN - vdiffs / 2, noise=False)
        worst = agreement(codes, modelled)
    except (blocks.SimulationError, RawFileError, CodeError) as error:
        print(f"agree bench: {error}", file=sys.stderr)
        return 1

    for vdiff, code, model_code in zip(vdiffs, codes, modelled):
        print(f"input {vdiff:+.4f} V: transistors {code}, model {model_code}")
    print(f"agree_lsb = {worst}")
    print(f"agree at {corner.name}: converter {converted - start:.0f} s, model fit {time.time() - converted:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
