"""Known answers for the tracking fit: harmonics of known amplitude and phase, a lag, a leak, a residual that is
no harmonic, the source's own phase, and a tracking run that is missing, short or at another tone."""
import numpy as np
import pytest

from hodex import blocks, tracking
from hodex.model import Tracking

from deckrun import run_deck

F, A, LSB = 999512.0, 0.891, 2.0 / 1024
C = 6.9e-12
OMEGA = 2 * np.pi * F
WINDOW = tracking.Window(2e-6, 2)


def solver_time(seed=5):
    """An uneven time axis, as a solver's, from 0 to 4.2 us."""
    steps = np.random.default_rng(seed).uniform(0.2e-9, 2e-9, 4000)
    return np.concatenate([[0.0], np.cumsum(steps)])[: np.searchsorted(np.cumsum(steps), 4.2e-6) + 2]


def charge_of(time, error, phase=0.7, lag=3e-9, leak=2e-9, extra=None):
    """Source and differential charge: the sample is A sin(theta - omega lag) + error(theta)."""
    theta = OMEGA * time + phase
    sampled = A * np.sin(theta - OMEGA * lag) + error(theta)
    if extra is not None:
        sampled = sampled + extra(time)
    return A * np.sin(theta), 1e-13 + leak * time - C * sampled


def test_integral_of_a_known_current():
    time = solver_time()
    charge = tracking.integral(time, np.cos(OMEGA * time))
    assert charge == pytest.approx(np.sin(OMEGA * time) / OMEGA, abs=1e-4 / OMEGA)
    assert charge[0] == 0


def test_harmonics_lag_and_leak():
    time = solver_time()
    third, fifth = 0.004 * np.exp(0.3j), 0.001 * np.exp(-2.0j)
    source, charge = charge_of(time, lambda t: np.real(third * np.exp(3j * t) + fifth * np.exp(5j * t)))
    found, figures = tracking.fit_tracking(time, source, charge, F, A, WINDOW, LSB)
    assert found.harmonics[3] == pytest.approx(third, abs=2e-6)
    assert found.harmonics[5] == pytest.approx(fifth, abs=2e-6)
    assert np.abs(np.delete(found.harmonics, [3, 5])) == pytest.approx(0, abs=2e-6)
    # what linear interpolation of 2 ns steps leaves
    assert found.residual < 1e-5
    # the error of each harmonic is its amplitude over sqrt(2)
    rms = np.hypot(abs(third), abs(fifth)) / np.sqrt(2)
    assert figures["track_sinad_db"][0] == pytest.approx(20 * np.log10(A / np.sqrt(2) / rms), abs=0.01)
    assert figures["track_error_lsb"][0] == pytest.approx(rms / LSB, rel=1e-3)
    assert figures["track_hd3_dbc"][0] == pytest.approx(20 * np.log10(0.004 / A), abs=0.01)
    assert figures["track_lag_ns"][0] == pytest.approx(3.0, abs=0.01)


def test_error_follows_the_source_phase():
    # the same error at another source phase: e(theta) is tied to the source's phase, not to the time axis
    time = solver_time()
    third = 0.004 * np.exp(1.1j)
    for phase in (0.0, 2.5):
        source, charge = charge_of(time, lambda t: np.real(third * np.exp(3j * t)), phase=phase)
        found, _ = tracking.fit_tracking(time, source, charge, F, A, WINDOW, LSB)
        theta = np.linspace(0, 2 * np.pi, 50)
        assert found.error(A, theta) == pytest.approx(np.real(third * np.exp(3j * theta)), abs=2e-6)


def test_residual_is_what_no_harmonic_holds():
    time = solver_time()
    drift = 0.0003 * np.sqrt(2)
    source, charge = charge_of(time, lambda t: 0 * t, extra=lambda t: drift * np.cos(OMEGA / 2 * (t - WINDOW.start)))
    found, figures = tracking.fit_tracking(time, source, charge, F, A, WINDOW, LSB)
    # a half-frequency tone over two whole periods is orthogonal to every harmonic and to the leak, and comes
    # out whole
    assert found.residual == pytest.approx(0.0003, rel=0.02)
    assert figures["track_residual_lsb"][0] == pytest.approx(0.0003 / LSB, rel=0.02)
    assert figures["track_sinad_db"][0] == pytest.approx(20 * np.log10(A / np.sqrt(2) / 0.0003), abs=0.2)


def test_window_and_amplitude_refused():
    time = solver_time()
    source, charge = charge_of(time, lambda t: 0 * t)
    with pytest.raises(blocks.SimulationError, match="no waveform"):
        tracking.fit_tracking(time, source, charge, F, A, tracking.Window(3e-6, 2), LSB)
    with pytest.raises(blocks.SimulationError, match="source's sine"):
        tracking.fit_tracking(time, source, charge, F, A / 2, WINDOW, LSB)


def test_error_refuses_another_amplitude():
    sampling = Tracking(F, A, np.zeros(4, dtype=complex), 0.0)
    with pytest.raises(ValueError, match="simulated at"):
        sampling.error(A * 0.9, np.zeros(3))


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    corner = blocks.Corner("tt", 27.0, 1.8, tmp_path / "h", tmp_path / "n", tmp_path)
    printed = {"track_start_s": 2e-6, "track_periods": 2, "track_frequency_hz": F, "model_track_done": 1}
    monkeypatch.setattr(blocks, "run", lambda *args, **keywords: printed)
    return corner, printed


def test_missing_raw_file_fails(stubbed):
    corner, _ = stubbed
    with pytest.raises(blocks.SimulationError, match="no such raw file"):
        tracking.run(corner, F, A, LSB)


def test_run_at_another_tone_fails(stubbed):
    corner, printed = stubbed
    printed["track_frequency_hz"] = 1e6
    with pytest.raises(blocks.SimulationError, match="not 999512 Hz"):
        tracking.run(corner, F, A, LSB)


def test_deck_on_a_linear_network(tmp_path):
    # each side a 10 kohm and 5 pF behind the deck's 50 ohm and 2 pF: the sample lags the source by the
    # network's phase and carries no harmonic
    run = run_deck("benches/model_track.sp", {"benches/comparator_front.spice": "tests/cases/track_standin.spice"},
                   tmp_path, params={"fin": F, "amplitude": A, "vdd": 1.8, "dvdd": 1.8})
    assert run.figures["model_track_done"] == [1]
    assert run.figures["track_frequency_hz"] == [pytest.approx(F, rel=1e-6)]
    window = tracking.Window(run.figures["track_start_s"][0], int(run.figures["track_periods"][0]))
    _, figures = tracking.fit_tracking(*tracking.read(tmp_path / "model_track.raw"), F, A, window, LSB)
    s = 1j * OMEGA
    pin = 1 / (1 + 50 * (s * 2e-12 + 1 / (10e3 + 1 / (s * 5e-12))))
    plate = pin / (1 + s * 10e3 * 5e-12)
    assert figures["track_lag_ns"][0] == pytest.approx(-1e9 * np.angle(plate) / OMEGA, rel=2e-3)
    assert figures["track_sinad_db"][0] > 90

