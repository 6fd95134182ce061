# Figures at the crossings

`make crossings` runs each block's shortest benches once at the four crossings that the specification's ranges
allow. The configuration `crossings/hodex.toml` includes `signoff/hodex.toml` (cells, benches and the locked
limits) and adds the four corners below, which move the resistor and capacitor corners apart from the process;
CI does not run it. Each run is `signoff sim -j 1 crossings/hodex.toml BENCH --corner C --out
build/crossings/BENCH-C`, one make target a run (`make -j 8 crossings` runs eight at once), and
`crossings/collect.py` gathers every printed figure into `build/crossings/table.md`.

The benches were startup, loops, decide (its base run and the 45 and 55 % duty runs of the decision_time_duty
row), offset (one nominal run, `--samples 0`: no mismatch), pd, wake and convert (`--at duty=0.5 --at
fclk=32e6`, as `make typ`). In every run the comparator is the Magic extraction of the drawn core
(`layout/hodex_comparator.tcl`, C-only, as in the locked configuration); the other blocks are the schematic
netlists (xschem leaf cells, the converter netlist and the sequencer's gate netlist on the kit's
transistor-level cells). All 28 runs ran on the tree of commit a5afbc7 (`make -j 8 crossings`), in which
offset, decide, convert and wake run at reltol 3e-4. Two convert runs ran again with convert's time-out at
40 min (commit 67ac568, which changes only that time-out and the make rule): ff_n40C_1v98_rclow, which had run
past the 20 min time-out, and ss_n40C_1v62_rclow, whose run folder a second `make crossings` had emptied (see
below).

| Corner | Process | Temperature | AVDD = DVDD | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v62_rclow | ss | -40 C | 1.62 V | low |
| ff_85C_1v62_rclow | ff | 85 C | 1.62 V | low |
| ff_85C_1v62_rchigh | ff | 85 C | 1.62 V | high |
| ff_n40C_1v98_rclow | ff | -40 C | 1.98 V | low |

## Row figures

Limits are the specification's. Power-down current and active power are bound at one named corner only
(ff_85C_1v98 and tt_27C_1v80); their limits are shown for comparison. The offset row is abs(mean) + 3 sigma of
40 mismatch samples; here there is one nominal run, whose figure is the trip point of a circuit without
mismatch, and whose hysteresis is the difference between the searches after a positive and after a negative
full-scale pre-trial.

| Row (figure) | Limit | ss_n40C_1v62_rclow | ff_85C_1v62_rclow | ff_85C_1v62_rchigh | ff_n40C_1v98_rclow |
|---|---|---|---|---|---|
| bias_startup (startup.t_start_ns) | at most 1000 ns | 123.6 | 135.4 | 89.4 | 90.1 |
| storage_loop_phase_margin (loops.pm_deg, worst of three stages) | at least 60 deg | 87.3 | 87.5 | 94.6 | 95.4 |
| decision_time (decide.t_dec_ns, both signs), duty 0.5 | at most 20 ns | 16.52, 16.97 | 16.37, 16.62 | 16.32, 16.55 | 16.07, 16.24 |
| decision_time_duty, duty 0.45 | at most 20 ns | 14.96, 15.40 | 14.81, 15.05 | 14.76, 14.99 | 14.51, 14.68 |
| decision_time_duty, duty 0.55 | at most 20 ns | 18.08, 18.53 | 17.93, 18.18 | 17.88, 18.11 | 17.63, 17.81 |
| comparator_offset (offset.vos_mv, nominal) | +/-2 mV (3 sigma, 40 samples) | -0.023 | -0.023 | -0.023 | -0.023 |
| comparator_hysteresis (offset.hysteresis_mv, nominal) | +/-0.5 mV (own row) | 0 | 0 | 0 | 0 |
| power_down_current (pd.i_pd_ua) | at most 5 uA (ff_85C_1v98) | 0.064 | 0.032 | 0.033 | 0.0037 |
| wake_up (wake.t_wake_us) | at most 2 us | 1.040 | 1.039 | 1.039 | 1.039 |
| accuracy (convert.err_max_lsb) | within 3 LSB | 1 | 1 | 1 | 1 |
| active_power (convert.p_active_mw) | at most 1 mW (tt_27C_1v80) | 0.575 | 0.715 | 0.445 | 0.675 |

signoff sim judged all 44 of its row lines met (`build/crossings/table.md`).

The offset search steps by 0.047 mV over +/-3 mV, so -0.023 mV is the bracket just below zero; every decide
search bracketed at the same trip point as the offset run.

