Design review of the Hodex plan
===============================

The plan was reviewed before any circuit existed, by reading and hand calculation against the
specification and the kit's models; nothing was simulated in the review itself. Each finding below
shows a failing case that the plan allowed. The plan now carries every fix, and no limit was eased.
``doc/review.md`` tracks the state of the test or run that covers each finding.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With 200 fF storage caps the divider onto the next gate is about 0.68, so the chain gain
       (A alpha)^3 is about 40, not 125. At ff_85C_1v98, cap low, a 19 mV latch offset then leaves
       about 0.5 mV and the offset row reaches 1.8 to 2.3 mV.
     - serious
     - Storage caps of 400 fF (320 fF at cap low), alpha of at least 0.8, chain gain of at least 67,
       latch offset sigma of at most 15 mV. The offset budget is stated at the input with sequential
       release, aiming at 1.5 mV.
     - offset bench, 40 samples at each corner; decide prints chain_gain at each corner
   * - DR-2
     - The decision-time budget started at the strobe and left out the 0.8 ns flip-flop delay at the
       slow corner, with only about 10 mV at the latch for 250 uV.
     - normal
     - The budget runs from the DAC edge: strobe T/2 later, then latch and SR latch within 3 ns at
       ss with at least 16 mV at the latch.
     - decide bench at every corner with the converter's T/2 between DAC edge and strobe
   * - DR-3
     - The SR latch may already hold the answer for one sign, so its output never moves, a stale
       measure survives and both signs print the same time.
     - serious
     - Each sign in its own run, preceded by a full-scale trial of the opposite sign; the time runs
       from the DAC edge to the SR latch's change of state, and no change prints no value.
     - decide bench; planted fault with the SR latch's output held must fail decision_time
   * - DR-4
     - A start-up that never starts passes, because "within 5 % of the final value" holds from t = 0
       when the final value is zero. Starting from 0 V also puts VBP at the PMOS-on end.
     - serious
     - Compare with the on-state current of a separate .op; no value unless the final current is
       within 20 % of it; each event starts from VBN = 0, VBP = AVDD.
     - startup bench at every corner; planted fault with the start-up branch cut must fail
       bias_startup
   * - DR-5
     - With the VCM divider's PD switch of the wrong polarity, 10 uA flows from VREFP to VREFN and the
       signed pin currents cancel. Holding PD from t = 0 never tests entering power-down.
     - serious
     - i_pd is the sum of the magnitudes of the AVDD, VREFP and VREFN currents over the last 1 us,
       after PD rises in mid-trial with the clock running; PD also disables the bias start-up.
     - pd bench; planted fault with that switch's polarity reversed must fail power_down_current
   * - DR-6
     - A supply ramp with PD low never resets the sequencer, and the first conversion after PD
       release samples before the bias is up, yet gives DONE.
     - serious
     - The sequencer clears itself within two conversions, PD is high through power-up in every
       bench, and no DONE follows the first conversion after PD falls.
     - wake bench counts DONE from release; logic bench from random states
   * - DR-7
     - The runs that the rows force come to about 185 CPU-minutes, and a fault on a converter row
       adds 30 more.
     - serious
     - A run table in the plan, every converter run under 8 minutes on one thread, faults on short
       benches.
     - measured bench times and CI time in each release note
   * - DR-8
     - The constant-gm bias moves the tail from about 60 uA (ss, -40 C) to 160 uA (ff, 85 C) and
       the self-bias point from 1.1 to 1.5 V; the NMOS half of a feedback switch is off at ss.
     - normal
     - Ranges stated in the plan; the PMOS side of each feedback switch is sized for ss.
     - loops bench prints the self-bias level and tail current at each corner
   * - DR-9
     - The MIM corners move the caps by about 25 %: storage caps shrink at cap low, and the DAC
       grows to 7 pF a side at cap high.
     - normal
     - Storage caps sized at cap low, DAC switches at cap high.
     - convert and offset at ss_n40C_1v62 (cap high) and ff_85C_1v98 (cap low)
   * - DR-10
     - A reference or input present before AVDD forward-biases p+ diffusions in AVDD wells.
     - lower
     - The datasheet states the power-up order; the VREFP switches' wells tie to VREFP.
     - datasheet power-up section; no row

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Offset and decision time were bound on the extracted core, but nothing tied their benches to
       the extraction. An extra 0.5 fF from the FB3 wire onto one stage-1 gate, stepped by 1.8 V as
       stage 3 stops storing, leaves 2.25 mV at the input that no later stage cancels, while the
       schematic reads about 1.15 mV.
     - serious
     - offset (40 samples, every corner) and decide run on the extracted hodex_comparator in the
       analog configuration with the same limits, and only those figures close the two rows.
     - the layout key of hodex_comparator in signoff/hodex.toml (every row runs on its extraction)
       and its analog configuration, signoff/hodex_comparator.toml (DRC, LVS, extraction)
   * - R2-2
     - The amplify phase is the clock's high time, and the clock's duty cycle was never given. At
       40 % duty the slow corner is left about 2.5 ns for three preamplifier stages; at 55 % the
       decision takes about 20.2 ns.
     - serious
     - CLK's duty cycle is specified as 45 to 55 %, and convert and decide run at both ends.
     - rows decision_time_duty (every corner) and accuracy_duty (slow corner)

