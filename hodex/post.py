"""Figures of the converter benches, read from the raw file each deck writes.

    python3 -m hodex.post convert [RAW]     codes and err_max_lsb of the DC inputs
    python3 -m hodex.post wake [RAW]        t_wake_us after power-down release
"""
import os
import sys
from pathlib import Path

import numpy as np

from hodex.codes import (BITS, CodeError, check_conversion_period, check_polarity, codes_on_done, crossings,
                         ideal_code, value_at, worst_error)
from hodex.raw import RawFileError, read_traces

TRACES = ["done", "top", "vinp", "vinn", "dvdd", "pd"] + [f"dout{bit}" for bit in range(BITS)]
TOLERANCE_LSB = 3


def supply_level(traces):
    return float(np.median(traces["dvdd"][len(traces["dvdd"]) // 2:]))


def sampled_codes(traces):
    """(DONE time, sampled VINP - VINN, code) for each code.

    The sample is taken when TOP falls; the last fall before a DONE belongs to the
    conversion that DONE ends. Every conversion must take the same number of clocks.
    """
    vdd = supply_level(traces)
    time = traces["time"]
    samples = crossings(time, traces["top"], vdd / 2, rising=False)
    codes = codes_on_done(traces, vdd)
    check_conversion_period([done_time for done_time, _ in codes])
    result = []
    for done_time, code in codes:
        earlier = samples[samples < done_time]
        if len(earlier) == 0:
            raise CodeError(f"DONE at {done_time * 1e9:.1f} ns follows no sample")
        when = earlier[-1]
        vdiff = value_at(time, traces["vinp"], when) - value_at(time, traces["vinn"], when)
        result.append((done_time, vdiff, code))
    return result


def convert_figures(traces, count):
    rows = sampled_codes(traces)
    if len(rows) < count:
        raise CodeError(f"{len(rows)} codes, {count} expected")
    rows = rows[:count]
    vdiffs = [vdiff for _, vdiff, _ in rows]
    codes = [code for _, _, code in rows]
    check_polarity(vdiffs, codes)
    errors = [code - ideal_code(vdiff) for vdiff, code in zip(vdiffs, codes)]
    return rows, errors


def wake_time(traces):
    """PD release to the end of the first conversion from which every code is good."""
    vdd = supply_level(traces)
    releases = crossings(traces["time"], traces["pd"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise CodeError("PD is never released")
    release = releases[-1]
    rows = [row for row in sampled_codes(traces) if row[0] > release]
    if not rows:
        raise CodeError("no code after PD release")
    check_polarity([vdiff for _, vdiff, _ in rows], [code for _, _, code in rows])
    good = [abs(code - ideal_code(vdiff)) <= TOLERANCE_LSB for _, vdiff, code in rows]
    if not good[-1]:
        raise CodeError("the last code is not within 3 LSB")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    if len(rows) - first < 2:
        raise CodeError("fewer than two good codes at the end of the run")
    return rows[first][0] - release, rows


def main(argv):
    if len(argv) < 2 or argv[1] not in ("convert", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.raw"
    path = Path(argv[2]) if len(argv) > 2 else default
    try:
        traces = read_traces(path, TRACES)
        if bench == "convert":
            rows, errors = convert_figures(traces, count=8)
            for (done_time, vdiff, code), error in zip(rows, errors):
                print(f"input {vdiff:+.4f} V: code {code}, error {error:+d} LSB, DONE at {done_time * 1e6:.3f} us")
            for _, _, code in rows:
                print(f"code = {code}")
            worst, _ = worst_error([vdiff for _, vdiff, _ in rows], [code for _, _, code in rows])
            print(f"err_max_lsb = {worst}")
        else:
            t_wake, rows = wake_time(traces)
            for done_time, vdiff, code in rows:
                print(f"input {vdiff:+.4f} V: code {code} (ideal {ideal_code(vdiff)}), DONE at {done_time * 1e6:.3f} us")
            print(f"t_wake_us = {t_wake * 1e6:.4f}")
    except (RawFileError, CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