## Other figures

| Figure | ss_n40C_1v62_rclow | ff_85C_1v62_rclow | ff_85C_1v62_rchigh | ff_n40C_1v98_rclow |
|---|---|---|---|---|
| chain gain (A alpha)^3, top plates to latch (decide, duty 0.5) | 204.2 | 210.9 | 188.2 | 223.2 |
| alpha_top (decide, duty 0.5) | 0.943 | 0.942 | 0.963 | 0.942 |
| VCM at the measured sampling edge, V (decide, duty 0.5) | 0.798 | 0.801 | 0.800 | 0.801 |
| tail current, uA (loops) | 103.1 | 128.2 | 77.3 | 99.2 |
| self-bias level, V (loops) | 1.178 | 1.020 | 1.137 | 1.541 |
| unit tail current at start-up, uA (startup) | 21.8 | 28.6 | 16.1 | 20.4 |
| latch input at the last strobe of the offset search, mV | -8.3 | -10.2 | -7.0 | -7.3 |
| codes of the eight inputs (convert), lowest to highest | 4 153 341 509 513 640 853 1016 | the same | the same | the same |

The inputs are the eight of `make typ` (-0.990 to +0.985 V).

## Run times

Wall time of each run, from the first file in its run folder to its exit status, one thread each with eight
runs at once (`make -j 8 crossings`, commit a5afbc7): convert 774 and 795 s at the two ff_85C_1v62 corners;
wake 546, 446, 446 and 896 s; pd 298, 238, 238 and 554 s; decide (three runs in one) 281, 260, 268 and 367 s;
offset 85, 97, 111 and 142 s; loops 14 to 27 s; startup 1 to 2 s (corners in the order of the tables). The
second convert runs ran as the other runs were ending (ff_n40C_1v98_rclow, 1211 s) and alone
(ss_n40C_1v62_rclow, 802 s). The cold, high-supply crossing is the slowest for every bench but startup.

## Failures and what was mended

In the runs at commit a5afbc7:

- convert at ff_n40C_1v98_rclow: signoff sim stopped ngspice at the bench's 20 min time-out, so the accuracy
  and power rows were not measured there. The run was not stuck: run again as the other runs were ending, it
  took 1211 s. In CI the convert runs take up to about 15 min at ss_n40C_1v62 with eight runs at once, close to
  the same time-out, so convert's time-out is now 40 min, the agree bench's (commit 67ac568); no limit of a row
  changed. Run again, it met every row (above).
- A second plain `make crossings`, meant only to collect the table, ran the first convert target again, because
  each run's target depended on the phony `all`; the run was stopped, but its folder and log had already been
  emptied. The rule now takes `all` and `venv` as order-only prerequisites, so a run with an exit status is not
  run again, and the convert run at ss_n40C_1v62_rclow ran again at commit 67ac568.

An earlier run of the same crossings, on the schematic comparator at commit 0dbf02d, failed at
ff_n40C_1v98_rclow three times; a first run on the extracted core at commit 4cbbdfb failed once more:

- decide at ff_n40C_1v98_rclow (0dbf02d) and at ss_n40C_1v62_rclow, duty 0.55 (4cbbdfb): one sign printed no
  decision time. The search had settled on a trip point where the latch input was tens of mV, and the latch
  went either way in the measured cycles: at reltol 1e-3 the solver's tolerance on the latch's 2 V nodes is
  about the imbalance that the latch input builds before regeneration. Mended in the benches: offset and decide
  run at reltol 3e-4 (design notes, "Latch decisions went either way below about 30 mV"); every run above
  decides both signs.
- pd at ff_n40C_1v98_rclow (0dbf02d): 4.0 nA was refused by signoff sim as a figure not printed in uA. The pd
  bench now declares i_pd_ua as printed; it reads 0.0037 uA above.
- convert at ff_n40C_1v98_rclow (0dbf02d): 4 LSB, the seventh conversion ending one clock early. At commit c977704
  (convert at reltol 1e-3) the same run gave 1 LSB with codes 5, 152, 340, 509, 512, 640, 852 and 1017; at
  a5afbc7/67ac568 (reltol 3e-4) it gives the codes above, the same as at every other corner. Between 0dbf02d and
  c977704 the sequencer came to hold the DAC code through count 0 (design notes, "The sequencer cleared the code
  too early"); this crossing was not run between those two commits, so the runs do not show which change mended
  it.
