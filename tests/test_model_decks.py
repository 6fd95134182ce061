"""Known answers for the model_noise deck's own measurements, on a stand-in of known gain and noise."""
import numpy as np
import pytest

from deckrun import run_deck

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
HOLDS = {f"hold_{node}": 1.2 for node in ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n")}
HOLDS |= {"hold_topp": 0.8, "hold_topn": 0.8, "hold_vbn": 0.9, "vdd": 1.8, "dvdd": 1.8}


def above(fband, pole):
    """Share of a single pole's noise that lies above fband."""
    return 1 - 2 / np.pi * np.arctan(fband / pole)


def test_noise_and_gains(tmp_path):
    run = run_deck("benches/model_noise.sp", {"benches/comparator_front.spice": "tests/cases/noise_standin.spice"},
                   tmp_path, params=HOLDS)
    figures = {name: values[-1] for name, values in run.figures.items()}
    # stage 3's storage voltage: kT/C on 500 fF through the 10 kohm switch, both sides
    storage = np.sqrt(2 * BOLTZMANN * KELVIN / 500e-15 * above(1e6, 1 / (2 * np.pi * 10e3 * 500e-15)))
    assert figures["storage_noise_v"] == pytest.approx(storage, rel=0.02)
    # the latch input: kT/C of stage 3's loads on 100 fF, both sides
    latch = np.sqrt(2 * BOLTZMANN * KELVIN / 100e-15 * above(1e6, 1 / (2 * np.pi * 10e3 * 100e-15)))
    assert figures["latch_in_noise_v"] == pytest.approx(latch, rel=0.02)
    # (0.8 x 6)^3 with stage 3's pole at 10 MHz, and 0.8^3 x 36 to stage 3's gates
    assert figures["chain_gain"] == pytest.approx(4.8**3 / np.hypot(1, 10e6 * 2 * np.pi * 10e3 * 100e-15), rel=0.005)
    assert figures["gate3_gain"] == pytest.approx(0.8**3 * 36, rel=0.005)
    assert figures["sample_vbn"] == pytest.approx(0.9)
    assert figures["model_noise_done"] == 1
