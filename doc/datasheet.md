# Hodex datasheet

Hodex is a 10-bit successive-approximation ADC hard macro on SKY130 1.8 V devices. It converts a differential
input of 2 Vpp full scale at 2 MS/s from a 32 MHz clock, and 2.5 MS/s from a 40 MHz clock. It is meant for a
processor's power and thermal telemetry, where sensed rail and diode voltages are converted in bursts and the
macro sleeps in power-down between them. There is no trim, and every figure in this datasheet is untrimmed.

The input is sampled on the bottom plates of two binary-weighted capacitor DACs, one for each side. The
comparator that follows them is three identical resistor-loaded preamplifier stages and a regenerative latch
with an SR latch behind it. While the converter samples, each stage is closed in its own unity-gain loop, and
series storage capacitors between the stages hold what is left of each offset. The loops are opened one after
the other (stage 1, stage 2, stage 3, then the top plates), so each stage's offset and switch injection is
stored by the next one. What remains at the input is a fraction of a millivolt. A constant-gm bias sets the
tail currents, so each stage's gain follows a ratio of resistors over the corners.

## Block diagram

```
 VINP ─TG─┐ bottom plates        top plate P
 VREFP ───┼─ hodex_cdac (P) ── C ──┬─ C1 ─[A1]─ C2 ─[A2]─ C3 ─[A3]─ latch ─ SR ─ Q ─┐   DOUT[9:0]
 VREFN ───┘  512..1 units + dummy  │   hodex_comparator                             │   DONE
 VINN ──────  hodex_cdac (N) ── C ──┴─ (mirror of the P path)                         │    ▲
              top plates ─ switch ─ VCM ─ hodex_vcm (divider between the references)   hodex_seq
 PD ─ hodex_bias (constant-gm, start-up, power-down) ── VBN ─► preamplifier tails    CLK, PD ─►  (DVDD)
 hodex_seq ─► trk, top, fb1..fb3, lat, dac[9:0], dacn[9:0]   (buffered on AVDD inside each analog cell)
```

The sequencer `hodex_seq` is taken through the stock OpenROAD flow on sky130_fd_sc_hd cells and runs on DVDD,
and every converter bench simulates its routed netlist, clock tree included, on the kit's transistor-level cells.
The analog cells buffer its outputs on AVDD. The comparator core is drawn in Magic, and the DAC, VCM and bias
cells are xschem schematics.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.3 to 1.3 V, common mode 0.8 V | differential input, 2 Vpp full scale |
| VREFP, VREFN | input | 1.3 V and 0.3 V | references from the board |
| AVDD, AVSS | supply | 1.62 to 1.98 V | bias, preamplifiers, latch, DAC switches and their drivers |
| DVDD, DVSS | supply | equal to AVDD | the sequencer |
| CLK | input | DVDD logic | 32 MHz for 2 MS/s, 40 MHz for 2.5 MS/s, duty cycle 45 to 55 % |
| PD | input | DVDD logic | power-down when high |
| DOUT[9:0] | output | DVDD logic | conversion result, offset binary |
| DONE | output | DVDD logic | high for one clock when DOUT takes a new code |

The LSB is 2 V/1024 = 1.953 mV. The code is floor((VINP - VINN + 1 V)/LSB), clipped to 0 to 1023, so
VINP - VINN = 0 gives 512 and +0.250 V gives 640.

## Timing

A conversion takes 16 clocks, which is 500 ns at 32 MHz. Every state of the sequencer follows from a 4-bit
count that wraps at 16. The DAC is set at the rising clock edge and the latch is strobed at the falling edge,
so the clock's high time is the comparator's amplify time. That is why the duty cycle must stay between 45 and
55 %.

