Hodex input drive: the sample after a full-scale step against a settled one, through a source of {rs}
* Both DACs and the comparator front end, sequenced in cycles of 8 clocks at the converter's timing. The
* code of each trial is the one that the conversion ends with: 4 (for -0.990 V) in cycles 0 and 1, 1016
* (for +0.985 V) in cycles 2 and 3. The input steps from -0.990 to +0.985 V at the start of cycle 2's
* tracking, where the bottom plates leave their references, so cycle 2 samples after a full-scale step
* and cycle 3 after a settled input. Their top-plate difference, just before each trial's strobe, is the
* sample error. Run outside CI by make drive.

.param fclk=32e6 duty=0.5 rs=50
.param T={1/fclk} tcyc={8/fclk} edge=0.5n
.param tramp=200n tpd=400n c0={tpd + 2/fclk}
.option klu reltol=1e-5
.include benches/comparator_front.spice
.csparam T={T} tcyc={tcyc} c0={c0} duty={duty} rs={rs}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* input through rs with 2 pF at each pin: -0.990 V, then +0.985 V from cycle 2's clock 0
.param tstep={c0 + 2*tcyc}
Vinp vinp_s 0 pwl(0 0 {tramp} {0.8 - 0.990/2} {tstep} {0.8 - 0.990/2} {tstep + edge} {0.8 + 0.985/2})
Rinp vinp_s vinp {rs}
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} {0.8 + 0.990/2} {tstep} {0.8 + 0.990/2} {tstep + edge} {0.8 - 0.985/2})
Rinn vinn_s vinn {rs}
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50

* sequencer outputs, each cycle from c0: fb1 falls at 4T, fb2 at (4+duty)T, fb3 at 5T, top at (5+duty)T,
* trk at 6T; lat high from (6+duty)T to 7T and from (7+duty)T to 8T
Vtrk trk_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+6*T} {dvdd} {c0+6*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rtrk trk_s trk 50
Vtop top_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+(5+duty)*T} {dvdd} {c0+(5+duty)*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rtop top_s top 50
Vfb1 fb1_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+(4+duty)*T} {dvdd} {c0+(4+duty)*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb3 fb3_s fb3 50
Vlat lat_s 0 pwl(0 0 {c0+edge} 0 {c0+(6+duty)*T} 0 {c0+(6+duty)*T+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0
+ {c0+(7+duty)*T} 0 {c0+(7+duty)*T+edge} {dvdd} {c0+tcyc} {dvdd} {c0+tcyc+edge} 0) r={c0+edge}
Rlat lat_s lat 50

* codes: set at 6T, held through the next cycle's clock 0, zero in clocks 1 to 5 as the sequencer does.
* hi: bits 9 to 3 (1 in code 1016), lo: bit 2 (1 in code 4); bits 1 and 0 and the P dummy stay low.
.param c2={c0 + 2*tcyc}
Vhi hi_s 0 pwl(0 0 {c2+6*T} 0 {c2+6*T+edge} {dvdd} {c2+tcyc+T} {dvdd} {c2+tcyc+T+edge} 0
+ {c2+tcyc+6*T} 0 {c2+tcyc+6*T+edge} {dvdd} {c2+2*tcyc+T} {dvdd} {c2+2*tcyc+T+edge} 0)
Vlo lo_s 0 pwl(0 0 {c0+6*T} 0 {c0+6*T+edge} {dvdd} {c0+tcyc+T} {dvdd} {c0+tcyc+T+edge} 0
+ {c0+tcyc+6*T} 0 {c0+tcyc+6*T+edge} {dvdd} {c2+T} {dvdd} {c2+T+edge} 0)
Ehin hin_s 0 vol='dvdd - v(hi_s)'
Elon lon_s 0 vol='dvdd - v(lo_s)'
Vzero zero_s 0 0
Rp9 hi_s p9 50
Rp8 hi_s p8 50
Rp7 hi_s p7 50
Rp6 hi_s p6 50
Rp5 hi_s p5 50
Rp4 hi_s p4 50
Rp3 hi_s p3 50
Rp2 lo_s p2 50
Rp1 zero_s p1 50
Rp0 zero_s p0 50
Rpdum zero_s pdum 50
Rn9 hin_s n9 50
Rn8 hin_s n8 50
Rn7 hin_s n7 50
Rn6 hin_s n6 50
Rn5 hin_s n5 50
Rn4 hin_s n4 50
Rn3 hin_s n3 50
Rn2 lon_s n2 50
Rn1 dvdd_s n1 50
Rn0 dvdd_s n0 50
Rndum dvdd_s ndum 50

.tran 1n {c0 + 4*tcyc} 0 2n

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(xdacp.b_d9) v(vrefp) v(vrefn)
run

* the top plates just before each trial's strobe, cycle 2 (after the step) against cycle 3 (settled)
let lsb = 2/1024
let t2 = c0 + 2*tcyc + (6 + duty)*T - 0.5n
let t3 = c0 + 3*tcyc + (6 + duty)*T - 0.5n
let dtop = v(topn) - v(topp)
meas tran top_step find dtop at=$&t2
meas tran top_settled find dtop at=$&t3
let error_lsb = abs(top_step - top_settled)/lsb
echo "sample_error_lsb = $&error_lsb"

* the MSB's bottom plate against the input pin as the top plates are released
let ts2 = c0 + 2*tcyc + (5 + duty)*T
meas tran msb_plate find v(xdacp.b_d9) at=$&ts2
meas tran pin find v(vinp) at=$&ts2
let msb_lag_mv = 1e3*(pin - msb_plate)
echo "msb_lag_mv = $&msb_lag_mv"

* the references' largest move from their settled values over the four cycles, through 10 ohm with 100 nF
let tc0 = c0
meas tran refp_max max v(vrefp) from=$&tc0
meas tran refp_min min v(vrefp) from=$&tc0
meas tran refn_max max v(vrefn) from=$&tc0
meas tran refn_min min v(vrefn) from=$&tc0
let ref_move_mv = 1e3*max(max(refp_max - 1.3, 1.3 - refp_min), max(refn_max - 0.3, 0.3 - refn_min))
echo "ref_move_mv = $&ref_move_mv"
.endc
.end
