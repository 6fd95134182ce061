Hodex comparator residual offset behind both DACs, trip point after each sign of the previous decision
* Two binary searches on the input in alternate cycles, each trial at code 512 after a full-scale
* pre-trial: search A where the pre-trial leaves Q low, B where it leaves Q high. The run halts after
* each strobe to set the next cycle's input, so both searches are one transient.

.param fclk=32e6 duty=0.5
.param nwarm=2 nstep=7 vrange=3m
* reltol 3e-4: at 1e-3 the solver's tolerance on the latch's 2 V nodes let decisions on latch inputs
* under about 30 mV go either way at ss, -40 C with the passives low and at ff, -40 C, 1.98 V
.option klu reltol=3e-4
.include benches/comparator_cycle.spice
.include benches/comparator_front.spice
.csparam T={T} tcyc={tcyc} c0={c0} nwarm={nwarm} nstep={nstep} vrange={vrange} dvdd={dvdd} duty={duty}

.control
set num_threads=1
save v(q) v(qb) v(vcm) v(xdut.o3p) v(xdut.o3n)
let vr = vrange
let valid = 1
let loa = -vr
let hia = vr
let lob = -vr
let hib = vr
let k = 0
let nread = 2*nstep
* halt just after each trial 2's strobe ends, with the decision held by the SR latch
let tread = c0 + (nwarm + 1)*tcyc + 2n
stop when time > $&tread
let tstop = c0 + (nwarm + nread)*tcyc + 2*T
tran 5n $&tstop
while k < nread
  let n = length(v(q))
  let q1 = v(q)[n-1]
  let q0 = v(qb)[n-1]
  if abs(q1 - q0) < 0.8*dvdd
    let valid = 0
  end
  * cycles from c0 alternate A, B; after each read, set the other search's next input
  let odd = (nwarm + k) - 2*floor((nwarm + k)/2)
  if odd = 0
    if q1 > q0
      let hia = (loa + hia)/2
    else
      let loa = (loa + hia)/2
    end
    let vd = (lob + hib)/2
  else
    if q1 > q0
      let hib = (lob + hib)/2
    else
      let lob = (lob + hib)/2
    end
    let vd = (loa + hia)/2
  end
  let vhalf = vd/2
  let vmhalf = -vd/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vmhalf
  let k = k + 1
  delete all
  if k < nread
    let tread = c0 + (nwarm + k + 1)*tcyc + 2n
    stop when time > $&tread
    resume
  end
end

* a trip point at either end of the range was never bracketed
let step = 2*vr/2^nstep
if (loa < (-vr + step)) | (lob < (-vr + step)) | (hia > (vr - step)) | (hib > (vr - step))
  let valid = 0
end

* VCM at the first measured sampling edge, the latch input at the last strobe
let tsample = c0 + nwarm*tcyc + (5 + duty)*T
let tstrobe = c0 + (nwarm + nread - 1)*tcyc + (7 + duty)*T
meas tran vcm_at find v(vcm) at=$&tsample
let dlat = v(xdut.o3p) - v(xdut.o3n)
meas tran dlk find dlat at=$&tstrobe

if valid > 0
  let vos_a = 1e3*(loa + hia)/2
  let vos_b = 1e3*(lob + hib)/2
  let vos = vos_a
  if abs(vos_b) > abs(vos_a)
    let vos = vos_b
  end
  let hyst = vos_b - vos_a
  let dlat_mv = 1e3*dlk
  echo "trip after Q low $&vos_a mV, after Q high $&vos_b mV"
  echo "vos_mv = $&vos"
  echo "hysteresis_mv = $&hyst"
  echo "vlatch_mv = $&dlat_mv"
end
echo "vcm_v = $&vcm_at"
.endc
.end