| Count | At the rising edge | At the falling edge | What happens |
|---|---|---|---|
| 0 to 3 | TRK, TOP, FB1, FB2 and FB3 rise at count 0 | | The bottom plates track the input, the top plates sit at VCM, and each stage stores its offset in unity gain. |
| 4 | FB1 falls | FB2 falls | Stage 1 leaves its loop, then stage 2. |
| 5 | FB3 falls | TOP falls | Stage 3 leaves its loop. The input is sampled when the top-plate switches open. |
| 6 to 15 | TRK falls at count 6, and the DAC takes the code of the trial | LAT strobes the latch | Ten trials, MSB first. Each decision is registered at the next rising edge. |
| 0 of the next conversion | DOUT and DONE | | The LSB decision goes to DOUT and DONE is high for one clock. |

DOUT changes at the rising edge that raises DONE and then holds for the whole next conversion, so it can be
taken at DONE's falling edge or at any time before the next DONE. The input must be settled at TOP's fall,
5.5 clocks into the conversion (172 ns at 32 MHz).

PD resets the sequencer at once: TRK, TOP and FB1 to FB3 rise, and the DAC code clears 3.5 to 5.4 ns later (ff to
ss), after the DAC's reference switches have opened and its top-plate switches have closed (ten delay cells in the
sequencer). PD may rise in any count, with the clock running or stopped. While PD is high, the bias and the VCM
divider are off, DOUT reads 0 and DONE stays low. When PD falls, the sequencer is released two rising clock edges
later and starts a conversion at count 0. The first conversion after release samples while the bias and VCM are
still settling, and the sequencer gives no DONE for it. The first DONE comes about 1.04 us after PD falls and
carries a good code.

## Normal operation

Power the macro up as described under Power-up below, apply CLK and release PD. From then on the converter
converts continuously, one code every 16 clocks, and DONE marks each code. For a burst we release PD, take the
codes on DONE and raise PD again. No code needs to be thrown away, because the first conversion after release
gives no DONE. The table below shows the codes of the eight DC inputs at typical, from the CI run at 2ff36de
(extracted comparator).

| VINP - VINN (V) | -0.990 | -0.700 | -0.333 | -0.0049 | +0.0029 | +0.250 | +0.666 | +0.985 |
|---|---|---|---|---|---|---|---|---|
| Ideal code | 5 | 153 | 341 | 509 | 513 | 640 | 852 | 1016 |
| Code at tt_27C_1v80 | 4 | 153 | 341 | 509 | 513 | 640 | 852 | 1016 |

## Input drive

Every accuracy figure in this datasheet assumes the benches' sources: each input through 50 ohm with 2 pF at the
pin, each reference through 10 ohm with 100 nF of board decoupling, each supply through 1 ohm with 100 nF. The
input is sampled on the bottom plates of both DACs while TRK is high, 5.5 clocks (172 ns at 32 MHz) from the start
of a conversion to TOP's fall. Each side samples onto its array, 0.960 of a 7.21 pF top plate at ss_n40C_1v62 (6.9
pF), 0.951 of 5.83 pF at tt_27C_1v80 (5.5 pF) and 0.939 of 4.66 pF at ff_85C_1v98 (4.4 pF), as the model's fit
gives them in the CI run at 2ff36de. The drive bench (`make drive`, outside CI) converts -0.990 V and then +0.985 V
at ss_n40C_1v62, so that the second sample follows a full-scale step with the bottom plates starting from the
references, and compares the top plates in its trial with those of a settled sample:

| Source impedance at each input | 50 ohm | 600 ohm | 800 ohm | 1 kohm | 2 kohm | 3 kohm |
|---|---|---|---|---|---|---|
| Sample error after a full-scale step, at the top plates | 0.023 LSB | 0.023 LSB | 0.023 LSB | 0.021 LSB | 0.60 LSB | 5.9 LSB |

A source of up to 1 kohm at each input keeps the error after a full-scale step within 0.03 LSB at 32 MHz, and
2 kohm within 0.6 LSB. In the same runs each reference stayed within 0.25 mV of its source's 1.3 or 0.3 V
through 10 ohm with 100 nF. These figures come from `make drive` on the tree of 2ff36de (extracted comparator,
other cells schematic).

