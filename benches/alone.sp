Hodex comparator core alone: 1 mV steps of each sign after a decision of the other, and the chain gain
* VBN comes from the bias cell, released from power-down at tpd, and the inputs see the DAC's top-plate
* capacitance through a low source impedance. Cycles of 8 clocks at the converter's timing from PD release: storage through clock 3,
* fb1, fb2 and fb3 open, then at 6T the input steps to the trial level and the latch strobes at
* (6 + duty)T. Trials: -1 mV in cycles 0 to 3, +1 mV in cycle 4, -1 mV in cycle 5.

.param fclk=32e6 duty=0.5 vtrial=1m
.param T={1/fclk} tcyc={8/fclk} edge=0.5n
.param tramp=200n tpd=400n c0={tpd + 4/fclk}
.option klu
.csparam T={T} tcyc={tcyc} c0={c0} vtrial={vtrial} vdd={vdd} duty={duty} edge={edge}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n

* bias cell, loaded by the three tails as in the converter; it is not drawn yet, so this deck takes its
* schematic netlist as part of the bench, not as a cell under judgement
.include build/xschem/hodex_bias.spice
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50
xbias avdd 0 pd vbn hodex_bias

* inputs: 0.8 V while storing, the trial level from 6T to 8T; 5.6 pF of DAC top plate on each
Vd dsig 0 pwl(0 0
+ {c0+6*T} 0 {c0+6*T+edge} {-vtrial} {c0+tcyc} {-vtrial} {c0+tcyc+edge} 0
+ {c0+1*tcyc+6*T} 0 {c0+1*tcyc+6*T+edge} {-vtrial} {c0+2*tcyc} {-vtrial} {c0+2*tcyc+edge} 0
+ {c0+2*tcyc+6*T} 0 {c0+2*tcyc+6*T+edge} {-vtrial} {c0+3*tcyc} {-vtrial} {c0+3*tcyc+edge} 0
+ {c0+3*tcyc+6*T} 0 {c0+3*tcyc+6*T+edge} {-vtrial} {c0+4*tcyc} {-vtrial} {c0+4*tcyc+edge} 0
+ {c0+4*tcyc+6*T} 0 {c0+4*tcyc+6*T+edge} {vtrial} {c0+5*tcyc} {vtrial} {c0+5*tcyc+edge} 0
+ {c0+5*tcyc+6*T} 0 {c0+5*tcyc+6*T+edge} {-vtrial} {c0+6*tcyc} {-vtrial} {c0+6*tcyc+edge} 0)
Ep inp_s 0 cm 0 1
Epd inp_d inp_s dsig 0 0.5
En inn_s 0 cm 0 1
End inn_d inn_s dsig 0 -0.5
Vcm cm 0 pwl(0 0 {tramp} 0.8)
Rinp inp_d inp 100
Cinp inp 0 5.6p
Rinn inn_d inn 100
Cinn inn 0 5.6p

* switch controls: fb1..fb3 high through clock 3 of each cycle, lat high from (6+duty)T to 7T
Vfb1 fb1_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+(4+duty)*T} {dvdd} {c0+(4+duty)*T+edge} 0
+ {c0+tcyc} 0 {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb3 fb3_s fb3 50
Vlat lat_s 0 pwl(0 0 {c0} 0 {c0+(6+duty)*T} 0 {c0+(6+duty)*T+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0
+ {c0+tcyc} 0) r={c0}
Rlat lat_s lat 50

xdut avdd 0 vbn inp inn fb1 fb2 fb3 lat q qb hodex_comparator

* Q as in the converter: the routed sequencer's gate inputs that take cmp and a 10 fF route, as in
* comparator_front.spice
cw_q q 0 10f
xq1 q 0 0 0 0 dvdd dvdd yq1 sky130_fd_sc_hd__mux2_4
xq2 q 0 0 0 dvdd dvdd yq2 sky130_fd_sc_hd__nor2_1
xq3 dvdd q 0 0 dvdd dvdd yq3 sky130_fd_sc_hd__nand2_1
xq4 0 q 0 0 0 0 dvdd dvdd yq4 sky130_fd_sc_hd__nor4_1
xq5 q 0 0 0 dvdd dvdd yq5 sky130_fd_sc_hd__nor2_1
xq6 q dvdd dvdd dvdd 0 0 dvdd dvdd yq6 sky130_fd_sc_hd__nand4b_1
xq7 0 q 0 0 0 dvdd dvdd yq7 sky130_fd_sc_hd__nor3_1

.tran 1n {c0+6*tcyc+T} 0 5n

.control
set num_threads=1
save v(q) v(xdut.o3p) v(xdut.o3n) v(inp) v(inn)
run
let thr = vdd/2
let dlat = v(xdut.o3p) - v(xdut.o3n)

* +1 mV in cycle 4 after -1 mV, then -1 mV in cycle 5
let tp = c0 + 4*tcyc + 6*T + edge/2
let tn = c0 + 5*tcyc + 6*T + edge/2
let ep = c0 + 4*tcyc + 7*T
let en = c0 + 5*tcyc + 7*T
meas tran q_before_p find v(q) at=$&tp
meas tran q_after_p find v(q) at=$&ep
meas tran q_before_n find v(q) at=$&tn
meas tran q_after_n find v(q) at=$&en
if (q_before_p < thr) & (q_after_p > thr)
  meas tran tq_p when v(q)=$&thr rise=1 from=$&tp to=$&ep
  let tdec_p = 1e9*(tq_p - tp)
  echo "t_dec_ns = $&tdec_p"
end
if (q_before_n > thr) & (q_after_n < thr)
  meas tran tq_n when v(q)=$&thr fall=1 from=$&tn to=$&en
  let tdec_n = 1e9*(tq_n - tn)
  echo "t_dec_ns = $&tdec_n"
end

* latch input 0.5 ns before each strobe, over the 2 mV between the two trials
let sp = c0 + 4*tcyc + (6 + duty)*T - 0.5n
let sn = c0 + 5*tcyc + (6 + duty)*T - 0.5n
meas tran dl_p find dlat at=$&sp
meas tran dl_n find dlat at=$&sn
let gain = (dl_p - dl_n)/(2*vtrial)
echo "chain_gain = $&gain"
.endc
.end
