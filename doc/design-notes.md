# Design notes

Each design failure met on the way, with the run that showed it, its cause and its fix. Runs are `signoff sim`
runs of the named bench on the schematic netlists unless a note says otherwise.

## Bias

**Bias locked up at the slow corner.** startup at ss_n40C_1v62: the core sat at VBP = VBN = 0.61 V and 0.2 uA.
The start-up device ran from VBP to VBN and shorted them together. It now only pulls VBP to AVSS, and lets go
once VBN is up.

**Bias mismatch too large.** startup with 12 mismatch samples at tt_27C_1v80: sigma of the bias current was 9 %.
The mirror and the K = 4 pair were small. Larger M1 to M4 brought it to 4.4 %.

**Stage 1's gates rose above AVDD in full-scale trials at the slow corner.** convert at ss_n40C_1v62 (extracted
comparator) read 0.141 V from PD release on: in the MSB trial of a near-full-scale input each top plate moves by
about 0.47 V, and stage 1's gate, stored at its self-bias of 1.29 V, follows it to 1.76 V with AVDD at 1.62 V.
A scratch copy of decide that printed the gates' largest rise over AVDD gave 0.130 V at ss with the bias
resistor at L = 28.6 um, 0.067 V at 26.1 um and 0.036 V at 25 um. The bias resistor is now 25 um: 31 % more tail
current (75, 124 and 187 uA a stage at ss, tt and ff in the loops bench), self-bias 1.19, 1.15 and 1.10 V, chain
gain 251 at ss against 156, and the same decision times. In the CI run at 0aff3fa convert reads 0.034, 0.049
and 0.037 V at tt, ss and ff, and 0.763 mW at tt.

## Common mode

**VCM too slow after power-down.** A scratch DAC check at ss_n40C_1v62: the plain 140 kohm divider, loaded by
both DACs' top-plate switches (about 17 pF at cap high), had a 0.59 us time constant and left VCM 75 mV low 1 us
after release; a 1 um power-down switch left it 29 mV low besides. A one-shot boost now drives VCM through a
6 kohm pair for about 0.3 us after PD release, and the power-down switch is 24 um wide.

**Boost settled 50 mV low.** Same check: the boost switches sat next to VCM and carried the arm current, so their
gate drives differed. They moved to the reference ends, where the gate drive is fixed, with matched widths.

**Boost turn-off kicked VCM.** Same check: slow gate edges let one arm conduct alone for about 1 ns and moved VCM
by -10 mV (+12 mV with the order reversed). Sharpening inverters and a fixed order (the NMOS side opens first)
removed it.

## DAC

**VREFP fed the AVDD wells while AVDD was down.** A scratch code check at tt_27C_1v80, and the first converter
run's operating point (3.8 mA from VREFP at t = 0): with AVDD at 0 V the VREFP switches' gates were at 0 V too, so
VREFP flowed through them and the input gates' PMOS drains into the AVDD well, leaving the 100 nF reference 37 mV
low and recovering with a 1 us time constant (0.5 LSB of gain error at -0.75 V). The gate drivers of every VREFP
switch (DAC and VCM) now run from VREFP.

**Power-down leakage.** A scratch conversion check at ff_85C_1v98: pfet_01v8 at L = 0.15 with VGS = 0 leaks about
52 nA/um there, which made 4.75 uA of power-down current in the DAC and VCM cells alone. Logic PMOS went to
L = 0.2 (0.13 nA/um) and the VREFP switches to L = 0.18 at W = 48 um: 0.023 uA.

**Top plates left the rails as sampling started.** A converter run at ss_n40C_1v62 after a code near full
scale: the top plates swung to -0.15 and 1.73 V and stage 1's gate to 2.04 V for about 1.5 ns. The sequencer
cleared the DAC code at the same edge where TRK rose, and the reference switches stay on through the
break-before-make delay, so every bottom plate stepped to one reference before the input gates closed. The
sequencer now holds the code through count 0 and clears it at its end. The same run repeated with inputs of
+0.95, 0 and -0.95 V (a scratch copy of the convert bench, schematic comparator) kept the top plates between 0.18
and 1.26 V; stage 1's gate still reaches 1.77 V, 0.15 V above AVDD, during the MSB trial, which is the trial's
residue and not the sampling edge.