A moving input is sampled a little late, and the delay depends on the input level through the input gates'
resistance, which makes distortion. The model bench's tracking run holds both DACs, the VCM cell and the
comparator in its storage loops, tracking a -1 dBFS sine at 999.5 kHz through 50 ohm with 2 pF, and compares
the charge that the top plates would keep at TOP's fall with the source's sine. The CI run at 2ff36de gives:

| -1 dBFS sine at 999.5 kHz, 50 ohm source | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| SINAD of the sampled input | 80.9 dB | 69.0 dB | 98.2 dB |
| third harmonic | -81.6 dBc | -70.3 dBc | -101.6 dBc |
| lag of the sample behind the source | 1.05 ns | 3.97 ns | 0.73 ns |

The model adds this error to every sample of its sine (see Results). A source of higher impedance adds its own
linear lag, and the tracking run has not been run with one.

## Results

Every figure in the table below comes from the CI run at commit 2ff36de, which ran `signoff run` on
`signoff/hodex.toml` and on `signoff/hodex_comparator.toml`. "Extracted comparator" means that the comparator
is the Magic extraction (capacitance only) of the drawn core, while the DAC, VCM and bias cells are xschem
schematics with estimated wire loads and the sequencer is the stock flow's routed netlist on the kit's
transistor-level cells. The converter benches hold the whole macro. The offset, decide and loops benches hold the
comparator behind both DACs, the VCM cell and the bias cell. Where a row runs at several corners, the worst figure
is given with its corner. The limits are the specification's, and rows marked as the project's own are added in
`signoff/hodex.toml` and `signoff/hodex_comparator.toml`.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| accuracy_typical | within 3 LSB | 1 LSB | tt_27C_1v80 | extracted comparator | CI at 2ff36de |
| accuracy | within 3 LSB | 1 LSB | every corner (1 LSB at each) | extracted comparator | CI at 2ff36de |
| accuracy_40mhz (stretch) | within 3 LSB | 1 LSB | tt_27C_1v80, 40 MHz | extracted comparator | CI at 2ff36de |
| active_power | at most 1 mW | 0.776 mW | tt_27C_1v80 | extracted comparator | CI at 2ff36de |
| wake_up | at most 2 us | 1.040 us | ss_n40C_1v62 (1.040 us at tt, 1.039 us at ff) | extracted comparator | CI at 2ff36de |
| power_down_current | at most 5 uA | 0.212 uA | ff_85C_1v98 | extracted comparator | CI at 2ff36de |
| comparator_offset | abs(mean) + 3 sigma at most 2.0 mV, 40 samples | 0.624 mV | ff_85C_1v98 | extracted comparator | CI at 2ff36de |
| decision_time | at most 20 ns | 16.9 ns | ss_n40C_1v62 | extracted comparator | CI at 2ff36de |
| storage_loop_phase_margin | at least 60 deg | 84.0 deg | tt_27C_1v80 | extracted comparator | CI at 2ff36de |
| bias_startup | at most 1000 ns | 101.7 ns | tt_27C_1v80 | schematic (bias cell with three tail loads) | CI at 2ff36de |
| model_sndr | at least 56 dB, -1 dBFS near 1 MHz, each of 20 DAC mismatch draws | 59.87 dB | ss_n40C_1v62 (60.37 dB at tt, 60.22 dB at ff) | model fitted to the extracted comparator, the schematic DAC and its tracking run at the corner | CI at 2ff36de |
| model_sndr_stretch (stretch) | at least 59 dB | 59.87 dB | ss_n40C_1v62 | same | CI at 2ff36de |
| model_agreement | within 1 LSB, eight DC inputs | 1 LSB | tt_27C_1v80 and ss_n40C_1v62 (0 LSB at ff) | model with its noise off against the converter's own codes, extracted comparator | CI at 2ff36de |
| logic_bench | 0 failures | 0 | tt_27C_1v80 (no analog corner) | RTL in Verilator and routed netlist in Icarus | CI at 2ff36de |
| logic_reset | 0 unknown outputs | 0 | tt_27C_1v80 (no analog corner) | RTL and routed netlist in Icarus | CI at 2ff36de |
| flow_violations | 0 | 0 | slow and fast Liberty | sequencer routed by the stock OpenROAD flow | CI at 2ff36de |
| flow_setup_slack | at least 0 ns, 5 % derate | 0.177 ns | slow Liberty (1.804 ns at fast) | same | CI at 2ff36de |
| flow_hold_slack | at least 0 ns, 5 % derate | 0.136 ns | fast Liberty (0.358 ns at slow) | same | CI at 2ff36de |
| decision_time_duty (own row) | at most 20 ns | 18.5 ns | ss_n40C_1v62, 55 % duty | extracted comparator | CI at 2ff36de |
| accuracy_duty (own row) | within 3 LSB | 1 LSB | ss_n40C_1v62, 45 and 55 % duty | extracted comparator | CI at 2ff36de |
| pd_entry_excursion (own row) | at most 0.1 V outside the rails | 0 V | every corner | extracted comparator | CI at 2ff36de |
| convert_excursion (own row) | at most 0.1 V outside the rails | 0.045 V | ss_n40C_1v62 (0.035 V at tt, 0.038 V at ff) | extracted comparator | CI at 2ff36de |
| comparator_hysteresis (own row) | within +/-0.5 mV, each sample | 0.060 mV | ff_85C_1v98 | extracted comparator | CI at 2ff36de |
| sampling_sinad (own row) | at least 61 dB | 69.0 dB | ss_n40C_1v62 (80.9 dB at tt, 98.2 dB at ff) | tracking run: schematic DAC and VCM cell, extracted comparator | CI at 2ff36de |
| alone_decision_time (own row) | at most 20 ns | 17.0 ns | ss_n40C_1v62 | extracted core alone, bias cell schematic | CI at 2ff36de |
| alone_chain_gain (own row) | at least 67 | 253 | ss_n40C_1v62 | extracted core alone, bias cell schematic | CI at 2ff36de |

