Hodex comparator residual offset behind both DACs, trip point by binary search
* One sample and one MSB trial (code 512) per search cycle of 8 clocks. After each strobe the run halts,
* moves the differential input toward the trip point and resumes, so the whole search is one transient.

.param fclk=32e6 duty=0.5
.param T={1/fclk} tcyc={8/fclk} edge=0.5n
.param tramp=200n tpd=400n c0=1.2u
.param ncyc=8 vrange=3m
.option klu
.csparam T={T} tcyc={tcyc} c0={c0} ncyc={ncyc} vrange={vrange} dvdd={dvdd} duty={duty}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* differential input: common mode ramps with AVDD, the search moves vdp and vdn
Vcmp vinp_c 0 pwl(0 0 {tramp} 0.8)
Vdp vinp_s vinp_c dc 0
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vcmn vinn_c 0 pwl(0 0 {tramp} 0.8)
Vdn vinn_s vinn_c dc 0
Rinn vinn_s vinn 50
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50

* sequencer outputs, one search cycle repeated from c0
Vtrk trk_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+6*T} {dvdd} {c0+6*T+edge} 0 {c0+tcyc} 0) r={c0}
Rtrk trk_s trk 50
Vtop top_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+5.5*T} {dvdd} {c0+5.5*T+edge} 0 {c0+tcyc} 0) r={c0}
Rtop top_s top 50
Vfb1 fb1_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0 {c0+tcyc} 0) r={c0}
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+4.5*T} {dvdd} {c0+4.5*T+edge} 0 {c0+tcyc} 0) r={c0}
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0 {c0+tcyc} 0) r={c0}
Rfb3 fb3_s fb3 50
Vlat lat_s 0 pwl(0 0 {c0} 0 {c0+(6+duty)*T} 0 {c0+(6+duty)*T+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0 {c0+tcyc} 0) r={c0}
Rlat lat_s lat 50
* only the flip-flop's edge that takes the decision; the others change nothing here
Vclk clk_s 0 pwl(0 0 {c0} 0 {c0+7*T} 0 {c0+7*T+edge} {dvdd} {c0+(7+duty)*T} {dvdd} {c0+(7+duty)*T+edge} 0 {c0+tcyc} 0) r={c0}
Rclk clk_s clk 50

* trial code 512: P side D9 high, N side its complement, DUM low on P and high on N
Vhi hi_s 0 pwl(0 0 {tramp} {dvdd})
Vlo lo_s 0 0
Rp9 hi_s p9 50
Rp8 lo_s p8 50
Rp7 lo_s p7 50
Rp6 lo_s p6 50
Rp5 lo_s p5 50
Rp4 lo_s p4 50
Rp3 lo_s p3 50
Rp2 lo_s p2 50
Rp1 lo_s p1 50
Rp0 lo_s p0 50
Rpdum lo_s pdum 50
Rn9 lo_s n9 50
Rn8 hi_s n8 50
Rn7 hi_s n7 50
Rn6 hi_s n6 50
Rn5 hi_s n5 50
Rn4 hi_s n4 50
Rn3 hi_s n3 50
Rn2 hi_s n2 50
Rn1 hi_s n1 50
Rn0 hi_s n0 50
Rndum hi_s ndum 50

.include benches/comparator_front.spice

.control
set num_threads=1
save v(q) v(qb) v(xdut.o3p) v(xdut.o3n)
let vr = vrange
let lo = -vr
let hi = vr
let vd = 0
let valid = 1
let k = 0
* halt just after each strobe ends, with the decision held by the SR latch
let tread = c0 + 7*T + 2n
stop when time > $&tread
let tstop = c0 + ncyc*tcyc - 1n
tran 5n $&tstop
while k < ncyc
  let n = length(v(q))
  let q1 = v(q)[n-1]
  let q0 = v(qb)[n-1]
  * latch input at the last strobe, an analog figure beside the search's steps
  if k = ncyc - 1
    let dlat = v(xdut.o3p) - v(xdut.o3n)
    let tstrobe = c0 + k*tcyc + (6 + duty)*T
    meas tran dlk find dlat at=$&tstrobe
  end
  if abs(q1 - q0) < 0.8*dvdd
    let valid = 0
  end
  if q1 > q0
    let hi = vd
  else
    let lo = vd
  end
  let vd = (lo + hi)/2
  let vhalf = vd/2
  let vmhalf = -vd/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vmhalf
  let k = k + 1
  delete all
  if k < ncyc
    let tread = c0 + k*tcyc + 7*T + 2n
    stop when time > $&tread
    resume
  end
end
* a trip point at either end of the range was never bracketed
let step = 2*vr/2^ncyc
if lo < (-vr + step)
  let valid = 0
end
if hi > (vr - step)
  let valid = 0
end
if valid > 0
  let vos = 1e3*(lo + hi)/2
  let dlat_mv = 1e3*dlk
  echo "vos_mv = $&vos"
  echo "vlatch_mv = $&dlat_mv"
end
.endc
.end
