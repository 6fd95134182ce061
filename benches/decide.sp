Hodex comparator decision time for 250 uV beyond the trip point, each sign after a full-scale trial of the other
* Each cycle of 8 clocks samples, releases fb1, fb2, fb3 and top, and runs two trials at the converter's
* timing: trial 1 at clock 6 and trial 2 at clock 7. The trip point is found first by a binary search
* (trial code 512, input moved after each strobe); two more cycles at trip +250 uV and -250 uV give the
* chain gain. Then each sign gets its own run: trial 1 at full scale of the other sign, so the SR latch
* must change state in trial 2 (code 512, trip +250 uV or -250 uV).

.param fclk=32e6 duty=0.5
.param T={1/fclk} tcyc={8/fclk} edge=0.5n
.param tramp=200n tpd=400n c0=1.2u
.param ncyc=8 vrange=3m
.option klu
* trial 1 code: lsb=1 with msb=1 is 1023, lsb=0 with msb=0 is 0, msb=1 alone is 512
.param msb=1 lsb=0 vdec=0
.csparam T={T} tcyc={tcyc} c0={c0} ncyc={ncyc} vrange={vrange} dvdd={dvdd} vdd={vdd} duty={duty} edge={edge}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* differential input: common mode ramps with AVDD; the search alters vdp and vdn, the sign runs set vdec
Vcmp vinp_c 0 pwl(0 0 {tramp} 0.8)
Vdp vinp_s vinp_c dc {vdec/2}
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vcmn vinn_c 0 pwl(0 0 {tramp} 0.8)
Vdn vinn_s vinn_c dc {-vdec/2}
Rinn vinn_s vinn 50
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50

