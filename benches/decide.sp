Hodex comparator decision time for 250 uV beyond the trip point, each sign after a full-scale trial of the other
* Trip points as in the offset bench, then cycles A at trip A + 250 uV, B at trip B - 250 uV and A at
* trip A - 250 uV; in the first two the SR latch must change state within trial 2.

.param fclk=32e6 duty=0.5
.param nwarm=2 nstep=7 vrange=3m
* reltol 3e-4: at 1e-3 the solver's tolerance on the latch's 2 V nodes let decisions on latch inputs
* under about 30 mV go either way at ss, -40 C with the passives low and at ff, -40 C, 1.98 V
.option klu reltol=3e-4
.include benches/comparator_cycle.spice
.include benches/comparator_front.spice
.csparam T={T} tcyc={tcyc} c0={c0} nwarm={nwarm} nstep={nstep} vrange={vrange} dvdd={dvdd} vdd={vdd}
.csparam duty={duty} edge={edge}

.control
set num_threads=1
save v(q) v(qb) v(vcm) v(topp) v(topn) v(xdut.o3p) v(xdut.o3n)
let vr = vrange
let valid = 1
let loa = -vr
let hia = vr
let lob = -vr
let hib = vr
let nread = 2*nstep
let nall = nread + 3
let k = 0
let tread = c0 + (nwarm + 1)*tcyc + 2n
stop when time > $&tread
let tstop = c0 + (nwarm + nall)*tcyc + 2*T
tran 5n $&tstop
while k < nall
  let n = length(v(q))
  let q1 = v(q)[n-1]
  let q0 = v(qb)[n-1]
  if abs(q1 - q0) < 0.8*dvdd
    let valid = 0
  end
  let odd = (nwarm + k) - 2*floor((nwarm + k)/2)
  if k < nread
    if odd = 0
      if q1 > q0
        let hia = (loa + hia)/2
      else
        let loa = (loa + hia)/2
      end
    else
      if q1 > q0
        let hib = (lob + hib)/2
      else
        let lob = (lob + hib)/2
      end
    end
  end
  * the next cycle's input: a search midpoint, then the three measured cycles
  let trip_a = (loa + hia)/2
  let trip_b = (lob + hib)/2
  if k < nread - 1
    if odd = 0
      let vd = trip_b
    else
      let vd = trip_a
    end
  end
  if k = nread - 1
    let vd = trip_a + 250u
  end
  if k = nread
    let vd = trip_b - 250u
  end
  if k = nread + 1
    let vd = trip_a - 250u
  end
  let vhalf = vd/2
  let vmhalf = -vd/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vmhalf
  let k = k + 1
  delete all
  if k < nall
    let tread = c0 + (nwarm + k + 1)*tcyc + 2n
    stop when time > $&tread
    resume
  end
end
let step = 2*vr/2^nstep
if (loa < (-vr + step)) | (lob < (-vr + step)) | (hia > (vr - step)) | (hib > (vr - step))
  let valid = 0
end
let trip_a_mv = 1e3*trip_a
let trip_b_mv = 1e3*trip_b
if valid > 0
  echo "trip_low_mv = $&trip_a_mv"
  echo "trip_high_mv = $&trip_b_mv"
end

* decision time: the DAC edge of trial 2 to the SR latch's change of state; no change of either sign,
* no value of either, so that the row is never judged on one sign alone
let jp = nwarm + nread
let jn = jp + 1
let thr = vdd/2
let tedge_p = c0 + jp*tcyc + 7*T + edge/2
let tend_p = c0 + (jp + 1)*tcyc
let tedge_n = tedge_p + tcyc
let tend_n = tend_p + tcyc
meas tran q_edge_p find v(q) at=$&tedge_p
meas tran q_end_p find v(q) at=$&tend_p
meas tran q_edge_n find v(q) at=$&tedge_n
meas tran q_end_n find v(q) at=$&tend_n
let ok_p = (q_edge_p lt thr) & (q_end_p gt thr)
let ok_n = (q_edge_n gt thr) & (q_end_n lt thr)
if (valid > 0) & ok_p & ok_n
  meas tran tq_p when v(q)=$&thr rise=1 from=$&tedge_p to=$&tend_p
  meas tran tq_n when v(q)=$&thr fall=1 from=$&tedge_n to=$&tend_n
  let tdec_p = 1e9*(tq_p - tedge_p)
  let tdec_n = 1e9*(tq_n - tedge_n)
  echo "t_dec_ns = $&tdec_p"
  echo "t_dec_ns = $&tdec_n"
else
  echo "no decision time: the SR latch changed state after the + sign: $&ok_p, after the - sign: $&ok_n"
end

* chain gain (A alpha)^3 from the top plates to the latch input, between the two A cycles at
* +250 uV and -250 uV, averaged over 12 points in the last 6 ns before the strobe: the solver's
* tolerance on the floating top plates is about 0.1 mV
let dlat = v(xdut.o3p) - v(xdut.o3n)
let dtop = v(topn) - v(topp)
let ta = c0 + jp*tcyc + (7 + duty)*T - 6.2n
let sdl = 0
let sdt = 0
let m = 0
while m < 12
  let tm1 = ta + m*0.5n
  let tm2 = tm1 + 2*tcyc
  meas tran dl1 find dlat at=$&tm1
  meas tran dl2 find dlat at=$&tm2
  meas tran dt1 find dtop at=$&tm1
  meas tran dt2 find dtop at=$&tm2
  let sdl = sdl + dl1 - dl2
  let sdt = sdt + dt1 - dt2
  let m = m + 1
end
let tsample = c0 + nwarm*tcyc + (5 + duty)*T
meas tran vcm_at find v(vcm) at=$&tsample
if valid > 0
  let gchain = sdl/sdt
  let atop = sdt/12/500u
  echo "chain_gain = $&gchain"
  echo "alpha_top = $&atop"
end
echo "vcm_v = $&vcm_at"
.endc
.end
