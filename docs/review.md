# Review findings and their tests

The plan's review (`doc/design_review.rst`) left each finding with a test or run. This table gives where each
one stands. "Met" names the run that shows it; "open" says what is missing.

| ID | Test or run | State |
|---|---|---|
| DR-1 | offset bench, 40 samples at each corner; decide prints chain_gain at each corner | see `signoff/pending` for comparator_offset; chain_gain printed by decide |
| DR-2 | decide at every corner, strobe T/2 after the DAC edge | decide bench runs at every corner with the converter's timing |
| DR-3 | decide: each sign in its own run after a full-scale trial of the opposite sign; no change of the SR latch prints no value | built; the planted fault (SR latch output held) is not planted yet |
| DR-4 | startup from VBN = 0, VBP = AVDD, against a separate .op, no value unless within 20 % | built; the planted fault (start-up branch cut) is not planted yet |
| DR-5 | pd: PD raised in mid-trial, clock running, sum of the magnitudes of the pin currents over the last 1 us | met on the schematic, 0.52 uA at ff_85C_1v98 (pd); the planted fault (VCM power-down switch reversed) is not planted yet |
| DR-6 | wake counts DONE from PD release; the sequencer's bench starts from random states | wake met at tt_27C_1v80 (1.04 us); the RTL bench `make seq-test` checks the random starts, but the logic bench row is not built |
| DR-7 | measured time of each bench and of the whole CI | converter runs take about 7.5 minutes on one thread; CI time in the release note |
| DR-8 | loops prints the self-bias level and tail current at each corner | loops bench |
| DR-9 | convert and offset at ss_n40C_1v62 (cap high) and ff_85C_1v98 (cap low) | convert runs at both; see `signoff/pending` |
| DR-10 | datasheet power-up section | README's power-up paragraph; the VREFP switches and their drivers sit on VREFP |
| R2-1 | offset and decide on the extracted comparator in the analog configuration | not built: the comparator is not drawn yet; listed in `signoff/pending` |
| R2-2 | CLK duty range 45 to 55 %, convert and decide at both ends | rows decision_time_duty and accuracy_duty |
