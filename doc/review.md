# Review findings and their tests

The plan's review (`doc/design_review.rst`) left each finding with a test or run. This table gives where each
one stands. "Met" names the run that shows it; "open" says what is missing.

| ID | Test or run | State |
|---|---|---|
| DR-1 | offset bench, 40 samples at each corner; decide prints chain_gain at each corner | met on the schematic: abs(mean) + 3 sigma 0.21, 0.24 and 0.20 mV at tt, ss and ff; chain gain 228, 157 and 296; the extracted core is not built |
| DR-2 | decide at every corner, strobe T/2 after the DAC edge | met on the schematic: 16.7 ns at worst (ss_n40C_1v62) |
| DR-3 | decide: each sign in its own run after a full-scale trial of the opposite sign; no change of the SR latch prints no value | met; the planted fault sr_held (SR latch inputs tied off) prints no value and fails decision_time at every corner |
| DR-4 | startup from VBN = 0, VBP = AVDD, against a separate .op, no value unless within 20 % | met: 85 ns at worst (ff_85C_1v98); the planted fault startup_cut prints no value and fails bias_startup at every corner |
| DR-5 | pd: PD raised in mid-trial, clock running, sum of the magnitudes of the pin currents over the last 1 us | met: 0.053 uA at ff_85C_1v98; the planted fault vcm_pd_reversed reads 31.7 uA and fails power_down_current |
| DR-6 | wake counts DONE from PD release; the sequencer's bench starts from random states | wake met at every corner (1.040 us at worst); `make seq-test` checks 300 random starts in Icarus, but the logic_bench row's bench is not built |
| DR-7 | measured time of each bench and of the whole CI | convert 5.3 to 6.5 minutes on one thread, wake 3 minutes, pd 2.3 minutes, decide 28 s, offset 15 s a sample, loops 8 s, startup 1 s; the whole CI 18 minutes |
| DR-8 | loops prints the self-bias level and tail current at each corner | tail 97, 58 and 159 uA, self-bias 1.32, 1.30 and 1.27 V at tt, ss and ff; phase margin 91 deg at worst |
| DR-9 | convert and offset at ss_n40C_1v62 (cap high) and ff_85C_1v98 (cap low) | both run at both corners and are met |
| DR-10 | datasheet power-up section | README's power-up paragraph; the VREFP switches and their gate drivers sit on VREFP, and every converter and comparator bench applies the references before AVDD |
| R2-1 | offset and decide on the extracted comparator in the analog configuration | not built: the comparator is not drawn yet; listed in `signoff/pending` |
| R2-2 | CLK duty range 45 to 55 %, convert and decide at both ends | met on the schematic: decision_time_duty 18.3 ns at worst (ss, 55 %), accuracy_duty 1 LSB (ss, 45 and 55 %) |