**Conversions remember the previous input.** Held-out conversions of one input gave codes one apart. A scratch
copy of the convert bench at ss_n40C_1v62 (extracted comparator) converted +0.95, 0, -0.95 and 0 V: 1 ns before
TOP opens, while both top plates are still switched to VCM, they stand +0.09 mV apart after the +0.95 V input and
-0.14 mV apart after the -0.95 V input, so the sample carries about 0.1 LSB of the previous input. The memory is
in the DAC's top-plate sampling: with the references ideal (1 mohm) or the input source ideal the figures stay
within 0.02 mV of these, with VCM from an ideal source they grow to +-0.24 mV, and the comparator's own
hysteresis reads below 0.05 mV in the offset bench. At tt_27C_1v80 the same test shows no difference at 0.01 mV.
It is left as it is: 0.1 LSB after a full-scale step stays far inside the accuracy rows.

**The sample lagged the input by a delay that moved with its level.** No bench sampled a moving input, and the
model sampled ideally, so model_sndr read 60.54 dB at ss_n40C_1v62 on a converter that distorts a -1 dBFS sine
near 1 MHz. The model bench's tracking run (`benches/model_track.sp`: both DACs, the VCM cell and the comparator
in its loops, tracking the sine through 50 ohm with 2 pF) gave 44.4 dB SINAD at ss (third harmonic -46.1 dBc,
the sample 19.7 ns behind the source), 54.9 dB at tt and 69.0 dB at ff, and model_sndr 44.3 dB at ss. The
low-Vt input gates (10 um for D9) conduct weakly around the 0.8 V common mode at ss, -40 C, 1.62 V (0.96 kohm at
0.8 V, 2.2 kohm at 0.9 V), so the sample's lag follows the input level, which is odd-order distortion. Scratch
runs of the same deck with the generator's widths changed, at ss: gates 4 and 8 times wider gave 54.3 and
53.8 dB, because the top-plate switch (6 um, 2.5 kohm) then set a 17 ns lag and swung the top plate by
+-48 mV. With the gates at 160 um, the top-plate switch at 6, 12, 18, 24 and 48 um gave 53.0, 71.5, 70.2, 69.0
and 68.0 dB; 12 um lies next to the cliff at 6 um, so it is 24 um. The gates' drivers stay a tenth of their
gates, the phase buffers that drive them went from 1/2 to 4/8 um, and the top-plate switch's PMOS has a driver
of its own. The tracking run now gives 69.0 dB at ss (lag 4.0 ns), 80.9 dB at tt and 98.2 dB at ff, and
model_sndr 59.87, 60.37 and 60.22 dB (`signoff sim` of the model bench, extracted comparator, schematic DAC).
A scratch run of the converter's own sampling sequence on the front end at ss (32 conversions of a 937.5 kHz
sine, each tracked for 5.5 clocks from the previous code's reference levels and read at the top plates at the
end of a trial at the ideal code) gave 45.8 dB before and 71.0 dB after, so the tracking run, which holds no
previous code, does not read high. In a scratch trial at ss the MSB's bottom plate settles within 1/4 LSB
8.80 ns after its code edge, against 8.54 ns with the narrow gates. The wider top-plate switch injects more
charge, and its mismatch shows at ff: comparator_offset there reads 0.624 mV (sigma 0.194 mV) in the CI run at
2ff36de against 0.287 mV (sigma 0.091 mV) at 0aff3fa, and a scratch offset run at ff with the switch at 6 um and
the gates at 160 um read 0.296 mV (sigma 0.087 mV). The switch stays at 24 um, with the offset at a third of its
2.0 mV limit and clear of the distortion cliff below 12 um.

## Converter benches

