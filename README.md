# Hodex

Hodex is a 10-bit, 2 MS/s differential successive-approximation ADC hard macro on SKY130 1.8 V devices, for a
processor's power and thermal telemetry. It converts sensed rail and diode voltages in bursts and sleeps in
power-down between them. Its comparator is three identical resistor-loaded preamplifier stages with input offset
storage and a regenerative latch: while the converter samples, each stage sits in its own unity-gain loop and
the series storage capacitors between the stages hold what is left of each offset. There is no trim.

```
 VINP ─TG─┐ bottom plates        top plate P
 VREFP ───┼─ hodex_cdac (P) ── C ──┬─ C1 ─[A1]─ C2 ─[A2]─ C3 ─[A3]─ latch ─ SR ─ Q ─┐   DOUT[9:0]
 VREFN ───┘  512..1 units + dummy  │   hodex_comparator                             │   DONE
 VINN ──────  hodex_cdac (N) ── C ──┴─ (mirror of the P path)                         │    ▲
              top plates ─ switch ─ VCM ─ hodex_vcm (divider between the references)   hodex_seq
 PD ─ hodex_bias (constant-gm, start-up, power-down) ── VBN ─► preamplifier tails    CLK, PD ─►  (DVDD)
 hodex_seq ─► trk, top, fb1..fb3, lat, dac[9:0], dacn[9:0]   (buffered on AVDD inside each analog cell)
```

## Results

The datasheet, `doc/datasheet.md`, gives the design, ports and timing, every row with its limit, figure, corner,
source and run, the fitted model, the power by block, the power-up sequence and the main curves.

Every figure below comes from the CI run at commit 2ff36de (`.ci/run` on a clean clone: 3629 s on 8 cores,
20,723 s of simulation summed over its run folders, over the 10,000 s bound on a slower host than earlier runs'
(`doc/simulation.md`), exit 0), in which `signoff run signoff/hodex.toml` and
`signoff run signoff/hodex_comparator.toml` both ended SIGNOFF PASS with every planted fault caught. In every
bench the comparator is the Magic extraction of the drawn core (`layout/hodex_comparator.tcl`, wiring capacitance
only); the bias, VCM and DAC cells are xschem schematics with their estimated wire loads, and the sequencer is the
stock OpenROAD flow's routed netlist on the kit's transistor-level cells. The "From" column says so as "extracted
comparator". The model's figures come from the model fitted at the corner to its own simulations of the same
cells. Where a row runs at several corners, the worst figure is given with its corner. The limits are the
specification's.

| Row | Limit | Figure | Corner | From | Bench |
|---|---|---|---|---|---|
| accuracy_typical | within 3 LSB | 1 LSB | tt_27C_1v80 | extracted comparator | convert |
| accuracy | within 3 LSB | 1 LSB | every corner | extracted comparator | convert |
| accuracy_40mhz (stretch) | within 3 LSB | 1 LSB | tt_27C_1v80, 40 MHz | extracted comparator | convert |
| active_power | at most 1 mW | 0.776 mW | tt_27C_1v80 | extracted comparator | convert |
| wake_up | at most 2 us | 1.040 us | ss_n40C_1v62 | extracted comparator | wake |
| power_down_current | at most 5 uA | 0.212 uA | ff_85C_1v98 | extracted comparator | pd |
| comparator_offset | abs(mean) + 3 sigma at most 2.0 mV, 40 samples | 0.624 mV | ff_85C_1v98 | extracted comparator | offset |
| decision_time | at most 20 ns | 16.9 ns | ss_n40C_1v62 | extracted comparator | decide |
| storage_loop_phase_margin | at least 60 deg | 84.0 deg | tt_27C_1v80 | extracted comparator | loops |
| bias_startup | at most 1000 ns | 101.7 ns | tt_27C_1v80 | schematic (bias cell alone) | startup |
| model_sndr | at least 56 dB, each of 20 DAC mismatch draws | 59.87 dB | ss_n40C_1v62 | model, with the tracking run's sampling error (comparator noise an estimate from .noise) | model |
| model_sndr_stretch (stretch) | at least 59 dB | 59.87 dB | ss_n40C_1v62 | model | model |
| model_agreement | within 1 LSB | 1 LSB | tt_27C_1v80 and ss_n40C_1v62 | model against extracted comparator | convert |
| logic_bench | 0 failures | 0 | no analog corner | RTL (Verilator) and routed netlist (Icarus) | logic |
| logic_reset | 0 unknown outputs | 0 | no analog corner | RTL and routed netlist (Icarus) | logic |
| flow_violations | 0 | 0 | slow and fast Liberty | routed sequencer | flow |
| flow_setup_slack | at least 0 ns | 0.177 ns | slow Liberty | routed sequencer | flow |
| flow_hold_slack | at least 0 ns | 0.136 ns | fast Liberty | routed sequencer | flow |
| decision_time_duty (own row) | at most 20 ns | 18.5 ns | ss_n40C_1v62, 55 % duty | extracted comparator | decide |
| accuracy_duty (own row) | within 3 LSB | 1 LSB | ss_n40C_1v62, 45 and 55 % duty | extracted comparator | convert |
| pd_entry_excursion (own row) | at most 0.1 V outside the rails | 0 V | every corner | extracted comparator | pd |
| convert_excursion (own row) | at most 0.1 V outside the rails | 0.045 V | ss_n40C_1v62 | extracted comparator | convert |
| comparator_hysteresis (own row) | within +/-0.5 mV, each sample | 0.060 mV | ff_85C_1v98 | extracted comparator | offset |
| sampling_sinad (own row) | at least 61 dB | 69.0 dB | ss_n40C_1v62 | schematic DAC and VCM cell, extracted comparator | model (tracking run) |

