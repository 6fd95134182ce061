# Design notes

Each design failure met on the way, with the run that showed it, its cause and its fix. Runs are `signoff sim`
runs of the named bench on the schematic netlists unless a note says otherwise.

## Bias

**Bias locked up at the slow corner.** startup at ss_n40C_1v62: the core sat at VBP = VBN = 0.61 V and 0.2 uA.
The start-up device ran from VBP to VBN and shorted them together. It now only pulls VBP to AVSS, and lets go
once VBN is up.

**Bias mismatch too large.** startup with 12 mismatch samples at tt_27C_1v80: sigma of the bias current was 9 %.
The mirror and the K = 4 pair were small. Larger M1 to M4 brought it to 4.4 %.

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

## Converter benches

**The first converter run took over 20 minutes.** convert at tt_27C_1v80 did not finish within the 20-minute
limit. ngspice caps its internal step at the print step when no maximum step is given, so `tran 0.1n` forced
7,300 steps for 0.7 us. A 1 ns print step with a 5 ns maximum step took it to 776 steps, and KLU halved the time
of each: the whole eight-input run now takes 5.3 to 6.5 minutes on one thread in CI.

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