Third round
-----------

The first landing was reviewed against the specification and its own runs. Each finding below came
with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - Each search cycle of the offset bench stored and then made one trial, so whatever the previous
       decision leaves on a storage node was stored with the offset and never seen: 1 fF from Q to
       stage 1's gate read the same offset as without it, while it moves the trip point by about
       4.9 mV with the previous decision in a conversion.
     - serious
     - Every search cycle makes a full-scale pre-trial before the search trial, and the search runs
       once after each sign of pre-trial. vos_mv is the one of larger magnitude; their difference is
       hysteresis_mv, bounded at 0.5 mV by the project's row comparator_hysteresis.
     - offset bench, 40 samples at each corner; the 1 fF case run once outside CI (design notes)
   * - R3-2
     - The planted fault sr_held failed decision_time only because the trip search ran off its range,
       so it never tested that the SR latch must change state after a full-scale trial of the other
       sign.
     - serious
     - Fault sr_pullup_long: the SR latch's four pull-ups drawn at L=1.8 instead of 0.18, in the
       schematic and the layout, which still pass DRC and LVS. The search brackets (decide prints
       trip_low_mv and trip_high_mv) and the change of state comes late.
     - decide under the fault, at every corner
   * - R3-3
     - The known convert case had its worst error positive, so max(errors) passed for
       max(abs(errors)); the wake case passed with a tolerance of 10 LSB, with < for <=, and without
       the last-code and two-good-codes checks.
     - normal
     - A known case with a negative worst error, wake cases at exactly 3 and 4 LSB, with a bad last
       code and with a single good code; hodex.post uses the one tested worst-error function.
     - pytest
   * - R3-4
     - The decks' own measurements (offset search, t_dec_ns, t_start_ns, i_pd_ua) had no known-answer
       test.
     - normal
     - Each deck's control text runs on a stand-in with a known answer in tests/cases/.
     - pytest
   * - R3-5
     - The comparator benches loaded Q and QB with a flip-flop each, and the converter netlist had no
       wire load on the DAC code lines, PD or CLK.
     - normal
     - Q carries the sequencer's gate inputs that take it and a 10 fF route, QB nothing; 15 fF on each
       of the 20 code lines, PD and CLK.
     - every comparator and converter bench
   * - R3-6
     - The sequencer's Icarus benches did not gate CI, .ci/run did not update the package index, two
       documentation folders, long file headers.
     - low
     - The sequencer's benches gate CI as the logic bench of signoff/hodex.toml (the self-checking
       bench in Verilator on the RTL and in Icarus on the gates, the reset test on both), apt-get
       update first, one doc/ folder, short headers.
     - CI (logic_bench, logic_reset)
   * - R3-7
     - The crossings were listed as not runnable, but a configuration of its own with its own corners
       can move the resistor and capacitor corners apart from the process.
     - normal
     - crossings/hodex.toml and make crossings, outside CI.
     - make crossings, figures in doc/crossings.md
   * - R3-8
     - Offset, decide and loops closed TOP for the first time at 1.2 us, after the VCM boost had
       ended, so the DAC tops dumped their charge into VCM: at ss VCM fell from 0.959 to 0.818 V over
       the search, and decide's sign runs made their trial at 0.96 V.
     - serious
     - The benches drive TRK, TOP and the feedback switches as the sequencer does, high from power-up
       and cycling from PD release, measure after two warm-up cycles and print VCM at the first
       measured sampling edge.
     - offset and decide print vcm_v
   * - R3-9
     - In a converter run at ss, after a code near full scale, the top plates swung to -0.15 and
       1.73 V and stage 1's gate to 2.04 V for about 1.5 ns as sampling started.
     - low
     - The DAC code was cleared at the edge where TRK rose, while the reference switches were still on
       through the break-before-make delay. The sequencer now holds the code through count 0.
     - converter run at ss (design notes); the sequencer's benches check the held code

Fourth round
------------

