Hodex model fit: comparator noise and chain gain, and the noise that each release leaves frozen
* The sequencer opens fb1, fb2 and fb3 on successive half clocks, then top, then trk. What a loop's release
* freezes on its storage capacitors is amplified by that stage and stored by the next stage, whose loop is
* still closed, so only two frozen noises are left: stage 3's storage voltage as fb3 opens, with stages 1
* and 2 already amplifying the top plates and their own noise, and the top plates' charge as top opens,
* with the loops open. Each is taken from .noise in the state in which it opens; the comparator noise of each
* decision is taken in the amplify state. The model adds the two frozen noises as independent, although half
* a clock apart the top plates' noise in the first is partly the same as in the second, which errs high.
* The floating nodes (top plates, the stages' gates) have no DC path, so each is held at its value from the
* model_dac run just before the first trial (the hold_* parameters) through rhold without noise; where a
* switch is on, it holds the node far harder than that. The DAC code is 512 throughout; the held top
* plates' DC level does not depend on it.
* Expects .param hold_topp hold_topn hold_g1p hold_g1n hold_g2p hold_g2n hold_g3p hold_g3n hold_vbn, and
* wp9 .. wp0 wpdum, wn9 .. wn0 wndum, the P and N DACs' weights C_k/C_total from the model_dac run.

.param fclk=32e6
* 100 Mohm: leakage moves the held nodes by under 0.1 mV at every corner, and the holds' poles lie far
* below fband
.param rhold=1e8
* noise integrated from fband: slower noise is stored with the offset each conversion and cancels
.param fband=1e6 fmax=1e11 fgain=10e6
.include benches/comparator_front.spice
.csparam dvdd={dvdd} fband={fband} fmax={fmax} fgain={fgain}
.csparam hold_topp={hold_topp} hold_topn={hold_topn} hold_g1p={hold_g1p} hold_g1n={hold_g1n}
.csparam hold_g2p={hold_g2p} hold_g2n={hold_g2n} hold_g3p={hold_g3p} hold_g3n={hold_g3n} hold_vbn={hold_vbn}

* supplies and inputs at their settled values, PD low
Vavdd avdd 0 dc {vdd}
Vdvdd dvdd 0 dc {dvdd}
Viavdd avdd avdd_cmp 0
Vinp vinp_s 0 dc 0.8
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vinn vinn_s 0 dc 0.8
Rinn vinn_s vinn 50
Cinn vinn 0 2p
Vpd pd 0 dc 0

* sequencer outputs: the control section sets trk, top and fb1..fb3; code 512 throughout
Vtrk trk 0 dc 0
Vtop top 0 dc 0
Vfb1 fb1 0 dc 0
Vfb2 fb2 0 dc 0
Vfb3 fb3 0 dc 0
Vlat lat 0 dc 0
Vhi hi 0 dc {dvdd}
Rp9 hi p9 50
Rp8 0 p8 50
Rp7 0 p7 50
Rp6 0 p6 50
Rp5 0 p5 50
Rp4 0 p4 50
Rp3 0 p3 50
Rp2 0 p2 50
Rp1 0 p1 50
Rp0 0 p0 50
Rpdum 0 pdum 50
Rn9 0 n9 50
Rn8 hi n8 50
Rn7 hi n7 50
Rn6 hi n6 50
Rn5 hi n5 50
Rn4 hi n4 50
Rn3 hi n3 50
Rn2 hi n2 50
Rn1 hi n1 50
Rn0 hi n0 50
Rndum hi ndum 50

* holds of the floating nodes
Vh_topp h_topp 0 dc {hold_topp} ac 0
Rh_topp h_topp topp {rhold} noisy=0
Vh_topn h_topn 0 dc {hold_topn} ac 0
Rh_topn h_topn topn {rhold} noisy=0
Vh_g1p h_g1p 0 dc {hold_g1p}
Rh_g1p h_g1p xdut.x1.gp {rhold} noisy=0
Vh_g1n h_g1n 0 dc {hold_g1n}
Rh_g1n h_g1n xdut.x1.gn {rhold} noisy=0
Vh_g2p h_g2p 0 dc {hold_g2p}
Rh_g2p h_g2p xdut.x2.gp {rhold} noisy=0
Vh_g2n h_g2n 0 dc {hold_g2n}
Rh_g2n h_g2n xdut.x2.gn {rhold} noisy=0
Vh_g3p h_g3p 0 dc {hold_g3p}
Rh_g3p h_g3p xdut.x3.gp {rhold} noisy=0
Vh_g3n h_g3n 0 dc {hold_g3n}
Rh_g3n h_g3n xdut.x3.gn {rhold} noisy=0

* voltage across stage 3's storage capacitors, P and N
Es3p s3p 0 xdut.x3.gp xdut.o2p 1
Es3n s3n 0 xdut.x3.gn xdut.o2n 1

* each top plate's charge over its total capacitance, the top-plate voltage that the conversion keeps once
* top opens: V_top - sum c_k V_k over the bottom plates, which the DAC then drives to the references
Bqp qp 0 v = v(topp) - {wp9}*v(xdacp.b_d9) - {wp8}*v(xdacp.b_d8) - {wp7}*v(xdacp.b_d7) - {wp6}*v(xdacp.b_d6)
+ - {wp5}*v(xdacp.b_d5) - {wp4}*v(xdacp.b_d4) - {wp3}*v(xdacp.b_d3) - {wp2}*v(xdacp.b_d2) - {wp1}*v(xdacp.b_d1)
+ - {wp0}*v(xdacp.b_d0) - {wpdum}*v(xdacp.b_dum)
Bqn qn 0 v = v(topn) - {wn9}*v(xdacn.b_d9) - {wn8}*v(xdacn.b_d8) - {wn7}*v(xdacn.b_d7) - {wn6}*v(xdacn.b_d6)
+ - {wn5}*v(xdacn.b_d5) - {wn4}*v(xdacn.b_d4) - {wn3}*v(xdacn.b_d3) - {wn2}*v(xdacn.b_d2) - {wn1}*v(xdacn.b_d1)
+ - {wn0}*v(xdacn.b_d0) - {wndum}*v(xdacn.b_dum)

* the bias cell's on state and the SR latch holding Q low
.nodeset v(vbn)={hold_vbn} v(q)=0 v(qb)={vdd}

.control
set num_threads=1
* dvdd as a control variable: once an analysis has run, $&dvdd reads node dvdd in that analysis's plot
* (0 in the ac plot), not the parameter
set logic_high = $&dvdd

* amplify state at code 512: every loop open, top and trk low
op
let vbn_amp = v(vbn)
let e_topp = v(topp) - hold_topp
let e_topn = v(topn) - hold_topn
let e_g1 = v(xdut.x1.gp) - v(xdut.x1.gn) - (hold_g1p - hold_g1n)
let e_g3p = v(xdut.x3.gp) - hold_g3p
echo "amplify_vbn = $&vbn_amp"
echo "held_topp_error = $&e_topp"
echo "held_topn_error = $&e_topn"
echo "held_g1_error = $&e_g1"
echo "held_g3p_error = $&e_g3p"
noise v(xdut.o3p, xdut.o3n) vh_topn dec 20 $&fband $&fmax
let latch_noise = onoise_total
echo "latch_in_noise_v = $&latch_noise"

* gains from the top plates' difference, driven through their holds
alter vh_topn acmag = 1
alter vh_topp acmag = 1
alter vh_topp acphase = 180
ac lin 1 $&fgain $&fgain
let dtop = v(topn) - v(topp)
let gain_latch = abs((v(xdut.o3p) - v(xdut.o3n))/dtop)
let gain_g3 = abs((v(xdut.x3.gp) - v(xdut.x3.gn))/dtop)
let gain_o2 = abs((v(xdut.o2p) - v(xdut.o2n))/dtop)
echo "chain_gain = $&gain_latch"
echo "gate3_gain = $&gain_g3"
echo "stage12_gain = $&gain_o2"
alter vh_topn acmag = 0
alter vh_topp acmag = 0

* fb3 opens: stages 1 and 2 amplify, stage 3's loop and the top-plate switches are still closed
alter vtrk dc = $logic_high
alter vtop dc = $logic_high
alter vfb3 dc = $logic_high
op
let vbn_sample = v(vbn)
echo "sample_vbn = $&vbn_sample"
noise v(s3p, s3n) vh_topn dec 20 $&fband $&fmax
let storage = onoise_total
echo "storage_noise_v = $&storage"

* top opens: every loop open, the top-plate switches and the bottom plates' switches on
alter vfb3 dc = 0
op
let vbn_top = v(vbn)
echo "top_vbn = $&vbn_top"
noise v(qn, qp) vh_topn dec 20 $&fband $&fmax
let top_noise = onoise_total
echo "top_noise_v = $&top_noise"
echo "model_noise_done = 1"
.endc
.end