**The first converter run took over 20 minutes.** convert at tt_27C_1v80 did not finish within the 20-minute
limit. ngspice caps its internal step at the print step when no maximum step is given, so `tran 0.1n` forced
7,300 steps for 0.7 us. A 1 ns print step with a 5 ns maximum step took it to 776 steps, and KLU halved the time
of each: the whole eight-input run now takes 5.3 to 6.5 minutes on one thread in CI.

**Decide could be judged on one sign.** A stand-in run of the decide deck (`tests/cases/comparator_standin.spice`
with Q's rising edge 15 ns late) left the + sign run undecided within its trial and still printed the - sign's
t_dec_ns, so decision_time would have been judged on that one value. The deck now prints both times only when
the SR latch changes state after both signs, and otherwise names the sign that did not; the pytest case
test_decide_one_sign_late_gives_no_time holds it. decide at tt_27C_1v80 on the extracted comparator gives the
same 16.27 and 16.51 ns as before the change.

**CI took 45 minutes on the extracted comparator.** The CI run at commit 038e76b took 2693 s, 2469 s of it in
signoff's spec check of `signoff/hodex.toml`: 120 offset samples at 85 to 96 s each (eight at once on 8 cores,
reltol 3e-4, about 23 minutes), the convert runs at about 10 minutes and the wake runs at about 6 minutes each. The
CI run at commit 814f40a took 3004 s, 2778 s of it in the spec check. Against the schematic comparator at reltol
1e-3 the offset sample took 15 s and the whole CI 18 minutes. It is left as it is, within the 120-minute bound of
CI; the offset search (+/-3 mV in 7 steps for each pre-trial sign, after two warm-up cycles) is where time would be
won. The CI run at commit 2046a9e took 3555 s, 3260 s of it in the spec check: the offset samples at 100 to 114 s
each, the six convert runs at 780 to 926 s now that the deck runs at reltol 3e-4, the three agree runs at 782 to
885 s (each one a whole convert run), and the wake runs at 426 to 481 s; the planted faults took 252 s.

**Converter runs cost the CI more than two cores allow.** The CI run at b867a69 spent about 17,200 s over its run
folders. Convert is now one command bench that fits the model at its corner from its own block runs (the agree
bench, which ran the same eight conversions again, is gone), the run ends 3 clocks into the tenth conversion,
wake runs four conversions instead of five, and the offset and decide searches place their trials from the latch
input's linear level (see the comparator notes). Where a converter run's time goes, from a tt run replayed in
parts: the whole converter 556 s, the sequencer alone 232 s, the analog cells alone 114 s; each iteration costs
both parts, and the sequencer is about 70 % of it. A 10 ns maximum step, more iterations a step and gear
integration did not help; device bypass (`bypass=1`) took a quarter off convert and a fifth off wake with the same
codes, t_wake_us and power within 0.02 % at tt, ss and ff, but moved the power-down leakage of pd by a fifth, so pd
runs without it. reltol stays 3e-4: at 1e-3 the routed sequencer no longer missed a clock edge at ff, but the code
of -0.990 V at ss moved from 4 to 5 (its LSB decision sees about 35 mV at the latch). The times are in
`doc/simulation.md`.

## Model

**Large steps read the top plate's parasitics as bit weight.** The first model bench at tt_27C_1v80 stepped
each bit alone from code 512 and read the MSB as 513.7 and D8 as 256.9 units of the LSB. The rest of the top
plate (the comparator's input through its storage capacitor, the top-plate switch's junctions) is nonlinear,
and a 0.5 V step averages it over a range that no decision uses: at every decision that matters both top
plates are back near VCM, so that charge drops out of the conversion. The DAC run now moves each bit against
all the bits below it and the dummy unit (code A to A - 1 with the dummy on VREFP), a step of a few LSB, and
builds the weights up from the dummy. The largest step error at a carry now reads 0.011 to 0.016 LSB over the
three corners (dac_dnl_lsb); the pytest case test_weights_of_a_nonlinear_top_plate holds the method.

**The first DAC run took 4 minutes.** At reltol 1e-5 with a 0.2 ns step the DAC run took 247 s at
tt_27C_1v80, and `echo` printed its window levels to 6 digits. It now writes a raw file that the bench
averages over 4 ns a window, at reltol 1e-4 and a 0.5 ns step: 23 s, with the weights binary to 0.03 % on
both sides.