The landing at b867a69 was reviewed against the amended plan (simulation budget, power-down entry, input
drive) and its CI run folders, with short runs of the reviewer's own. R4-9 (the sampling network after a
full-scale step) belongs to the drawn DAC and is not in this round's table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - PD raised half-way through bit 4's trial at +0.985 V: the sequencer's reset cleared the code in the
       same instant as it raised TRK, TOP and FB1 to FB3, and the code reaches the DAC's switch gates three
       gate delays after its pin while TRK takes six or seven. At ss_n40C_1v62 TOPP fell to -0.167 V and
       stage 1's gate rose to 2.081 V with AVDD at 1.62 V.
     - serious
     - The code's clear lags the reset through ten delay cells of the kit (sky130_fd_sc_hd__dlygate4sd3_1),
       and the code holds at clock edges while the reset is asserted, so that an edge inside the delay
       cannot clear it either. The asynchronous clear stays, so the reset test with the clock stopped
       sees no unknown output. At ss, on the routed netlist with the flow's default clock tree, the code
       moves 5.4 ns after PD, against 2.6 ns for the DAC's C phase to end and 2.4 ns for its top-plate
       switches to close.
     - pd bench at every corner, own row pd_entry_excursion; the sequencer's bench and reset test
   * - R4-2
     - The pd bench raised PD at count 2 of the third conversion, where every sequencer output already
       had its reset value, so no run entered power-down from a trial.
     - normal
     - PD rises half-way through bit 4's trial of the second conversion at +0.985 V (code 1111110000),
       at every corner. The pd bench prints the largest excursion of TOPP, TOPN and stage 1's gates
       outside AVSS..AVDD from PD's rise to its end, and the convert bench the same over its whole run.
     - own rows pd_entry_excursion and convert_excursion, at most 0.1 V, every corner; pytest cases on
       the pd stand-in (either rail, before and after PD's rise). convert_excursion first read 0.141 V
       at ss, from stage 1's gates in full-scale trials: the bias resistor went from 28.6 to 25 um to
       lower the stages' self-bias (design notes)
   * - R4-3
     - The metal4 FB1, FB2 and FB3 lines ended only on each stage's FB buffer gates (0.255 um2): Magic's
       antennacheck gave a ratio of 773.58 against the kit's 400 on each, and signoff's analog check runs
       no antenna rules.
     - serious
     - A 0.45 x 0.9 um diode (sky130_fd_pr__diode_pw2nd_05v5) on FB beside each stage's buffers, in the
       schematic too, so LVS holds it. ``make layout`` runs Magic's antennacheck on the drawn core and
       fails on any violation or when the check did not finish.
     - make layout (with the diode removed, three violations at 773.58 fail it); pending row
       antennas:hodex_comparator with its tool: reason
   * - R4-4
     - The model's storage noise closed fb1, fb2 and fb3 together, but they open on successive half
       clocks: when fb3 opens, stages 1 and 2 already amplify, and stage 3's storage capacitors freeze
       A1 A2 times stage 1's noise (3.04 mV against 0.208 mV at ss, 116 uV against 7.9 uV at the input).
     - serious
     - Stage 3's storage noise is taken with fb3, TOP and TRK on and fb1, fb2 off, and referred to the
       input by the gain of stages 1 and 2; the top plate's noise is the charge noise with every loop open
       and the top-plate switch on, kept at no less than kT/C.
     - model bench at every corner; pytest stand-in of model_noise.sp with the loops of stages 1 and 2
   * - R4-5
     - Seven mutants of the model's assembly passed every model test, and the fit run by hand used another
       ngspice behaviour than signoff's (VBN 0.859 V against 0.840 V at ss).
     - normal
     - A known-answer test of fit.fit with the block runs stubbed, tests of sndr_draws (input level,
       noise budget, distinct seeds), a spread test of the mismatch draw; each deck that hodex.blocks
       writes runs with the kit's ngbehavior=hsa from a .spiceinit in its folder.
     - pytest; each mutant applied to a copy fails a test
   * - R4-6
     - The flow signed off its own routed netlist while the converter simulated Yosys's (clock to DAC
       2.28 ns routed against 0.91 ns simulated at slow), and the flow's checks did not read the derate.
     - normal
     - ``make seq`` runs the stock flow and the converter simulates its final netlist, clock tree
       included, through gl2spice.py; no port buffers (DONT_BUFFER_PORTS). hodex.flow checks the clock,
       the derate and the cell count of the final netlist.
     - flow bench; every converter bench; pytest cases of hodex.flow
   * - R4-7
     - The alone bench fed VBN from an ideal current typed in from the loops bench.
     - low
     - VBN comes from the bias cell, listed in the analog configuration as a schematic.
     - alone bench at every corner
   * - R4-8
     - The datasheet stated no drive condition, the DAC generator's switch notes were off their DC
       figures, and the README and datasheet overstated the crossings and three figures.
     - normal
     - The datasheet's drive conditions and figures, each from its run; the generator's notes corrected.
     - the documents

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S-1
     - At ss_n40C_1v62 a -1 dBFS sine near 1 MHz was sampled at 44 dB SINAD; the model sampled ideally.
     - serious
     - Input gates 160 um, top-plate switch 24 um; the model takes the tracking run's error.
     - model bench, own row sampling_sinad