* sequencer outputs: the first cycle starts at c0, the window from c0+2T repeats
Vtrk trk_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+2*T} {dvdd} {c0+6*T} {dvdd} {c0+6*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+10*T} {dvdd}) r={c0+2*T}
Rtrk trk_s trk 50
Vtop top_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+2*T} {dvdd} {c0+5.5*T} {dvdd} {c0+5.5*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+10*T} {dvdd}) r={c0+2*T}
Rtop top_s top 50
Vfb1 fb1_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+2*T} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+10*T} {dvdd}) r={c0+2*T}
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+2*T} {dvdd} {c0+4.5*T} {dvdd} {c0+4.5*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+10*T} {dvdd}) r={c0+2*T}
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {c0} 0 {c0+edge} {dvdd} {c0+2*T} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+10*T} {dvdd}) r={c0+2*T}
Rfb3 fb3_s fb3 50
Vlat lat_s 0 pwl(0 0 {c0+2*T} 0 {c0+(6+duty)*T} 0 {c0+(6+duty)*T+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0 {c0+(7+duty)*T} 0 {c0+(7+duty)*T+edge} {dvdd} {c0+8*T} {dvdd} {c0+8*T+edge} 0 {c0+10*T} 0) r={c0+2*T}
Rlat lat_s lat 50
* the flip-flop's edges that take the two decisions; the others change nothing here
Vclk clk_s 0 pwl(0 0 {c0+2*T} 0 {c0+7*T} 0 {c0+7*T+edge} {dvdd} {c0+(7+duty)*T} {dvdd} {c0+(7+duty)*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {dvdd} {c0+(8+duty)*T} {dvdd} {c0+(8+duty)*T+edge} 0 {c0+10*T} 0) r={c0+2*T}
Rclk clk_s clk 50

* DAC code: trial 1 from the parameters, trial 2 at 512; bits change at the rising edges of clocks 7 and 8
Vmsb msb_s 0 pwl(0 0 {tramp} {msb*dvdd} {c0+2*T} {msb*dvdd} {c0+7*T} {msb*dvdd} {c0+7*T+edge} {dvdd} {c0+8*T} {dvdd} {c0+8*T+edge} {msb*dvdd} {c0+10*T} {msb*dvdd}) r={c0+2*T}
Vmsbn msbn_s 0 pwl(0 0 {tramp} {(1-msb)*dvdd} {c0+2*T} {(1-msb)*dvdd} {c0+7*T} {(1-msb)*dvdd} {c0+7*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {(1-msb)*dvdd} {c0+10*T} {(1-msb)*dvdd}) r={c0+2*T}
Vlsb lsb_s 0 pwl(0 0 {tramp} {lsb*dvdd} {c0+2*T} {lsb*dvdd} {c0+7*T} {lsb*dvdd} {c0+7*T+edge} 0 {c0+8*T} 0 {c0+8*T+edge} {lsb*dvdd} {c0+10*T} {lsb*dvdd}) r={c0+2*T}
Vlsbn lsbn_s 0 pwl(0 0 {tramp} {(1-lsb)*dvdd} {c0+2*T} {(1-lsb)*dvdd} {c0+7*T} {(1-lsb)*dvdd} {c0+7*T+edge} {dvdd} {c0+8*T} {dvdd} {c0+8*T+edge} {(1-lsb)*dvdd} {c0+10*T} {(1-lsb)*dvdd}) r={c0+2*T}
Vhi hi_s 0 pwl(0 0 {tramp} {dvdd})
Vlo lo_s 0 0
Rp9 msb_s p9 50
Rp8 lsb_s p8 50
Rp7 lsb_s p7 50
Rp6 lsb_s p6 50
Rp5 lsb_s p5 50
Rp4 lsb_s p4 50
Rp3 lsb_s p3 50
Rp2 lsb_s p2 50
Rp1 lsb_s p1 50
Rp0 lsb_s p0 50
Rpdum lo_s pdum 50
Rn9 msbn_s n9 50
Rn8 lsbn_s n8 50
Rn7 lsbn_s n7 50
Rn6 lsbn_s n6 50
Rn5 lsbn_s n5 50
Rn4 lsbn_s n4 50
Rn3 lsbn_s n3 50
Rn2 lsbn_s n2 50
Rn1 lsbn_s n1 50
Rn0 lsbn_s n0 50
Rndum hi_s ndum 50

.include benches/comparator_front.spice

.control
set num_threads=1
save v(q) v(qb) v(topp) v(topn) v(xdut.o3p) v(xdut.o3n)

* trip point: binary search on trial 1 at code 512
let lo = -vrange
let hi = vrange
let vd = 0
let valid = 1
let k = 0
let tread = c0 + 7*T + 2n
stop when time > $&tread
let tstop = c0 + (ncyc + 2)*tcyc - 1n
tran 5n $&tstop
while k < ncyc
  let n = length(v(q))
  let q1 = v(q)[n-1]
  let q0 = v(qb)[n-1]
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
let step = 2*vrange/2^ncyc
if lo < (-vrange + step)
  let valid = 0
end
if hi > (vrange - step)
  let valid = 0
end
let trip = (lo + hi)/2
let trip_mv = 1e3*trip
echo "trip point $&trip_mv mV"

* two more cycles at trip +250 uV and -250 uV, code 512 throughout, for the chain gain
let ta1 = c0 + ncyc*tcyc + (6 + duty - 0.2)*T
let tb1 = c0 + ncyc*tcyc + (6 + duty)*T - 0.2n
let ta2 = ta1 + tcyc
let tb2 = tb1 + tcyc
let vhalf = (trip + 250u)/2
let vmhalf = -(trip + 250u)/2
alter vdp dc = $&vhalf
alter vdn dc = $&vmhalf
delete all
let tread = c0 + ncyc*tcyc + 7*T + 2n
stop when time > $&tread
resume
let vhalf = (trip - 250u)/2
let vmhalf = -(trip - 250u)/2
alter vdp dc = $&vhalf
alter vdn dc = $&vmhalf
delete all
resume
let dlat = v(xdut.o3p) - v(xdut.o3n)
let dtop = v(topn) - v(topp)
* mean of 12 points over the last 6 ns before each strobe, so that the solver's tolerance on the
* floating top plates (about 0.1 mV) stays out of the 0.5 mV step
let sdl = 0
let sdt = 0
let m = 0
while m < 12
  let tm1 = ta1 + m*(tb1 - ta1)/11
  let tm2 = tm1 + tcyc
  meas tran dl1 find dlat at=$&tm1
  meas tran dl2 find dlat at=$&tm2
  meas tran dt1 find dtop at=$&tm1
  meas tran dt2 find dtop at=$&tm2
  let sdl = sdl + dl1 - dl2
  let sdt = sdt + dt1 - dt2
  let m = m + 1
end
let gchain = sdl/sdt
let atop = sdt/12/500u
set gchain = "$&gchain"
set atop = "$&atop"
set valid = "$&valid"
set trip = "$&trip"

* one run for each sign: trial 1 at full scale of the other sign, trial 2 at trip +/-250 uV
let tedge = c0 + 7*T + edge/2
let tend = c0 + 8*T + 1n
let tread = c0 + 8*T
set tedge = "$&tedge"
set tread = "$&tread"
set tend = "$&tend"
let thr = vdd/2
set thr = "$&thr"
foreach sign 1 -1
  if $valid > 0
    let vsign = $trip + $sign*250u
    alterparam vdec = $&vsign
    if $sign > 0
      alterparam msb = 1
      alterparam lsb = 1
    else
      alterparam msb = 0
      alterparam lsb = 0
    end
    reset
    tran 5n $tend
    meas tran q_edge find v(q) at=$tedge
    meas tran q_end find v(q) at=$tread
    let qs = $sign*(q_end - q_edge)
    * the SR latch must change state towards the sign
    if qs > $thr
      if $sign > 0
        meas tran tq when v(q)=$thr rise=1 from=$tedge
      else
        meas tran tq when v(q)=$thr fall=1 from=$tedge
      end
      let tdec = 1e9*(tq - $tedge)
      echo "t_dec_ns = $&tdec"
    end
  end
end

* top plates to the latch input, (A alpha)^3; alpha_top is the DAC's share from the input
if $valid > 0
  echo "chain_gain = $gchain"
  echo "alpha_top = $atop"
end
.endc
.end
