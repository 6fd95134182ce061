# Figures at the crossings

`make crossings` runs each block's shortest benches once at the four crossings that the specification's ranges
allow. The configuration `crossings/hodex.toml` includes `signoff/hodex.toml` (cells, benches and the locked
limits) and adds the four corners below, which move the resistor and capacitor corners apart from the process;
CI does not run it. Each run is `signoff sim -j 1 crossings/hodex.toml BENCH --corner C --out
build/crossings/BENCH-C`, and `crossings/collect.py` gathers every printed figure into
`build/crossings/table.md`.

The benches were startup, loops, decide (its base run and the 45 and 55 % duty runs of the decision_time_duty
row), offset (one nominal run, `--samples 0`: no mismatch), pd, wake and convert (`--at duty=0.5 --at
fclk=32e6`, as `make typ`). In every run the comparator is the Magic extraction of the drawn core
(`layout/hodex_comparator.tcl`, C-only, as in the locked configuration); the other blocks are the schematic
netlists (xschem leaf cells, the converter netlist and the sequencer's gate netlist on the kit's
transistor-level cells). Startup, loops, pd, wake and convert at the first three crossings ran at commit
4cbbdfb; offset and decide at all four and convert at ff_n40C_1v98_rclow ran at commit c977704, whose offset
and decide decks run at reltol 3e-4 (the only change between the two commits in a file that these runs read).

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
| codes of the eight inputs (convert), lowest to highest | 5 to 1016 | 4 to 1016 | 4 to 1016 | 5 152 340 509 512 640 852 1017 |

The inputs are the eight of `make typ` (-0.990 to +0.985 V).

## Failures and what was mended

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
  the same run gives 1 LSB and a DONE every 0.5 us (4.540 us for the seventh). The sequencer now holds the DAC code
  through count 0 (design notes, "The sequencer cleared the code too early"); this crossing was not run
  between the two commits, so the run does not show which change mended it.

The convert run at ff_n40C_1v98_rclow was started outside `make` without the project's Python environment on
PATH, so signoff sim's post of that run failed (no spicelib) after ngspice had finished; the codes and
err_max_lsb above come from `python3 -m hodex.post convert` run by hand with `build/venv` on the same raw file,
and the power from the deck's own `p_active_mw` line in its run log.

