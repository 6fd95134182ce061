"""The model benches' ngspice runs: logs with errors or cut short, decks, netlists."""
from pathlib import Path

import pytest

from hodex import blocks


LOG = """Circuit: Hodex model fit
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trial_start_s = 6.5e-07
charge_c = 2e-14
held_g1_error = -1.98582E-07
model_dac_done = 1
"""


def test_log_figures():
    found = blocks.check_log(LOG, "model_dac_done", "log")
    assert found["trial_start_s"] == 6.5e-07
    assert found["held_g1_error"] == pytest.approx(-1.98582e-07)


def test_log_cut_short_or_with_errors():
    with pytest.raises(blocks.SimulationError, match="ends before"):
        blocks.check_log(LOG.replace("model_dac_done = 1\n", ""), "model_dac_done", "log")
    with pytest.raises(blocks.SimulationError, match="ends before"):
        blocks.check_log("", "model_dac_done", "log")
    with pytest.raises(blocks.SimulationError, match="Timestep too small"):
        blocks.check_log(LOG + "Error: Timestep too small; time = 1e-07\n", "model_dac_done", "log")
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(LOG + "meas tran vp avg v(topp) from=1 to=2 failed!\n", "model_dac_done", "log")
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(LOG.replace("model_dac_done = 1", "model_dac_done = 0"), "model_dac_done", "log")


def test_need_names_what_is_missing():
    with pytest.raises(blocks.SimulationError, match="chain_gain"):
        blocks.need({"gate3_gain": 30.0}, ["gate3_gain", "chain_gain"], "model_noise")
    assert blocks.need({"gate3_gain": 30.0}, ["gate3_gain"], "model_noise") == [30.0]


SCHEMATIC = """.subckt hodex_comparator AVDD AVSS VBN INP INN FB1 FB2 FB3 LAT Q QB
x1 AVDD AVSS VBN INP INN O1P O1N FB1 hodex_preamp
x4 AVDD AVSS O3P O3N LAT Q QB hodex_latch
.ends
"""
EXTRACTED = """.subckt hodex_comparator AVDD AVSS VBN INP INN FB1 FB2 FB3 LAT Q QB
X4 x3_fp x3_gp sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
X18 x1_gn INN sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends
"""


def test_inner_nets_of_schematic_and_extraction():
    assert not blocks.comparator_is_flat(SCHEMATIC)
    assert blocks.comparator_is_flat(EXTRACTED)
    with pytest.raises(blocks.SimulationError):
        blocks.comparator_is_flat(".subckt hodex_cdac A B\n.ends\n")


def test_deck_text(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("Title line\n.include benches/comparator_front.spice\nRh h xdut.x3.gp 1e8\n"
                    "Es s 0 xdut.x3.gn xdut.o2n 1\n")
    corner = blocks.Corner("tt_27C_1v80", 27.0, 1.8, Path("h.spice"), Path("c.spice"), tmp_path)
    text = blocks.deck_text(body, corner, {"hold_topp": 0.8004202345}, "Vx x 0 1", flat=True).splitlines()
    assert text[:5] == ["Title line", ".include h.spice", ".include c.spice", ".param hold_topp=0.8004202345",
                        "Vx x 0 1"]
    assert text[5] == f".include {blocks.ROOT / 'benches/comparator_front.spice'}"
    assert text[6:] == ["Rh h xdut.x3_gp 1e8", "Es s 0 xdut.x3_gn xdut.o2n 1"]
    assert blocks.deck_text(body, corner).splitlines()[-1] == "Es s 0 xdut.x3.gn xdut.o2n 1"


def test_corner_needs_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.SimulationError, match="not run by signoff"):
        blocks.Corner.from_environment()
    values = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(blocks.SimulationError, match="no such file"):
        blocks.Corner.from_environment()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert blocks.Corner.from_environment().temp == 27.0


def test_run_fails_on_a_deck_that_stops(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    corner = blocks.Corner("tt_27C_1v80", 27.0, 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    body = tmp_path / "body.sp"
    body.write_text("Stops early\nv1 a 0 1\nr1 a 0 1\n.control\nop\necho \"x_v = 1\"\nquit 1\n"
                    "echo \"body_done = 1\"\n.endc\n.end\n")
    with pytest.raises(blocks.SimulationError):
        blocks.run(body, corner, "body", "body_done")
    body.write_text(body.read_text().replace("quit 1\n", ""))
    assert blocks.run(body, corner, "body", "body_done")["x_v"] == 1


def test_run_gives_the_deck_the_kits_behaviour(tmp_path, monkeypatch):
    # another start-up file where signoff would keep its own; the run folder's own comes first
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (elsewhere / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(elsewhere))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(SCHEMATIC)
    corner = blocks.Corner("tt_27C_1v80", 27.0, 1.8, folder / "header.spice", folder / "cells.spice", folder)
    body = tmp_path / "body.sp"
    body.write_text("Behaviour\nv1 a 0 1\nr1 a 0 1\n.control\nop\necho \"behaviour $ngbehavior\"\n"
                    "echo \"threads = $num_threads\"\necho \"body_done = 1\"\n.endc\n.end\n")
    assert blocks.run(body, corner, "body", "body_done")["threads"] == 1
    assert "behaviour hsa" in (folder / "body.log").read_text()
