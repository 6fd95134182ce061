"""Known answers for the model_noise deck's own measurements, on a stand-in of known gain and noise."""
import numpy as np
import pytest

from deckrun import run_deck

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
KT = BOLTZMANN * KELVIN
FBAND, FMAX = 1e6, 1e11

# the stand-in's values (tests/cases/noise_standin.spice)
C1, CG = 400e-15, 100e-15
RTOP, CTOP, CPAR, RBOT, CBOT = 2e3, 5e-12, 200e-15, 500.0, 300e-15
RSWITCH = 10e3
C_TOTAL = CTOP + CPAR + C1 * CG / (C1 + CG)
WEIGHT = CTOP / C_TOTAL
STAGE = 0.8 * 6

HOLDS = {f"hold_{node}": 1.2 for node in ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n")}
HOLDS |= {"hold_topp": 0.8, "hold_topn": 0.8, "hold_vbn": 0.9, "vdd": 1.8, "dvdd": 1.8}
# the one capacitor of each stand-in DAC sits on bottom plate D9; the others are silent nodes
WEIGHTS = {f"w{side}{name}": 0.0 for side in "pn" for name in [*"9876543210", "dum"]} | {"wp9": WEIGHT, "wn9": WEIGHT}


def above(fband, pole):
    """Share of a single pole's noise that lies above fband."""
    return 1 - 2 / np.pi * np.arctan(fband / pole)


def top_plate_noise():
    """Frequencies, and the noise densities (V^2/Hz) of one top plate's voltage and of its charge over C_total,
    with the top-plate and bottom-plate switches on, by nodal analysis of the stand-in's DAC and stage 1's
    gate: nodes top, bottom, gate."""
    frequency = np.logspace(np.log10(FBAND), np.log10(FMAX), 4001)
    voltage, charge = [], []
    for f in frequency:
        s = 2j * np.pi * f
        admittance = np.array([
            [1 / RTOP + s * (CTOP + CPAR + C1) + 1e-8, -s * CTOP, -s * C1],
            [-s * CTOP, 1 / RBOT + s * (CTOP + CBOT) + 1e-9, 0],
            [-s * C1, 0, s * (C1 + CG) + 1e-8 + 1e-9],
        ])
        impedance = np.linalg.inv(admittance)
        sources = [(0, 4 * KT / RTOP), (1, 4 * KT / RBOT)]
        voltage.append(sum(abs(impedance[0, node]) ** 2 * density for node, density in sources))
        charge.append(sum(abs(impedance[0, node] - WEIGHT * impedance[1, node]) ** 2 * density
                          for node, density in sources))
    return frequency, np.array(voltage), np.array(charge)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    run = run_deck("benches/model_noise.sp", {"benches/comparator_front.spice": "tests/cases/noise_standin.spice"},
                   tmp_path_factory.mktemp("noise"), params=HOLDS | WEIGHTS)
    return {name: values[-1] for name, values in run.figures.items()}


def test_amplify_state(figures):
    # the latch input: kT/C of stage 3's loads on 100 fF, both sides; the switches are off, so the DACs are silent
    latch = np.sqrt(2 * KT / 100e-15 * above(FBAND, 1 / (2 * np.pi * 10e3 * 100e-15)))
    assert figures["latch_in_noise_v"] == pytest.approx(latch, rel=0.02)
    # (0.8 x 6)^3 with stage 3's pole at 10 MHz, 0.8^3 x 36 to stage 3's gates and 0.8^2 x 36 to O2
    assert figures["chain_gain"] == pytest.approx(STAGE**3 / np.hypot(1, 10e6 * 2 * np.pi * 10e3 * 100e-15), rel=0.005)
    assert figures["gate3_gain"] == pytest.approx(0.8 * STAGE**2, rel=0.005)
    assert figures["stage12_gain"] == pytest.approx(STAGE**2, rel=0.005)
    assert figures["amplify_vbn"] == pytest.approx(0.9)


def test_stage3_storage_as_fb3_opens(figures):
    # stage 3's switch: kT/C on 500 fF, both sides; the top plates' difference through stages 1 and 2, less
    # what stage 3's gate follows of O2 through C1 against its switch
    frequency, voltage, _ = top_plate_noise()
    s = 2j * np.pi * frequency
    follows = (1 + s * RSWITCH * CG) / (1 + s * RSWITCH * (C1 + CG))
    amplified = np.trapezoid(STAGE**4 * np.abs(follows) ** 2 * 2 * voltage, frequency)
    switch = 2 * KT / (C1 + CG) * above(FBAND, 1 / (2 * np.pi * RSWITCH * (C1 + CG)))
    assert figures["storage_noise_v"] == pytest.approx(np.sqrt(amplified + switch), rel=0.02)
    # the top plates' share is most of it, and its absence would show
    assert amplified > 10 * switch
    assert figures["sample_vbn"] == pytest.approx(0.9)


def test_top_plates_as_top_opens(figures):
    frequency, voltage, charge = top_plate_noise()
    expected = np.sqrt(2 * np.trapezoid(charge, frequency))
    assert figures["top_noise_v"] == pytest.approx(expected, rel=0.02)
    # near kT/C_total of each plate, and far from the top plate's voltage, which the bottom plate's switch
    # moves through C_top
    assert expected == pytest.approx(np.sqrt(2 * KT / C_TOTAL), rel=0.05)
    assert np.sqrt(2 * np.trapezoid(voltage, frequency)) > 1.5 * expected
    assert figures["top_vbn"] == pytest.approx(0.9)
    assert figures["model_noise_done"] == 1
