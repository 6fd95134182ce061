# Simulation time

One CI must fit on a machine of two cores, so the sum of the run times of every bench that it runs (the planted
faults' reruns included) must stay under 10,000 s, and we aim at 7,000 s. A run's time is its run folder's last
file time less its first; `python3 -m hodex.runtimes build/signoff` sums them by bench from a signoff build
folder. Every run uses one thread. CI runs eight of them at once on eight cores, so each run's time includes what
the others take from it.

## By bench

"Before" is the CI run at b867a69; "0aff3fa" the CI run at that commit; "now" the CI run at 2ff36de. All three run
every row at the same corners, sample counts, inputs, loads and duty ends; the run at 2ff36de ran on a slower host
(below) and with the model bench's tracking run.

| Bench | Runs in one CI | Before: sum (CI at b867a69) | Sum (CI at 0aff3fa) | Now: runs | Now: median a run | Now: sum (CI at 2ff36de) |
|---|---|---|---|---|---|---|
| offset | 40 samples at each of three corners | 8,440 s (67 s a sample) | 2,810 s (23 s a sample) | 120 | 76 s | 9,327 s |
| convert | tt, ss, ff; tt at 40 MHz; ss at 45 and 55 % duty; the model fit at tt, ss, ff | 3,802 s | 2,257 s | 6 | 868 s | 5,112 s |
| agree | (gone: convert prints agree_lsb) | 2,054 s | 0 s | 0 | | 0 s |
| wake | three corners | 1,124 s | 645 s | 3 | 392 s | 1,158 s |
| pd | three corners (ff only before) | 166 s | 762 s | 3 | 614 s | 1,776 s |
| decide | three corners at 50, 45 and 55 % duty | 710 s | 307 s | 9 | 95 s | 874 s |
| model | three corners, with the tracking run from 2ff36de | 82 s | 87 s | 3 | 108 s | 324 s |
| loops, startup | three corners each | | 27 s | 6 | | 211 s |
| logic, flow | once each | 121 s (flow) | 100 s | 2 | | 193 s |
| alone (hodex_comparator.toml) | three corners | | 6 s | 3 | 5 s | 14 s |
| planted faults | sr_pullup_long (decide x 3), dac_bit_mistyped (model x 3), vcm_pd_reversed (pd at ff), startup_cut (startup x 3), done_after_release (logic) | about 600 s | 511 s | 11 | | 1,732 s |
| all | | about 17,200 s | 7,513 s | 166 | | 20,723 s |

The CI run at 2ff36de took 3629 s on eight cores and ended SIGNOFF PASS on both configurations. Its 20,723 s of
simulation are over the 10,000 s that bind: on a host of two cores as slow as this one, a CI would take about
2.9 hours, past CI's 120 minutes. Most of the rise is the host. On it, one nominal offset run of the tree of
29141fe (before the DAC's input gates were widened) took 54 s alone and 65 s with three others, against 23 s a
sample in the CI at 0aff3fa with eight at once. Side by side on this host, the tree of 29141fe and that of
2ff36de took 746 and 774 s for a convert run at tt and 65 and 68 s for a nominal offset run, so the wider
gates cost about 4 %. The model bench's tracking run adds about 30 s to each model run, six in a CI with the
planted DAC fault's. Nothing has been changed yet to win the time back; the offset samples (9,327 s) and the
converter benches (8,526 s with the pd fault) are where it would be won.

The CI run at 0aff3fa took 1386 s on eight cores. Of its 7,513 s, the converter benches (convert, wake, pd and
the pd fault) took 3,867 s, most of it in the sequencer's transistor-level cells, and the offset samples
2,810 s. The same tree's run before the charge-tolerance change (CI at 8f504cb) spent 10,827 s, with convert at
751 s and wake at 383 s a run.

## Where a converter run's time goes

A convert run at tt_27C_1v80 (5.6 us simulated, Yosys's sequencer netlist, no bypass) was replayed in parts, each
part driven by the other's recorded signals:

| Part | Time | Rate | Equations | Newton iterations |
|---|---|---|---|---|
| whole converter | 556 s | 99 s/us | 11,742 | 79,867 |
| sequencer alone | 232 s | 41 s/us | 7,928 | 61,398 |
| analog cells alone | 114 s | 20 s/us | 3,917 | 70,216 |

Device evaluation takes 74 % of a whole run, factoring 13 % and solving 3 %. The whole run needs about as many
iterations as its busier part alone, and each iteration evaluates both parts, so the sequencer carries about
70 % of the cost. The routed sequencer costs more than Yosys's netlist: the sequencer alone over 3 us at tt, three
runs at once, took 84 s for Yosys's 106 cells, 143 s for the routed 157 cells with the default clock tree (five
clkbuf_16) and 119 s for Yosys's netlist taken through the flow. The clock tree is now built from clkbuf_4, which
saved 7 % of the sequencer's time.

## What was changed

- The offset and decide searches place their trials from the latch input's linear level and end when two
  opposite decisions lie one step (0.047 mV) apart: 4 to 6 measured cycles a sample instead of 14.
- Convert fits the model at its corner from its own block runs and prints agree_lsb from its own eight codes; the
  agree bench, which ran the same conversions again, is gone. The fit runs only at 32 MHz and 50 % duty, where
  the agreement row is judged.
- Convert ends 3 clocks into the tenth conversion instead of 0.6 us later; wake runs four conversions after
  release (three DONEs, enough to show a wake-up by the 2 us limit with two good codes) instead of five.
- Device bypass and ten times the default charge tolerance in convert and wake, checked below.

Levers that did not help: a 10 ns maximum step (0.3 % fewer iterations), more iterations a step (the rejected
steps come from the truncation error, not from convergence), gear integration (52 % slower), releasing PD
earlier (5 % of the steps, with AVDD still 21 mV low at release).

## Solver settings, old against new

Device bypass (`.option bypass=1`) reuses a device's last evaluation while its terminals move less than the
tolerances. Each bench that takes it was run with and without it at the three corners, on the same tree at
once.

| Bench | Corner | Figures without bypass | Figures with bypass | Time without / with |
|---|---|---|---|---|
| convert (tree of cb4f9cb, Yosys's sequencer netlist) | tt_27C_1v80 | codes 4 153 341 509 513 640 853 1016, 0.605802 mW | the same codes, 0.605684 mW | 488 / 366 s |
| convert | ss_n40C_1v62 | the same codes, 0.346337 mW | the same codes, 0.346243 mW | 544 / 361 s |
| convert | ff_85C_1v98 | the same codes, 1.04640 mW | the same codes, 1.04646 mW | 471 / 366 s |
| wake (tree of 553744e, routed sequencer, five conversions) | tt_27C_1v80 | codes 341 341 341 341, t_wake_us 1.0396 | the same | 713 / 601 s |
| wake | ss_n40C_1v62 | the same codes, 1.0399 | the same | 777 / 613 s |
| wake | ff_85C_1v98 | the same codes, 1.0394 | the same | 741 / 599 s |
| pd (tree of 553744e) | tt_27C_1v80 | i_pd_ua 0.161, excursion 0 V | i_pd_ua 0.198, excursion 0 V | 427 / 364 s |
| pd | ss_n40C_1v62 | i_pd_ua 0.154 | i_pd_ua 0.152 | 506 / 410 s |

Bypass moves no code, no t_wake_us and the power by under 0.02 %, so convert and wake take it. It moved the
power-down leakage at tt by a fifth, so pd runs without it.

The charge tolerance (`chgtol=1e-13`, ten times ngspice's default) bounds the local truncation error of every
small capacitance. It was run on the tree of 8f504cb (routed sequencer with clkbuf_4, bias resistor 25 um), with
bypass, against the CI run at 8f504cb, which ran the same decks at the default. Times are the converter's own
(the model fit apart) for convert and the run folder's for wake and pd; the runs with chgtol ran up to nine at
once, CI's eight at once.

| Bench | Corner | Default (CI at 8f504cb) | chgtol=1e-13 | Time default / chgtol |
|---|---|---|---|---|
| convert | tt_27C_1v80 | codes 4 153 341 509 513 640 853 1016, 0.763075 mW, excursion 0.03416 V | the same codes, 0.76344 mW, 0.03409 V | 622 / 306 s |
| convert | ss_n40C_1v62 | the same codes, 0.431706 mW, 0.05228 V | the same codes, 0.43195 mW, 0.04919 V | 749 / 397 s |
| convert | ff_85C_1v98 | the same codes, 1.22632 mW, 0.03733 V | the same codes, 1.22700 mW, 0.03734 V | 701 / 366 s |
| convert, 40 MHz | tt_27C_1v80 | the same codes, 0.770678 mW | the same codes, 0.77124 mW | 682 / 360 s |
| convert, 45 % duty | ss_n40C_1v62 | the same codes, 0.431697 mW | the same codes, 0.43193 mW | 772 / 394 s |
| convert, 55 % duty | ss_n40C_1v62 | the same codes, 0.431627 mW | 4 153 341 509 513 639 852 1016, 0.43189 mW | 782 / 382 s |
| wake | tt_27C_1v80 | codes 341 341 341, t_wake_us 1.0396 | the same, 1.0397 | 350 / 198 s |
| wake | ss_n40C_1v62 | the same, 1.0399 | the same, 1.0400 | 416 / 209 s |
| wake | ff_85C_1v98 | the same, 1.0395 | the same, 1.0393 | 383 / 207 s |
| pd | tt_27C_1v80 | i_pd_ua 0.160 | 0.075 | 280 / 158 s |
| pd | ff_85C_1v98 | i_pd_ua 0.208 | 0.091 | 253 / 148 s |

At 55 % duty two codes moved by one LSB: +0.250 V lies exactly on the edge between 639 and 640, and +0.666 V
0.01 LSB above the edge between 852 and 853, so their last decisions see almost nothing at the latch under either
setting. err_max_lsb stays 1 everywhere, agree_lsb 0, t_wake_us within 0.2 ns and the power within 0.06 %, so
convert and wake take the setting. The power-down leakage halved, so pd keeps the default.

reltol stays at 3e-4 in convert and wake. With the routed sequencer at 1e-3 (no bypass; tt and ss on the tree of
a072aff, ff on that of 692341a) no flip-flop missed a clock edge at ff_85C_1v98, where the Yosys netlist had
missed one, but the code of -0.990 V at ss_n40C_1v62 moved from 4 to 5: that input lies 0.12 LSB above a code
edge, and its LSB decision sees about 35 mV at the latch input.

| Corner | Codes at 3e-4 | Codes at 1e-3 | Power at 3e-4 / 1e-3 | Time at 3e-4 / 1e-3 |
|---|---|---|---|---|
| tt_27C_1v80 | 4 153 341 509 513 640 853 1016 | the same | 0.60583 / 0.60590 mW | 918 / 639 s |
| ss_n40C_1v62 | 4 153 341 509 513 640 853 1016 | 5 153 341 509 513 640 853 1016 | 0.34635 / 0.34637 mW | 1027 / 737 s |
| ff_85C_1v98 | 4 153 341 509 513 640 853 1016 | the same | 1.0463 / 1.0467 mW | 936 / 615 s |
