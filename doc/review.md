# Review findings and their tests

The plan's review (`doc/design_review.rst`) left each finding with a test or run. This table gives where each
one stands. "Met" names the run that shows it; "open" says what is missing. Unless a row says otherwise, its
figures come from the CI run at commit 2ff36de (`signoff run signoff/hodex.toml`, 3629 s for the whole CI and
20,723 s of simulation over its run folders), in which every bench simulates the comparator as the Magic
extraction of the drawn core, the other analog cells as schematics and the sequencer as the flow's routed netlist.

| ID | Test or run | State |
|---|---|---|
| DR-1 | offset bench, 40 samples at each corner; decide prints chain_gain at each corner | met on the extracted comparator: abs(mean) + 3 sigma 0.328, 0.263 and 0.624 mV at tt, ss and ff; chain gain 355, 252 and 382 |
| DR-2 | decide at every corner, strobe T/2 after the DAC edge | met on the extracted comparator: 16.9 ns at worst (ss_n40C_1v62) |
| DR-3 | decide: each sign in its own trial after a full-scale trial of the opposite sign; no change of the SR latch after either sign prints no value of either (pytest test_decide_one_sign_late_gives_no_time) | met; the planted fault sr_pullup_long (R3-2) brackets its search at every corner (trips -0.038 to +0.017 mV) and fails decision_time with 26.0 ns at ss_n40C_1v62 (22.4 ns at tt, 20.8 ns at ff) |
| DR-4 | startup from VBN = 0, VBP = AVDD, against a separate .op, no value unless within 20 % | met on the bias schematic: 101.7 ns at worst (tt_27C_1v80); the planted fault startup_cut prints no value and fails bias_startup at every corner |
| DR-5 | pd: PD raised in mid-trial, clock running, sum of the magnitudes of the pin currents over the last 1 us | met: 0.212 uA at ff_85C_1v98, with PD now raised in bit 4's trial at +0.985 V; the planted fault vcm_pd_reversed reads 31.9 uA and fails power_down_current |
| DR-6 | wake counts DONE from PD release; the sequencer's bench starts from random states | met: wake at every corner (1.040 us at worst); the logic bench (logic_bench, 0 failures) runs the self-checking bench in Verilator on the RTL, starting from random flip-flop states, and in Icarus on the routed netlist; the reset test (logic_reset, 0 unknown outputs) runs in Icarus on both |
| DR-7 | measured time of each bench and of the whole CI | open: `doc/simulation.md`: in the CI run at 2ff36de convert 868 s a run (median), wake 392 s, pd 614 s, offset 76 s a sample, decide 95 s, model 108 s, the planted faults 1,732 s in all; 20,723 s of simulation, over the 10,000 s bound, and 3629 s for the whole CI, on a host that took 54 s for an offset run that took 23 s in the CI at 0aff3fa |
| DR-8 | loops prints the self-bias level and tail current at each corner | tail 124, 75 and 187 uA, self-bias 1.15, 1.19 and 1.10 V at tt, ss and ff; phase margin 84.0 deg at worst (tt) |
| DR-9 | convert and offset at ss_n40C_1v62 (cap high) and ff_85C_1v98 (cap low) | both run at both corners and are met |
| DR-10 | datasheet power-up section | met: the power-up section of `doc/datasheet.md` states the order (AVDD and DVDD with PD high, then the references, then the input, then PD release); the VREFP switches and their gate drivers sit on VREFP, and every converter and comparator bench applies the references before AVDD |
| R2-1 | offset and decide on the extracted comparator in the analog configuration | met: hodex_comparator has its layout key in `signoff/hodex.toml`, so every row runs on its extraction (figures under DR-1 and DR-2); `signoff/hodex_comparator.toml` ends SIGNOFF PASS (DRC, LVS, extraction, alone rows) |
| R2-2 | CLK duty range 45 to 55 %, convert and decide at both ends | met on the extracted comparator: decision_time_duty 18.5 ns at worst (ss, 55 %), accuracy_duty 1 LSB at worst (ss, 45 and 55 %) |
| R3-1 | offset: a full-scale pre-trial before every search trial, a search after each sign, hysteresis_mv as the own row comparator_hysteresis | met: hysteresis within -0.045 and +0.060 mV in all 120 samples, each trip point found to 0.047 mV; the 1 fF from Q to stage 1's gate, run once outside CI in a copy, read hysteresis_mv = -9.09 with the earlier search (design notes) |
| R3-2 | the fault sr_pullup_long in place of sr_held, with its search bracketing | met (see DR-3) |
| R3-3 | pytest cases: negative worst error, wake at exactly 3 and 4 LSB, a bad last code, a single good code; hodex.post uses the tested worst-error function | met: the pytest cases pass in CI |
| R3-4 | known-answer cases for the offset search, t_dec_ns, t_start_ns and i_pd_ua on stand-ins in `tests/cases/` | met: part of the pytest cases |
| R3-5 | Q loaded by the sequencer's gate inputs and 10 fF, QB by nothing; 15 fF on each code line, PD and CLK | built into every comparator and converter bench of the CI run; Q's load follows the routed sequencer's cmp loads, which pytest test_cmp_load checks against the built netlist |
| R3-6 | the sequencer's benches gate CI; apt-get update; one doc/ folder; short headers | met: the logic bench of `signoff/hodex.toml` runs the sequencer's benches in CI, and `.ci/run` updates the package index before it installs; `doc/` is the one documentation folder; the sequencer RTL opens with four sentences, its bench and the decide deck with one to three lines |
| R3-7 | crossings in a configuration of their own (`crossings/hodex.toml`, `make crossings`) | run once outside CI at commit a5afbc7, before the changes of the fourth round; every row that ran there was met (`doc/crossings.md`); not run again since |
| R3-8 | benches driven as the sequencer drives them from PD release, measured after two warm-up cycles, VCM printed | met: VCM at the measured sampling edge 0.801, 0.801 and 0.801 V at tt, ss and ff (decide) |
| R3-9 | the DAC code held through count 0 | met: a scratch converter run at ss (design notes) kept the top plates between 0.18 and 1.26 V; the sequencer's self-checking bench checks the held code; convert_excursion now holds every sampling phase (R4-2) |
| R4-1 | pd at every corner with PD in bit 4's trial, own row pd_entry_excursion; the sequencer's bench and reset test | met: 0 V at tt, ss and ff (0.461 V at ss before the fix, design notes); logic_bench 0 failures, logic_reset 0 unknown outputs |
| R4-2 | own rows pd_entry_excursion and convert_excursion, at most 0.1 V outside the rails, every corner; pytest cases on the pd stand-in | met: pd 0 V at every corner; convert 0.035, 0.045 and 0.038 V at tt, ss and ff from PD release on, after the bias resistor went from 28.6 to 25 um (0.141 V at ss before, design notes) |
| R4-3 | make layout runs Magic's antennacheck and fails on any violation; pending row antennas:hodex_comparator | met: no violation in the CI build; the row stands in `signoff/pending` with its tool: reason |
| R4-4 | model bench at every corner; pytest stand-in of model_noise.sp | met: stage 3's storage noise 111, 99 and 126 uV at tt, ss and ff; model_sndr 59.87 dB at worst (ss) |
| R4-5 | pytest: the fit with its block runs stubbed, sndr_draws, the mismatch spread, the run folder's .spiceinit | met: the seven mutants each fail a test (run once by hand on copies) |
| R4-6 | flow bench; every converter bench on the routed netlist; pytest cases of hodex.flow | met: 0 violations, setup slack 0.177 ns, hold slack 0.136 ns; the flow check reads the clock, the derate, the cell count and the ten delay cells; at reltol 1e-3 the routed netlist missed no clock edge at ff (`doc/simulation.md`) |
| R4-7 | alone bench at every corner with VBN from the bias cell | met: 17.0 ns and chain gain 253 at worst (ss) |
| R4-8 | the datasheet's drive conditions and corrected statements; the generator's notes | met: `doc/datasheet.md` (Input drive, from `make drive`), `xschem/hodex_cdac_gen.py` from a DC check at ss; the README says what ran at the crossings and at which commit |
| S-1 | model bench at every corner, own row sampling_sinad | met: tracking run 69.0, 80.9 and 98.2 dB at ss, tt and ff (44.4 dB at ss before); model_sndr 59.87 dB at worst (ss) |