The drawn core's own configuration, `signoff/hodex_comparator.toml`, holds DRC, LVS, the extraction and its rows
on the core alone (alone_decision_time 17.0 ns and alone_chain_gain 253, both at ss_n40C_1v62, with VBN from the
bias cell's schematic). The core is 6424 um^2 with 594 fF of extracted wiring capacitance (Magic, C-only); its
layout is `doc/hodex_comparator_layout.png`. signoff runs no antenna rules on it; `make layout` runs Magic's
antenna check and fails on any violation, which `signoff/pending` records as a tool row. For VINP - VINN of
-0.990, -0.700, -0.333, -0.0049, +0.0029, +0.250, +0.666 and +0.985 V the model with its noise off gives 4, 153,
341, 509, 513, 640, 853 and 1016 at every corner, and so does the converter at ff_85C_1v98 and at 40 MHz. The
converter gives 852 for +0.666 V at tt_27C_1v80 and 639 for +0.250 V at ss_n40C_1v62 (also at 45 and 55 % duty):
both inputs lie within 0.01 LSB of a code edge. Where the simulation time goes is in `doc/simulation.md`.

The crossings (`make crossings`, outside CI) ran at commit a5afbc7, before the bias current was raised, the
sequencer's code clear was delayed, the converter took the routed sequencer and the DAC's input gates were widened,
so they do not describe this design. Of the rows, startup, loops, decide (three duties), pd, wake and convert at 32
MHz and 50 % duty ran there, offset ran as one nominal run with no mismatch samples, and accuracy_duty,
accuracy_40mhz and the model rows did not run; two convert runs ran again at commit 67ac568, which changed only a
time-out. Every row that ran was met (`doc/crossings.md`).

## Use

Two commands matter:

    make typ      # the eight-input conversion at typical, printing the codes, then the wake-up run
    make check    # builds everything, runs the Python tests and signoff run on every configuration in signoff/

`make check` is the test command that CI (`.ci/run`) calls. Other targets: `make corners` (every transistor bench
at every corner), `make mc` (40 fixed-seed mismatch samples of the comparator at each corner), `make netlists` and
`make seq` (the build steps; `make seq` runs the stock OpenROAD flow on the sequencer and turns its routed netlist
into SPICE), `make layout` (the comparator core drawn by Magic in batch into `build/layout`, then Magic's antenna
check on it, which fails on any violation), `make pex` (its extracted netlist, then the alone, decide, loops and
one nominal offset run on it at typical), `make logic` (the sequencer's bench and reset test, `make logic-bench`,
as the logic bench runs them, then the stock OpenROAD flow, `make flow`, into `build/flow`), `make crossings` (the
startup, loops, decide, offset, pd, wake and convert benches at the specification's four crossing corners, outside
CI, one target a run, so that `make -j 8 crossings` runs eight at once; figures in `doc/crossings.md`), `make
plots RUN=DIR RUN_NAME=NAME` (the datasheet's plots from a signoff build folder, `PLOTS` picking some of spectrum,
codes, offset and wake), `make model` (the model bench at each corner, its figures printed) and `make sndr` (then
the spectrum of the worst corner, printed and written to `build/sndr` as CSV and PNG), and `make drive` (the
sample after a full-scale input step at ss_n40C_1v62 against the source impedance, outside CI).

The project needs these tools on PATH: `signoff`, the project's sign-off command, which judges every row against
the specification's locked limits (only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`); ngspice, xschem, Magic, netgen, Yosys with
read_slang, Icarus Verilog, Verilator 5, OpenROAD and KLayout; the OpenROAD flow scripts (ORFS) under
`$FLOW_HOME`; the SKY130 kit under `$PDK_ROOT` (`$PDK` = sky130A); and Python 3.11 with the packages of
`pyproject.toml` (NumPy, spicelib, pytest, matplotlib for the plots), which `make venv` installs into `build/venv`.

## Ports

| Port | Dir | Level | Meaning |
|---|---|---|---|
| VINP, VINN | in | 0.3 to 1.3 V, common mode 0.8 V | differential input, 2 Vpp full scale, LSB = 2 V/1024 = 1.953 mV |
| VREFP, VREFN | in | 1.3 V, 0.3 V | references from the board |
| AVDD, AVSS | supply | 1.62 to 1.98 V | bias, preamplifiers, latch, DAC switches and their drivers |
| DVDD, DVSS | supply | equal to AVDD | the sequencer |
| CLK | in | DVDD logic | 32 MHz for 2 MS/s (40 MHz for 2.5 MS/s), 16 clocks a conversion, duty cycle 45 to 55 % |
| PD | in | DVDD logic | 1 = power-down: analog currents off, sequencer held in reset; high through power-up |
| DOUT[9:0] | out | DVDD logic | offset binary: code = floor((VINP - VINN + 1 V)/LSB), clipped to 0..1023 |
| DONE | out | DVDD logic | high for one clock when DOUT takes a new code; no DONE for the first conversion after PD falls |

The DAC is set at the rising clock edge and the latch is strobed at the falling edge, so the clock's high time is
the comparator's amplify time. That is why the duty cycle is bounded: the decide and convert benches also run at
45 and 55 % (rows decision_time_duty and accuracy_duty of `signoff/hodex.toml`).

Power-up: AVDD and DVDD first with PD high, then the references, then the input, then PD low. Keep each input
below VREFP plus a diode drop whenever it is present, power-down included, because an input above it
forward-biases the VREFP switches' diffusions into their wells, as an input above AVDD does into the AVDD wells.
The benches apply the references before AVDD, the harder order; the VREFP switches and their gate drivers sit on
VREFP, so a reference present before AVDD feeds no AVDD well.

### Changes to the plan's block ports

| Block | Change | Why |
|---|---|---|
| hodex_cdac | one more input, DUM, picks the dummy unit's reference (VREFN on the P side, VREFP on the N side) | the N-side DAC then gives exactly the complement level, and the transfer has no half-LSB shift |
| hodex_seq | one more output bus, dacn[9:0], the complement of dac[9:0] | the N-side DAC takes the complement code from the flip-flops, with no inverters between the blocks |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols); `hodex_cdac.sch` is written by `hodex_cdac_gen.py` |
| `netlist/` | `hodex_adc.spice`, the converter above the leaf cells |
| `rtl/`, `logic/` | the sequencer, the gate-netlist-to-SPICE generator, its self-checking bench (`tb_hodex_seq.sv`) and reset test (`tb_hodex_seq_reset.sv`) with `bench.sh`, and `flow.sh` with the flow's configuration, SDC and hooks in `logic/flow/`; the converter simulates the flow's routed netlist |
| `benches/` | ngspice decks, one per bench; `board.spice`, the board around the converter, and `comparator_front.spice`, the front end of the comparator benches; `model_dac.sp` and `model_noise.sp`, the block simulations that the model and convert benches run to fit the model, and `model_track.sp`, the sampling network tracking the model's sine, which the model bench runs; `drive.sp`, the input drive sweep |
| `hodex/` | Python: reading raw files, codes on DONE, the wake-up time, the figures of the sequencer's benches (`logic.py`) and flow (`flow.py`), figures read back from a signoff build folder for the datasheet's plots (`runfolder.py`); the model (`model.py`), its fit to the block simulations (`fit.py`, `blocks.py`, and `tracking.py` for the sampling network), SNDR (`sndr.py`) and the model and convert command benches |
| `tests/` | pytest tests, and `deckrun.py`, which runs a bench's own control text on a stand-in; `tests/cases/` self-made inputs and stand-ins, `tests/faults/` planted faults |
| `layout/` | Magic Tcl scripts of the drawn comparator core: `hodex_preamp.tcl`, `hodex_latch.tcl` and the top cell `hodex_comparator.tcl`; `hodex_antenna.tcl`, the antenna check |
| `signoff/` | `hodex.toml` (the converter, comparator extracted), `hodex_comparator.toml` (the drawn core: DRC, LVS, extraction and its rows alone), the locked `hodex.limits.toml` and `pending` |
| `crossings/` | `hodex.toml`, the crossing corners over `signoff/hodex.toml`, and `collect.py`, the table of their figures |
| `sweeps/` | `hodex.toml`, the drive bench over `signoff/hodex.toml`, run by `make drive` |
| `doc/` | the datasheet (`datasheet.md`) with its plots and their script (`plots.py`), the design review (`design_review.rst`), its test table (`review.md`), the design notes (`design-notes.md`), the figures at the crossings (`crossings.md`), the simulation time of a CI run by bench (`simulation.md`, summed by `python3 -m hodex.runtimes build/signoff`), the layout plot and its script (`layout_plot.py`) |

The locked limits file is kept equal to the project's lock with `rsync -rl --exclude pending ../shared/lock/ .`;
`signoff run` compares it.
