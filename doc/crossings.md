# Figures at the crossings

`make crossings` ran each block's shortest benches once at the four crossings that the specification's ranges
allow, before the corners count as closed. The configuration `crossings/hodex.toml` includes
`signoff/hodex.toml` (cells, benches and the locked limits) and adds the four corners below; each run is
`signoff sim crossings/hodex.toml BENCH --corner C --out build/crossings/BENCH-C` on one thread, and
`crossings/collect.py` gathers every printed figure into `build/crossings/table.md`. The benches were startup,
loops, decide (its base run and the 45 and 55 % duty runs of the decision_time_duty row), offset (one nominal
run, `--samples 0`: no mismatch), pd, wake and convert (`--at duty=0.5 --at fclk=32e6`, as `make typ`). Every
figure comes from the schematic netlists built from commit 0dbf02d: the xschem leaf cells with their estimated
wire loads, the converter netlist and the sequencer's gate netlist on the kit's transistor-level cells. Nothing
is extracted. The comparator_hysteresis row is not in that commit's configuration and was not run.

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
mismatch.

| Row (figure) | Limit | ss_n40C_1v62_rclow | ff_85C_1v62_rclow | ff_85C_1v62_rchigh | ff_n40C_1v98_rclow |
|---|---|---|---|---|---|
| bias_startup (startup.t_start_ns, both releases) | at most 1000 ns | 123.6, 123.6 | 135.4, 135.4 | 89.4, 89.4 | 90.1, 90.1 |
| storage_loop_phase_margin (loops.pm_deg, worst of three stages) | at least 60 deg | 89.6 | 88.8 | 95.7 | 96.1 |
| decision_time (decide.t_dec_ns, + and - sign), duty 0.5 | at most 20 ns | 16.50, 16.31 | 16.33, 16.19 | 16.27, 16.14 | **FAIL: + sign no value**, - 15.88 |
| decision_time_duty, duty 0.45 | at most 20 ns | 14.95, 14.74 | 14.76, 14.62 | 14.71, 14.58 | **FAIL: + sign no value**, - 14.32 |
| decision_time_duty, duty 0.55 | at most 20 ns | 18.07, 17.87 | 17.89, 17.75 | 17.84, 17.70 | + 17.54, **FAIL: - sign no value** |
| comparator_offset (offset.vos_mv, nominal) | +/-2 mV (3 sigma, 40 samples) | -0.012 | +0.012 | +0.012 | -0.129 |
| power_down_current (pd.i_pd_ua) | at most 5 uA (ff_85C_1v98) | 0.075 | 0.035 | 0.035 | 0.0040, **refused by signoff sim** |
| wake_up (wake.t_wake_us) | at most 2 us | 1.040 | 1.039 | 1.039 | 1.039 |
| accuracy (convert.err_max_lsb) | within 3 LSB | 1 | 1 | 1 | **FAIL: 4** |
| active_power (convert.p_active_mw) | at most 1 mW (tt_27C_1v80) | 0.574 | 0.729 | 0.445 | 0.672 |

The offset bench's search steps by 0.023 mV, so +/-0.012 mV is the bracket about zero.

## Other figures

| Figure | ss_n40C_1v62_rclow | ff_85C_1v62_rclow | ff_85C_1v62_rchigh | ff_n40C_1v98_rclow |
|---|---|---|---|---|
| chain gain (A alpha)^3, top plates to latch (decide, duty 0.5) | 200.5 | 212.5 | 186.8 | 217.5 |
| alpha_top (decide, duty 0.5) | 0.943 | 0.937 | 0.964 | 0.952 |
| tail current, uA (loops) | 103.0 | 130.4 | 77.4 | 98.6 |
| self-bias level, V (loops) | 1.201 | 1.039 | 1.161 | 1.566 |
| unit tail current at start-up, uA (startup) | 21.8 | 28.6 | 16.1 | 20.4 |
| latch input at the last strobe of the offset search, mV | -3.1 | 5.3 | 1.8 | -25.1 |
| codes of the eight inputs (convert) | 4 153 341 509 513 640 852 1016 | 4 153 341 509 513 640 853 1016 | 4 153 341 509 513 639 853 1016 | 5 153 341 510 513 639 856 1016 |

The inputs are the eight of `make typ` (-0.990 to +0.985 V).

## Failures

Every failure is at ff_n40C_1v98_rclow; nothing was changed in a circuit or a bench.

**convert: 4 LSB.** The seventh conversion (+0.666 V) gives code 856 for 852, and ends one clock early. From
`build/crossings/convert-ff_n40C_1v98_rclow`, the post's output and signoff's verdict:

    input +0.6660 V: code 856, error +4 LSB, DONE at 4.508 us
    input +0.9850 V: code 1016, error +0 LSB, DONE at 5.008 us
    err_max_lsb = 4
    row accuracy, missed on the schematic: 4 LSB (at most 3) at ff_n40C_1v98_rclow duty=0.5 fclk=32000000.0

In the raw file TOP falls at 4211.5 ns and DONE rises at 4508.3 ns, 15 clocks later; at the other three
crossings DONE rises at 4539.6 ns, 16 clocks after the same TOP edge, and every later DONE and TOP edge here is
one clock (31 ns) early. The first and fourth codes (5 and 510) are also one above the other crossings'.

**decide: one sign gives no decision in each run.** After trial 1 at full scale of the other sign, the SR latch
does not change state in trial 2 at trip +/-250 uV, so that sign prints no t_dec_ns. Base run (duty 0.5), from
`run.log`: the + sign run leaves Q low, the - sign run decides.

    trip point -0.128906 mV
    q_edge              =  -3.753396e-05
    q_end               =  -2.953198e-04
    q_edge              =  1.979628e+00
    q_end               =  2.519041e-04
    tq                  =  1.434883e-06
    t_dec_ns = 15.883

At duty 0.45 the same (+ sign: q_end = 2.93e-04, no value). At duty 0.55 the trip point is +0.128906 mV and
the - sign gives none (q_edge = q_end = 1.9796). The chain-gain cycles are lopsided about that trip point:
the latch input is +0.024 to +0.026 V at trip + 250 uV and -0.078 to -0.079 V at trip - 250 uV (+/-0.039 to
0.052 V at the other crossings). The offset run at this corner ends with `vos_mv = -0.128906` and
`vlatch_mv = -25.075`, against 1.8 to 5.3 mV at the latch elsewhere.

**pd: figure refused.** signoff sim exits 1:

    pd ff_n40C_1v98_rclow: avg_avdd=3.1008e-09, avg_refp=1.3514e-10, avg_refn=8.1078e-10, i_pd_ua=0.0040467
    row power_down_current, not measured: i_pd_ua is 0.0040467 against at most 5 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["i_pd_ua"]

The three pin currents sum to 4.05 nA, which fits leakage at -40 C; the figure is within the limit, but the pd
bench has no `as_printed` for it, so signoff does not take it.
