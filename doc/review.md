# Review findings and their tests

The plan's review (`doc/design_review.rst`) left each finding with a test or run. This table gives where each
one stands. "Met" names the run that shows it; "open" says what is missing. Unless a row says otherwise, its
figures come from the CI run at commit 2046a9e (`signoff run signoff/hodex.toml`, 3555 s for the whole CI), in
which every bench simulates the comparator as the Magic extraction of the drawn core and the other analog cells
as schematics.

| ID | Test or run | State |
|---|---|---|
| DR-1 | offset bench, 40 samples at each corner; decide prints chain_gain at each corner | met on the extracted comparator: abs(mean) + 3 sigma 0.27, 0.33 and 0.31 mV at tt, ss and ff; chain gain 233, 156 and 302 |
| DR-2 | decide at every corner, strobe T/2 after the DAC edge | met on the extracted comparator: 16.9 ns at worst (ss_n40C_1v62) |
| DR-3 | decide: each sign in its own trial after a full-scale trial of the opposite sign; no change of the SR latch after either sign prints no value of either (pytest test_decide_one_sign_late_gives_no_time) | met; the planted fault sr_pullup_long (R3-2) brackets its search at every corner (trip -0.023 to +0.023 mV) and fails decision_time with 25.8 ns at ss_n40C_1v62 (22.3 ns at tt, 20.7 ns at ff) |
| DR-4 | startup from VBN = 0, VBP = AVDD, against a separate .op, no value unless within 20 % | met on the bias schematic: 85.4 ns at worst (ff_85C_1v98); the planted fault startup_cut prints no value and fails bias_startup at every corner |
| DR-5 | pd: PD raised in mid-trial, clock running, sum of the magnitudes of the pin currents over the last 1 us | met: 0.042 uA at ff_85C_1v98; the planted fault vcm_pd_reversed reads 31.7 uA and fails power_down_current |
| DR-6 | wake counts DONE from PD release; the sequencer's bench starts from random states | met: wake at every corner (1.040 us at worst); the logic bench (logic_bench, 0 failures) runs the self-checking bench in Verilator on the RTL, starting from random flip-flop states, and in Icarus on the gate netlist; the reset test (logic_reset, 0 unknown outputs) runs in Icarus on both |
| DR-7 | measured time of each bench and of the whole CI | wall time of each run in CI, eight runs at once on 8 cores, at ss_n40C_1v62: convert 926 s (reltol 3e-4), agree 885 s, wake 481 s, decide 114 s a run (base and two duty runs), offset 114 s a sample (100 to 114 s mean over the three corners), model 44 s, loops 13 s, startup 1 s; pd 208 s at ff_85C_1v98; logic 14 s and flow 91 s (no corner); the planted faults 252 s; the analog configuration's alone bench 4 s for three corners, Magic's extraction 1 s; the whole CI 3555 s |
| DR-8 | loops prints the self-bias level and tail current at each corner | tail 97, 59 and 158 uA, self-bias 1.29, 1.29 and 1.24 V at tt, ss and ff; phase margin 90.0 deg at worst (ff) |
| DR-9 | convert and offset at ss_n40C_1v62 (cap high) and ff_85C_1v98 (cap low) | both run at both corners and are met |
| DR-10 | datasheet power-up section | met: the power-up section of `doc/datasheet.md` states the order (AVDD and DVDD with PD high, then the references and the input, then PD release); the VREFP switches and their gate drivers sit on VREFP, and every converter and comparator bench applies the references before AVDD |
| R2-1 | offset and decide on the extracted comparator in the analog configuration | met: hodex_comparator has its layout key in `signoff/hodex.toml`, so every row runs on its extraction (figures under DR-1 and DR-2); `signoff/hodex_comparator.toml` ends SIGNOFF PASS (DRC, LVS, extraction, alone rows) |
| R2-2 | CLK duty range 45 to 55 %, convert and decide at both ends | met on the extracted comparator: decision_time_duty 18.5 ns at worst (ss, 55 %), accuracy_duty 1 LSB at worst (ss, 45 and 55 %) |
| R3-1 | offset: a full-scale pre-trial before every search trial, a search after each sign, hysteresis_mv as the own row comparator_hysteresis | met: hysteresis within +/-0.047 mV (one search step) in all 120 samples; the 1 fF from Q to stage 1's gate, run once outside CI in a copy, reads hysteresis_mv = -9.09 (design notes); the memory of held-out conversions lives in the DAC's top-plate sampling, about 0.1 LSB after a full-scale step at ss (design notes) |
| R3-2 | the fault sr_pullup_long in place of sr_held, with its search bracketing | met (see DR-3) |
| R3-3 | pytest cases: negative worst error, wake at exactly 3 and 4 LSB, a bad last code, a single good code; hodex.post uses the tested worst-error function | met: the pytest cases pass in CI |
| R3-4 | known-answer cases for the offset search, t_dec_ns, t_start_ns and i_pd_ua on stand-ins in `tests/cases/` | met: part of the pytest cases |
| R3-5 | Q loaded by the sequencer's gate inputs and 10 fF, QB by nothing; 15 fF on each code line, PD and CLK | built into every comparator and converter bench of the CI run |
| R3-6 | the sequencer's benches gate CI; apt-get update; one doc/ folder; short headers | met: the logic bench of `signoff/hodex.toml` runs the sequencer's benches in CI, and `.ci/run` updates the package index before it installs; `doc/` is the one documentation folder; the sequencer RTL opens with four sentences, its bench and the decide deck with one to three lines |
| R3-7 | crossings in a configuration of their own (`crossings/hodex.toml`, `make crossings`) | run once outside CI on the extracted comparator; every figure met at all four crossings (`doc/crossings.md`) |
| R3-8 | benches driven as the sequencer drives them from PD release, measured after two warm-up cycles, VCM printed | met: VCM at the measured sampling edge 0.800, 0.796 and 0.801 V at tt, ss and ff (decide) |
| R3-9 | the DAC code held through count 0 | met: a scratch converter run at ss (design notes) kept the top plates between 0.18 and 1.26 V; the sequencer's self-checking bench checks the held code |