The comparator offset is abs(mean) + 3 sigma of 40 fixed-seed mismatch samples, with the sample standard
deviation. The mean and sigma are -0.038 and 0.097 mV at tt_27C_1v80, -0.041 and 0.074 mV at ss_n40C_1v62 and
-0.040 and 0.194 mV at ff_85C_1v98, which give 0.328, 0.263 and 0.624 mV. Each trip point is found to 0.047 mV
from the comparator's own decisions after a full-scale trial of each sign, and the hysteresis of every one of the
120 samples lies within -0.045 and +0.060 mV. The decision time runs from the DAC edge to the SR latch's change
of state for 250 uV beyond the measured trip point, after a full-scale trial of the other sign. It is 16.5 ns at
tt_27C_1v80 and 16.4 ns at ff_85C_1v98. The chain gain (A alpha)^3 from the top plates to the latch is 355, 252
and 382 at tt, ss and ff in the decide bench. In the same CI run the drawn core is DRC clean and its netlists
match uniquely in LVS (netgen), and Magic's antenna check in `make layout` finds no violation. The core is
6424 um^2, with 594 fF of extracted wiring capacitance. PD raised in bit 4's trial at +0.985 V leaves the top
plates and stage 1's gates within the rails at every corner (pd_entry_excursion). Through the conversions stage
1's gates rise at most 0.045 V above AVDD, at ss in the first trials of a near-full-scale input.

The model (`hodex/model.py`) is fitted at each corner by the model bench's own simulations of both DACs and the
comparator, and again by each convert run at 32 MHz for the agreement. It converts a -1 dBFS sine of 4096 coherent
samples near 1 MHz at 2 MS/s for 20 fixed-seed DAC mismatch draws, with the kit's MIM mismatch coefficient (0.47 %
um) read from the kit's model at run time. Each sample carries the sampling network's error at its phase of the
sine, harmonics 2 to 15 of the tone as the model bench's tracking run gives them at the corner (see Input drive),
and what those harmonics leave joins the top plates' noise. The fitted figures at tt, ss and ff, referred to the
input, are below. The noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis and
its devices are silent in transient. Each is taken in the state in which it is frozen: the comparator's noise in
the amplify state, stage 3's storage noise as fb3 opens with stages 1 and 2 already amplifying, and the top plates'
charge noise as TOP opens. The model takes the larger of that last figure and kT/C.

