"""Codes read from the converter's DONE and DOUT pins."""
import numpy as np

BITS = 10
FULL_SCALE_CODE = 2**BITS - 1


class CodeError(Exception):
    """Waveforms that do not carry valid codes."""


class PolarityError(CodeError):
    """Codes that fall as the input rises: the comparator decides the wrong way."""


def crossings(time, wave, level, rising=True):
    """Times at which a wave crosses a level, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, when):
    return np.interp(when, time, wave)


def logic_level(value, vdd):
    """0 or 1 for a settled logic level; a level near mid-supply is an error."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise CodeError(f"logic level {value:.3f} V is neither 0 nor 1 at a {vdd:.2f} V supply")


def codes_on_done(traces, vdd):
    """(time of DONE, code) for every complete DONE pulse.

    DOUT changes on the same clock edge as DONE rises, so each code is read in the
    middle of its DONE pulse, never at the edge.
    """
    time, done = traces["time"], traces["done"]
    rises = crossings(time, done, vdd / 2, rising=True)
    falls = crossings(time, done, vdd / 2, rising=False)

    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (rise + later[0])
        code = 0
        for bit in range(BITS):
            level = value_at(time, traces[f"dout{bit}"], middle)
            code |= logic_level(level, vdd) << bit
        result.append((rise, code))
    return result


def check_conversion_period(done_times, clocks=16):
    """Raise CodeError unless every conversion between two DONE pulses takes the same number of clocks.

    A conversion a clock short or long differs from the median interval by 1/16 of it; half a clock is the bound.
    """
    intervals = np.diff(np.asarray(done_times, dtype=float))
    if len(intervals) < 2:
        return
    typical = float(np.median(intervals))
    for index, interval in enumerate(intervals):
        if abs(interval - typical) > typical / (2 * clocks):
            raise CodeError(f"conversion {index + 2} took {interval * 1e9:.1f} ns between DONE pulses, "
                            f"the others {typical * 1e9:.1f} ns ({clocks * interval / typical:.2f} clocks "
                            f"instead of {clocks})")


def ideal_code(vdiff, vrefp=1.3, vrefn=0.3):
    """Offset binary: floor((VINP - VINN + Vref) / LSB), clipped."""
    span = vrefp - vrefn
    lsb = 2 * span / 2**BITS
    return int(np.clip(np.floor((vdiff + span) / lsb), 0, FULL_SCALE_CODE))


def check_polarity(vdiffs, codes):
    """Raise PolarityError when the codes fall as the input rises."""
    vdiffs = np.asarray(vdiffs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(np.unique(vdiffs)) >= 2:
        slope = np.polyfit(vdiffs, codes, 1)[0]
        if slope <= 0:
            raise PolarityError(f"codes fall as the input rises (slope {slope:.1f} codes/V)")
        return
    # one input only: its code must lie on the same side of mid-scale
    for vdiff, code in zip(vdiffs, codes):
        expected = ideal_code(vdiff)
        if abs(expected - 511.5) > 256 and (code - 511.5) * (expected - 511.5) < 0:
            raise PolarityError(f"code {int(code)} for {vdiff:+.4f} V lies on the wrong side of mid-scale")


def worst_error(vdiffs, codes):
    """Largest absolute code error, in LSB, and the input where it falls."""
    errors = [abs(code - ideal_code(vdiff)) for vdiff, code in zip(vdiffs, codes)]
    if not errors:
        raise CodeError("no codes")
    worst = int(np.argmax(errors))
    return errors[worst], vdiffs[worst]
