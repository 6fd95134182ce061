"""The comparator benches load Q as the routed sequencer loads cmp: the same cells on the same pins."""
import os
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build/logic/hodex_seq.spice"
BENCHES = ["benches/comparator_front.spice", "benches/alone.sp"]


def kit_pins():
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if len(words) > 2 and words[0].lower() == ".subckt"}


def loads(text, net, pins):
    """Counter of (cell, pin) for every kit-cell instance line with the net on a pin."""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not words[-1].startswith("sky130_fd_sc_hd__"):
            continue
        cell = words[-1]
        for pin, node in zip(pins[cell], words[1:-1]):
            if node == net:
                found[(cell, pin)] += 1
    return found


def test_q_load_is_the_routed_sequencers_cmp_load():
    pins = kit_pins()
    wanted = loads(SEQUENCER.read_text(), "cmp", pins)
    assert wanted, "the routed sequencer has no gate on cmp"
    for bench in BENCHES:
        assert loads((ROOT / bench).read_text(), "q", pins) == wanted, bench


def test_load_reader_counts_pins():
    pins = {"sky130_fd_sc_hd__nor2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    text = "x1 q q 0 0 vdd vdd y1 sky130_fd_sc_hd__nor2_1\nx2 a q 0 0 vdd vdd q sky130_fd_sc_hd__nor2_1\n"
    assert loads(text, "q", pins) == Counter({("sky130_fd_sc_hd__nor2_1", "A"): 1,
                                              ("sky130_fd_sc_hd__nor2_1", "B"): 2,
                                              ("sky130_fd_sc_hd__nor2_1", "Y"): 1})
    with pytest.raises(KeyError):
        loads("x1 q 0 0 0 vdd vdd y sky130_fd_sc_hd__nand9_1\n", "q", pins)