| Fitted at the corner (CI at 2ff36de) | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| comparator noise on each decision, estimate | 162 uV rms | 147 uV rms | 178 uV rms |
| stage 3's storage noise once a sample, estimate | 111 uV rms | 99 uV rms | 126 uV rms |
| top plates' charge noise as TOP opens, estimate (kT/C of both DACs) | 37 uV (40 uV) | 27 uV (31 uV) | 46 uV (49 uV) |
| top-plate capacitance, each side | 5.83 pF | 7.21 pF | 4.66 pF |
| array share of the top plate | 0.951 | 0.960 | 0.939 |
| residual offset without mismatch | -6 uV | -13 uV | -2 uV |
| chain gain (A alpha)^3 | 361 | 269 | 382 |
| sampled sine's SINAD in the tracking run (left beyond harmonic 15) | 80.9 dB (0.002 LSB rms) | 69.0 dB (0.020 LSB rms) | 98.2 dB (0.002 LSB rms) |
| lowest SNDR of 20 draws, ENOB and SFDR of that draw | 60.37 dB, 9.74, 79.1 dB | 59.87 dB, 9.65, 69.9 dB | 60.22 dB, 9.71, 80.6 dB |

With its noise off, the model gives 4, 153, 341, 509, 513, 640, 853 and 1016 at every corner. The converter on
transistors gives the same at ff_85C_1v98, 852 for +0.666 V at tt_27C_1v80 and 639 for +0.250 V at ss_n40C_1v62.
Those two inputs lie within 0.01 LSB of a code edge, so the agreement is 1 LSB there. The logic rows come from the
sequencer's self-checking bench, run in Verilator on the RTL from random flip-flop states and in Icarus on the
routed netlist, from its reset test in Icarus, and from the stock OpenROAD flow (sky130hd, slow and fast Liberty
with a 5 % derate, the clock at 25 ns with a 45 % high time, no port buffers, a clock tree of clkbuf_4). The
converter's benches simulate the flow's routed netlist.

Power-down current and active power are bound at one corner each. The converter's power at the other corners
is 0.442 mW at ss_n40C_1v62 and 1.245 mW at ff_85C_1v98 (same run, convert bench). The figures at the crossings
of the specification's ranges in `doc/crossings.md` were run outside CI at commit a5afbc7, before the bias
current was raised, the sequencer's code clear was delayed and the DAC's input gates were widened; they have not
been run again on this design.

## Power by block

The active power row counts AVDD and both references while the converter runs at 2 MS/s. The table splits it by
block. The comparator's figure is its AVDD pin current in the loops bench times AVDD. There the comparator sits in
its sampling state, the latch draws nothing, and the bench prints the pin current over three as the tail current.
The bias figure is the bias cell's own supply current at its operating point in the startup bench, times AVDD. No
bench isolates the VCM divider. Its 140 kohm between the references draws about 7 uA, so about 7 uW, by hand. The
last line before the total is found by difference from the convert bench's p_active_mw, and holds the VCM
divider, the DAC's switching charge from the references and AVDD, the latch and the switch drivers.

| Block | Found from | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| comparator, three preamplifier tails | loops, extracted comparator, CI at 2ff36de | 672 uW | 364 uW | 1111 uW |
| bias | startup, schematic, CI at 2ff36de | 48 uW | 26 uW | 86 uW |
| VCM divider, DAC from the references, latch and switch drivers | by difference | 56 uW | 52 uW | 48 uW |
| total from AVDD and the references | convert, extracted comparator, CI at 2ff36de | 776 uW | 442 uW | 1245 uW |