**The planted DAC fault stopped the model bench.** With D6 at 46 units (`tests/faults/dac_bit_mistyped.patch`)
code 512 left 18 LSB on the top plates, the comparator sat saturated where the bench read its rest, and the
noise run found no gain, so the bench exited with no figure, which is no catch. The comparator's rest is now
read between the top plates' release and the first trial, where both DACs' bottom plates are still on the
inputs and the top plates hold exactly the sample whatever the weights are. With the fault, model_sndr reads
31.6 dB at every corner.

**The model disagreed with the converter by 2 LSB at the slow corner.** agree at ss_n40C_1v62 gave transistor
codes 6, 154, 342, 510, 514, 640, 851, 1015 against the model's 4, 153, 341, 509, 513, 640, 853, 1016. A
copy of the convert deck that saved the top plates and the latch input showed the top plates within 0.2 mV of
the model at every strobe, and the latch deciding against its own input of 130 to 360 mV in 7 of the 80
trials, 5 of them at bit 1. The same deck at reltol 3e-4 (the comparator benches' value) took every decision
with its input and gave exactly the model's codes. The convert deck now runs at 3e-4 (see also the sequencer
note on a conversion of 15 clocks), which takes 13 to 14 minutes a corner against 9 to 11 at 1e-3; agree_lsb is
then 0 at all three corners. The convert figures of the CI run at 814f40a were made at 1e-3, so its codes at the
slow corner may carry these errors.

