"""The sampling network's error at the model's tone, from the tracking run (benches/model_track.sp).

While TRK and TOP are high, the charge that has gone through each DAC's VCM port is what its top plate would
hold if TOP fell at that instant. Over whole periods of the tone the difference of the two charges is fitted as

    q(t) = q_0 + i_0 (t - t_0) - C [a_1 sin(theta) + b_1 cos(theta) + sum_h (a_h sin(h theta) + b_h cos(h theta))]

with theta = 2 pi f t + phi the source's own phase, h from 2 to HARMONICS, and i_0 a leak that passes through
the switch without staying on the top plate. C scales the fundamental to the source's amplitude, so
e(theta) = Re sum_h (b_h - j a_h) exp(j h theta) is the error of the sampled VINP - VINN; what the fit leaves
is the residual.
"""
from dataclasses import dataclass

import numpy as np

from hodex import blocks
from hodex.model import Tracking
from hodex.raw import RawFileError, read_traces

DECK = "benches/model_track.sp"
HARMONICS = 15
POINTS = 4000  # a period, on a uniform grid
TRACES = ["vsp", "vsn", "ivcmp", "ivcmn"]
AMPLITUDE_TOLERANCE = 1e-3  # the source's own fundamental against the amplitude asked for


@dataclass
class Window:
    start: float
    periods: int


def integral(time, current):
    """Running integral of a current from the first point, by the trapezoid rule on the solver's own points."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def fit_tracking(time, source, charge, frequency, amplitude, window, lsb):
    """The Tracking of the differential source (V) and charge (C) over the window, and its figures."""
    end = window.start + window.periods / frequency
    if window.periods < 1 or window.start < time[0] or end > time[-1]:
        raise blocks.SimulationError(f"no waveform over {window.start:.4g} to {end:.4g} s")
    grid = np.linspace(window.start, end, POINTS * window.periods, endpoint=False)
    source = np.interp(grid, time, source)
    charge = np.interp(grid, time, charge)
    omega = 2 * np.pi * frequency

    # the source's phase and amplitude
    basis = np.column_stack([np.ones_like(grid), np.sin(omega * grid), np.cos(omega * grid)])
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, source, rcond=None)
    if not np.isclose(np.hypot(sine, cosine), amplitude, rtol=AMPLITUDE_TOLERANCE, atol=0):
        raise blocks.SimulationError(f"the source's sine is {np.hypot(sine, cosine):.5g} V, not {amplitude:.5g} V")
    theta = omega * grid + np.arctan2(cosine, sine)

    columns = [np.ones_like(grid), grid - window.start]
    for order in range(1, HARMONICS + 1):
        columns += [np.sin(order * theta), np.cos(order * theta)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    a, b = weights[2::2], weights[3::2]  # a_h, b_h times -C, h = 1 .. HARMONICS
    capacitance = np.hypot(a[0], b[0]) / amplitude
    if capacitance <= 0:
        raise blocks.SimulationError("the top plates took no charge from the sine")

    harmonics = np.zeros(HARMONICS + 1, dtype=complex)
    harmonics[2:] = -(b[1:] - 1j * a[1:]) / capacitance
    left = charge - basis @ weights
    error = -(basis[:, 4:] @ weights[4:] + left) / capacitance
    tracking = Tracking(frequency, amplitude, harmonics, float(np.std(left) / capacitance))

    # the sampled fundamental, -q/C, is A sin(theta - omega lag)
    lag = np.arctan2(b[0], -a[0]) / omega
    rms = float(np.sqrt(np.mean(error**2)))
    figures = {
        "track_sinad_db": (20 * np.log10(amplitude / np.sqrt(2) / rms), "dB",
                           "the tracked charge against the source's sine, all harmonics and residual"),
        "track_error_lsb": (rms / lsb, "LSB", "rms of the tracked error"),
        "track_hd3_dbc": (20 * np.log10(abs(harmonics[3]) / amplitude), "dBc", "third harmonic of the tracked error"),
        "track_residual_lsb": (tracking.residual / lsb, "LSB",
                               f"rms beyond harmonic {HARMONICS}, taken by the model as noise"),
        "track_lag_ns": (1e9 * lag, "ns", "the sample's lag behind the source's sine"),
    }
    return tracking, figures


def run(corner, frequency, amplitude, lsb):
    """Simulate the tracking run at the corner, then fit it."""
    found = blocks.run(DECK, corner, "model_track", "model_track_done",
                       params={"fin": frequency, "amplitude": amplitude})
    start, periods, simulated = blocks.need(found, ["track_start_s", "track_periods", "track_frequency_hz"],
                                            "model_track")
    if not np.isclose(simulated, frequency, rtol=1e-6, atol=0):
        raise blocks.SimulationError(f"model_track ran at {simulated:.7g} Hz, not {frequency:.7g} Hz")
    time, source, charge = read(corner.folder / "model_track.raw")
    return fit_tracking(time, source, charge, frequency, amplitude, Window(start, int(round(periods))), lsb)


def read(raw):
    """Time, the differential source and the difference of the two VCM ports' integrated charges."""
    try:
        traces = read_traces(raw, TRACES)
    except RawFileError as error:
        raise blocks.SimulationError(str(error)) from error
    time = traces["time"]
    charge = integral(time, traces["ivcmp"]) - integral(time, traces["ivcmn"])
    return time, traces["vsp"] - traces["vsn"], charge