The tail current is 124, 75 and 187 uA a stage at tt, ss and ff. It follows the constant-gm bias, which is why
the fast corner takes more than 1 mW while the row, bound at typical, is met. The bias current was raised by a
third so that stage 1's self-bias (1.15, 1.19 and 1.10 V) leaves its gates within 0.1 V of AVDD in a full-scale
trial at ss. No run measures the sequencer's power from DVDD.

## Power-up

Bring up AVDD and DVDD first, with PD held high. Then apply the references, then the input, and release PD
last. An input held at up to 1.3 V while AVDD is below about 0.7 V forward-biases the p+ diffusions of the input
transmission gates into their AVDD wells, and the source would then feed AVDD, a latch-up risk. In the same way,
each input must stay below VREFP plus a diode drop whenever it is present, power-down included. The input gates
are on while PD is high, so the bottom plates follow the input, and an input above that level forward-biases the
p+ drains of the VREFP switches into their VREFP wells and feeds the VREFP pin. The VREFP switches and their gate
drivers sit in wells on VREFP, so the references alone feed nothing into AVDD. The benches apply the references
from t = 0, before AVDD, which is the harder order, and the input after AVDD.

After PD falls, the bias is up within 102 ns at tt, 96 ns at ss and 77 ns at ff (bias_startup), and the VCM
divider is boosted for about 0.3 us to charge the top-plate load. The first conversion after release gives no
DONE, and the first DONE, about 1.04 us after release, carries a code within 3 LSB at every corner (wake_up).

![Wake-up from power-down](hodex_wake.png)

The wake-up plot shows the wake run at its worst corner, ss_n40C_1v62, from the CI run at 2ff36de (extracted
comparator). DVDD comes up with PD high, PD falls at 0.5 us, and every code from the first DONE on equals the
ideal code, 341, for VINP - VINN = -0.333 V.

## 2.5 MS/s mode

With a 40 MHz clock the same 16-clock sequence gives 2.5 MS/s. The convert bench at tt_27C_1v80 and 40 MHz
gives all eight codes within 1 LSB (the stretch row accuracy_40mhz) and 0.787 mW, in the CI run at 2ff36de
with the extracted comparator. This mode is specified at typical only, and no other corner has been run at
40 MHz.

## Main curves

Every plot is drawn by `doc/plots.py` from a signoff build folder. The committed plots come from the CI run at
2ff36de, made by `make plots RUN=<its build folder> RUN_NAME="CI at 2ff36de"`, and the layout plot from the CI run
at 0aff3fa, whose drawn core is the same.

![Model spectrum](hodex_spectrum.png)

The spectrum of the model's draw with the lowest SNDR at the corner with the lowest SNDR, ss_n40C_1v62, from the
model bench of the CI run at 2ff36de (model fitted to the extracted comparator, the schematic DAC and its tracking
run). The comparator noise in it is an estimate from `.noise`. The sampling network's third harmonic, at
-70.3 dBc, folds to 998.5 kHz, next to the signal.

![Codes of the eight DC inputs](hodex_codes.png)

The codes of the eight DC inputs against the ideal transfer, with each error in LSB below, for every convert
run of the CI run at 2ff36de (extracted comparator). The three corners run at 32 MHz and 50 % duty, and the
duty and 40 MHz runs are marked. The dashed lines are the 3 LSB limit.

![Comparator offset](hodex_offset.png)

The residual input offset of the 40 mismatch samples at ff_85C_1v98, the corner with the largest
abs(mean) + 3 sigma, from the offset bench of the CI run at 2ff36de (extracted comparator). The shaded band is
mean +/- 3 sigma. The limit of 2.0 mV lies far outside the axis.

![Layout of the comparator core](hodex_comparator_layout.png)

The drawn comparator core (`layout/hodex_comparator.tcl`), plotted by `doc/layout_plot.py` from the GDS that
`make layout` wrote in the CI run at 0aff3fa. The three identical preamplifier stages are stacked under the latch,
each with its load resistors at the top, its input pair in the middle column, its two storage capacitors below
and the antenna diode on its FB line beside the FB buffers.