**Stage 3's storage noise was taken in the wrong state.** model_noise.sp closed fb1, fb2 and fb3 together, but
fb3 opens half a clock after fb2: stages 1 and 2 then amplify, and stage 3's storage capacitors freeze A1 A2 times
stage 1's noise. Taken with fb3, TOP and TRK on and fb1, fb2 off, and referred to the input by the gain of stages 1
and 2 (30.4 at ss, not the 27.2 to stage 3's gates), it reads 115, 104 and 128 uV at tt, ss and ff against 7.7,
7.9 and 8.3 uV (model bench, schematic DAC and extracted comparator, before the bias change). The top plate's
charge noise with every loop open reads below kT/C (a MOS switch is quieter than a resistor of its size), so the
model keeps kT/C. The lowest SNDR of 20 draws fell from 60.61, 60.69 and 60.52 dB to 60.36, 60.51 and 60.18 dB.
A hand run of the fit also used another ngspice behaviour than signoff's (VBN 0.859 V against 0.840 V at ss):
each deck that hodex.blocks writes now runs with the kit's `.spiceinit` in its folder.

## Sequencer

**Synthesis check failed on undriven nets.** Yosys `check -assert` reported 37 nets used with no driver, because
it did not know the kit cells' pin directions. The script reads the Liberty with `read_liberty -lib` before
synthesis.

**Removal check on the PD synchroniser failed.** A scratch OpenSTA run at the slow corner showed -0.61 ns of
removal slack with PD timed as a synchronous input. PD is asynchronous, which is what the two-stage synchroniser
is for, so PD is a false path in the timing constraints.

**The sequencer alone took 18 minutes at transistor level.** A scratch eight-conversion run at tt_27C_1v80 with a
0.1 ns step: the kit's models give every transistor body-resistor nodes, so each Newton iteration of 1,500
transistors costs about 6 ms. A 1 ns print step (the same cure as the converter's) and a SAR register written as
set, keep and clear (1,537 to 1,466 transistors) took it to about 6 minutes.

**RTL bench reported 36 wrong codes.** The bench changed its target code in the middle of a conversion, so the
conversion in flight mixed two targets. A target change now skips the code check of that conversion.

**The sequencer cleared the code too early.** See the DAC note on the top plates: the SAR register now clears at
the end of count 0, and the RTL bench expects the previous code, with bit 0 set, through count 0.

**The Verilator bench reported 88 failures on DONE.** The first Verilator run of the RTL bench: the model marked
the DONE that a partial conversion leaves after a random state as 1'bx, meaning not checked, and Verilator, with
two states, read it as 0. A separate flag now marks that DONE; Verilator and Icarus give 0 failures.

**The stock flow timed a 50 % clock after global routing.** The first flow run: ORFS's write_ref_sdc.tcl, at
the end of global routing, defines the clock again with its period alone, so 5_1_grt.sdc and every later stage
lost the 45 % waveform and the final report timed cnt to fb2n against a falling edge at 12.5 ns, not 11.25 ns.
A POST_GLOBAL_ROUTE_TCL (`logic/flow/post_grt.tcl`) reads the SDC again, and `hodex.flow` gives no figure when
the final SDC's clock differs from the project's.

**Outputs missed a 2 ns budget at the slow corner.** The same run, with each output due within 2 ns of its clock
edge and cmp bounded at 22 ns: top arrived at 2.59 ns (0.96 ns of clock tree from the 0.5 ns CLK edge, 0.75 ns
flip-flop, 0.60 ns OR gate, 0.29 ns output buffer). The tree alone takes half the budget, so the outputs are now
due within 3 ns, and cmp's bound, 20 ns from the latest DAC edge, moved with it to 23 ns. `signoff sim
signoff/hodex.toml flow` (`logic/flow.sh`, 2 threads, 79 s): no routing violation; worst setup slack 0.254 ns at
the slow corner (fb2, and 0.52 ns on cmp to dac[2]) and 1.601 ns at the fast one; worst hold slack 0.091 ns at the
slow corner (the removal check of rsync[1] at dac[2]) and 0.102 ns at the fast one.

**A conversion took 15 clocks at the fast corner.** The wake and convert runs of the CI run at 814f40a at
ff_85C_1v98: one conversion was a clock short (wake: DONE at 2008.3 ns, not 2039.5 ns; convert: the ninth
conversion, after the eight judged codes), so no row caught it. A scratch wake run at that corner that saved the
sequencer's count showed it step from 1 to 3: cnt0's flip-flop, whose D is its own Q through one inverter,
kept its state through a clean 0.5 ns clock edge. Every flip-flop shares the one clock node, so no skew sets a
race. The same run at reltol 1e-4 and at 3e-4 counts every clock (4.6 min at 1e-3, 7.3 min at 3e-4 on one
thread), so the miss came from the solver's tolerance on the flip-flop's internal nodes. Convert and wake now
run at reltol 3e-4, and `hodex.post` fails a run in which any conversion between two DONE pulses takes another
number of clocks than the rest (it fails both raw files of that CI run at ff_85C_1v98 and passes the others).

**PD in a trial kicked the floating top plates.** pd with PD raised half-way through bit 4's trial at +0.985 V, at
ss_n40C_1v62: TOPP fell to -0.167 V and stage 1's gate rose to 2.081 V (0.461 V outside the rails). The reset
cleared the code 1.16 ns after PD while TRK rose at 1.47 ns, and the DAC's C phase ended only 2.59 ns after PD:
the bottom plates left their references with the top plates floating. The code's clear now comes through ten delay
cells, and the code holds at clock edges while the reset is asserted. With the flow's default clock tree the code
then moves 5.39 ns after PD, against 2.61 ns for C_G and 2.41 ns for the top-plate switches' gate, and the
excursion reads 0 at ss and ff. Four delay cells gave 2.71 ns, too close to C_G's fall.

**The flow took the delay cells apart.** With set_dont_touch on the delay instances the resizer stopped with
RSZ-3006 (no buffer could go before the chain's first load), and a netlist that skipped the flow's synthesis lost
nine of the ten cells to remove_buffers. The nets inside the chain are kept instead, and the flow check fails
unless the routed netlist holds every delay cell that the RTL asks for.

**The routed sequencer costs more to simulate.** The sequencer alone, 3 us at tt, one thread, three runs at once:
84 s for the Yosys netlist (106 cells), 143 s for the flow's routed netlist (157 cells, its clock tree of five
clkbuf_16 included), 119 s for the Yosys netlist taken through the flow. Small clock buffers (CTS_BUF_LIST
clkbuf_4) saved 7 %, and an area-driven synthesis gave 176 cells. The converter simulates the flow's netlist as it
comes.

## Comparator

**Offset bench took almost 5 minutes a sample.** offset with no mismatch at tt_27C_1v80: the 0.1 ns print step
capped the internal step and gave 19,000 time points. A 5 ns print step, one flip-flop clock edge a cycle, KLU and
eight search cycles over +-3 mV took it to 15 to 17 s. A run at reltol 1e-4 with a 0.5 ns step gave the same trip
points; trtol = 20 and bypass = 1 moved one sample's trip by 0.1 to 0.15 mV and were not used.

**SR latch hysteresis of +-8 mV.** A scratch staircase test of the latch: the first SR latch, made of NAND gates,
loaded X and Y with a gate capacitance that depended on its own state. Inverters on X and Y now buffer a NOR SR
latch, and the hysteresis is below the test's 0.25 mV step.

**Latch offset sigma 11.8 mV at the slow corner.** 30 mismatch samples of the latch alone at ss_n40C_1v62: the
cross-coupled pairs (W = 1.5, L = 0.15) dominated. At W = 2, L = 0.3 it is 5.3 mV.

**Stage gain too low.** A scratch run of one stage: the first pair (W = 6, L = 0.18, 8.3 kohm loads) gave a gain
times divider of only 4.2, from the short channel's output resistance and body effect. W = 10, L = 0.3 with
10.2 kohm loads gives about 6.1, flat over corners.

**Comparator leaked 0.5 uA in power-down.** A scratch transient at ff_85C_1v98 with the bias off: every pfet at
L = 0.15 that sits off leaks. Those pfets moved to L = 0.18: 16 to 20 nA. The operating point could not show it,
because it left the SR latch metastable at 118 uA.

**Loops bench found every node at 0 V.** Its .op took the t = 0 values of the ramped sources. The loop sources now
have DC values for the released state, and the .op is checked against the end of a power-up transient.

**Chain gain read noisy.** A single-point top-plate difference in decide gave alpha_top as 0.78, because the
solver's tolerance on the floating top plates is about 0.1 mV. Averages of 12 points in cycles at code 512 give
0.958.

**Offset 3 mV from the DAC, not the comparator.** offset with 40 samples at tt_27C_1v80: sigma 0.98 mV, and one
sample tripped outside the +-3 mV search. Each DAC bit was one kit MIM instance with its multiplier set by `m`,
and the kit's model takes mismatch from its own `mult` parameter, which the kit's symbol leaves at 1: every bit,
the 512-unit MSB too, carried the mismatch of one 1.5 x 1.5 um unit (0.25 % instead of about 0.01 %). The DAC now
uses a project symbol (`hodex_mim_units.sym`) that passes the unit count as `mult` as well: 0.07 mV sigma.

**Converter off by 4 LSB at the fast corner.** convert at ff_85C_1v98: -0.990 V gave code 9 (ideal 5), +0.985 V
gave 1012 (ideal 1016), and the two inputs next to mid-scale came out 3 LSB away on either side. A run that saved
the first stage's gates showed their difference drifting by 1 to 2 mV against the top plates' during the trials.
The feedback switches' PMOS (L = 0.15, W = 3) leak tens of nA/um at 85 C when off, and the stages' outputs swing
by hundreds of mV during the large trials, so each stage's stored gate voltage drifted with the decisions. At
L = 0.2 (W = 4 for the same on-resistance at ss) the leakage is about 400 times lower, and the same run gave all
eight codes within 1 LSB.

**The offset bench stored the previous decision with the offset.** Each search cycle stored and then made one
trial, so anything the previous decision leaves on a storage node was stored and cancelled. The bench now makes a
full-scale pre-trial before each search trial and searches once after each sign. In a copy with 1 fF added from Q
to stage 1's gate P (offset, no mismatch, tt_27C_1v80, extracted core, search range +-6 mV) the trip points are
+4.55 mV after Q low and -4.55 mV after Q high: hysteresis_mv = -9.09. Without it the same run reads 0.

**Behavioural code sources made the offset bench four times slower.** The first pre-trial bench chose the trial
code with B-sources, then with E-sources whose gain the control section altered: 4 minutes and 67 s a sample at
tt_27C_1v80, against 15 s before. A nominal 1 us run showed 22 ms a time point with E-sources and 10 ms with PWL
sources. The code lines are now plain PWL sources whose pattern repeats every two cycles, A with the pre-trial at
code 1023 and B at code 0, and the two searches run in alternate cycles.

**Latch decisions went either way below about 30 mV.** decide at ff, -40 C, 1.98 V with the passives low (a
crossing) printed no time for one sign: the search had settled on a trip point where the latch input was +32 mV,
and in the measured cycles the latch decided +22 mV low and -16 mV high. The same deck in two ngspice modes took
different search paths. At reltol 1e-3 the solver's tolerance on the latch's 2 V nodes is 2 mV, about the
imbalance that a few tens of mV at the latch input build before regeneration. At reltol 3e-4 and at 1e-4 the
offset run at ss, -40 C with the passives low gives the same trip point and a latch input of -8 mV at the last
strobe (against -48 mV at 1e-3); 3e-4 costs 1.4 times the run time, 1e-4 2.5 times. The offset and decide benches
run at 3e-4.

**The offset search spent 14 of its 16 cycles halving.** Each sample simulated 4.53 us at about 15 s a
microsecond. The two warm-up cycles now run at +0.25 and -0.25 mV, and the latch input just before their strobes
gives the chain gain and each search's first trial; each decision then bounds the latch's own threshold, and a
search ends when its own decisions of both signs lie 0.047 mV apart, the same resolution as before. A sample needs
4 to 6 measured cycles (1.96 us, 24 to 29 s at tt and ss), with the same trip points within a step; decide uses
the same search.

## Layout

**The single-row input pair was not mirror-equal.** The first stage layout had A B B A fingers with dummies at
the ends: GP's fingers sat beside the dummies and GN's did not, 3.34 against 2.95 fF to AVSS. The pair is now a
cross quad of two rows (D A B D over D B A D); the extracted GP and GN agree within 0.015 fF on every net but
AVSS (6.88 and 7.13 fF), where GN's one crossing runs under the AVSS shield.

**Magic adds metal4-to-metal3 coupling across each storage capacitor.** The extraction gives 18.2 fF from each
stage's gate to its input on top of the 402 fF capacitor: the metal4 over the MIM's top plate is counted against
the metal3 bottom plate, which the plate itself screens. It is mirror-equal and makes the extracted storage
capacitors about 4.5 % larger; it is left in, since the judged netlist is Magic's.

**Wire-load estimates against the extraction.** The latch's X and Y were estimated at 2 fF and extract at 6.5 fF;
Q and QB were estimated at 5 fF and extract at 3.9 fF. The whole core extracts 593 fF of wiring capacitance. No
coupling from FB1 to FB3, LAT, Q or QB onto a stage's gate reaches 0.02 fF.

**Inner probes under extraction.** The loops bench read v(xdut.x1.gp) in its control section; in the extracted
netlist that net is x1_gp, and signoff renames the element lines' nodes but not the control text. The bench now
takes its probes as E-source outputs at its own level.

**The decide fault did not slow the decision.** The latch's reset pfets at L=2 moved decide at tt_27C_1v80 by
0.15 ns (the reset has half a clock). The SR latch's four pull-up pfets at L=1.8 take it from 17.0 to 25.8 ns at
ss_n40C_1v62 on the extracted core, with the search still bracketing; the latch script places that row's columns
from the pull-ups' length, so the fault draws cleanly.

**The FB lines broke the antenna rule.** Magic's antennacheck on the drawn core gave a ratio of 773.58 against the
kit's 400 on each metal4 FB line, which ends only on its stage's buffer gates (0.255 um2). A 0.45 x 0.9 um
diode on FB beside the buffers, in the schematic too, clears it, and `make layout` now fails on any violation.
