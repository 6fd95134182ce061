Hodex comparator residual offset behind both DACs, trip point after each sign of the previous decision
* Two searches on the input in alternate cycles, each trial at code 512 after a full-scale pre-trial:
* search A where the pre-trial leaves Q low, B where it leaves Q high. The run halts after each strobe
* to set the next cycle's input, so both searches are one transient.
* The two warm-up cycles, at +vprobe (A) and -vprobe (B), give the chain gain and each search's zero of
* the latch input; they place trials only, and every bracket end is a decision in a measured cycle.
* Each decision also bounds the latch's own threshold at the latch input, which both searches share, so
* each search places its trials from the other's decisions too. After npred trials a search halves its
* bracket. A search ends when its decisions of both signs lie vstep apart. No trial is made outside
* +-vrange, so a trip point there prints no value.

.param fclk=32e6 duty=0.5
.param nwarm=2 vprobe=0.25m vstep=46.875u vrange=3m npred=4 nmax=24
* reltol 3e-4: at 1e-3 the solver's tolerance on the latch's 2 V nodes let decisions on latch inputs
* under about 30 mV go either way at ss, -40 C with the passives low and at ff, -40 C, 1.98 V
.option klu reltol=3e-4
.include benches/comparator_cycle.spice
.include benches/comparator_front.spice
.csparam T={T} tcyc={tcyc} c0={c0} nwarm={nwarm} vprobe={vprobe} vstep={vstep} vrange={vrange}
.csparam npred={npred} nmax={nmax} dvdd={dvdd} duty={duty}

.control
set num_threads=1
save v(q) v(qb) v(vcm) v(xdut.o3p) v(xdut.o3n)
let s = vstep
let vr = vrange
let big = 1e3
let valid = 1
* per search, index 0 = A, 1 = B: own bracket, its flags, grid anchor, last trial and latch input
let lo = 0*unitvec(2)
let hi = 0*unitvec(2)
let haslo = 0*unitvec(2)
let hashi = 0*unitvec(2)
let anc = 0*unitvec(2)
let hasanc = 0*unitvec(2)
let tl = 0*unitvec(2)
let rl = 0*unitvec(2)
* the latch threshold at the latch input, bounded by the decisions
let vlo = -big
let vhi = big
* steps outward so far while the threshold is bounded on one side only; measured trials so far
let nexp = 0*unitvec(2)
let ntr = 0*unitvec(2)
let gain = 1
let vd = vprobe
let nset = 0
let ndone = 0
let j = 0
let jlast = 0
let vhalf = vd/2
let vmhalf = -vd/2
alter vdp dc = $&vhalf
alter vdn dc = $&vmhalf
* halt just after each trial 2's strobe ends, with the decision held by the SR latch
let tread = c0 + tcyc + 2n
stop when time > $&tread
let tstop = c0 + (nwarm + nmax)*tcyc + 2*T
tran 5n $&tstop
let going = 1
while going > 0
  let n = length(v(q))
  let q1 = v(q)[n-1]
  let q0 = v(qb)[n-1]
  let h = j - 2*floor(j/2)
  * the latch input at this cycle's strobe, interpolated (a meas would print it)
  let tst = c0 + j*tcyc + (7 + duty)*T
  let dlat = v(xdut.o3p) - v(xdut.o3n)
  let tv = time
  let i = n - 2
  while (tv[i] > tst) & (i > 0)
    let i = i - 1
  end
  let rj = dlat[i] + (tst - tv[i])*(dlat[i+1] - dlat[i])/(tv[i+1] - tv[i])
  let vd_uv = 1e6*vd
  let rj_mv = 1e3*rj
  set qs = low
  if q1 > q0
    set qs = high
  end
  echo "cycle $&j search $&h: input $&vd_uv uV, latch input $&rj_mv mV, Q $qs"
  let hdone = 0
  if haslo[h]*hashi[h] > 0
    if hi[h] - lo[h] <= s*1.001
      let hdone = 1
    end
  end
  if j >= nwarm
    let nset = nset + 1
    if abs(q1 - q0) < 0.8*dvdd
      let valid = 0
    end
  end
  if (j >= nwarm) & (hdone = 0)
    * a measured trial of search h at vd: Q high is an input above the trip point
    * the gain again from this search's own last two trials, when at least 4 steps apart
    if abs(vd - tl[h]) > 3.9*s
      let gnew = (rj - rl[h])/(vd - tl[h])
      if gnew > 20
        let gain = gnew
      end
    end
    let tl[h] = vd
    let rl[h] = rj
    let ntr[h] = ntr[h] + 1
    if q1 > q0
      if (hashi[h] = 0) | (vd < hi[h])
        let hi[h] = vd
      end
      let hashi[h] = 1
      if rj < vhi
        let vhi = rj
      end
      * at the range end: the trip point lies beyond it
      if vd < -vr + s/1e3
        let valid = 0
      end
    else
      if (haslo[h] = 0) | (vd > lo[h])
        let lo[h] = vd
      end
      let haslo[h] = 1
      if rj > vlo
        let vlo = rj
      end
      if vd > vr - s/1e3
        let valid = 0
      end
    end
    let hdone = haslo[h]*hashi[h]
    if hdone > 0
      let wid = hi[h] - lo[h]
      if wid > s*1.001
        let hdone = 0
      end
    end
    if hdone > 0
      let ndone = ndone + 1
    end
  end
  if j < nwarm
    let tl[h] = vd
    let rl[h] = rj
  end
  if j = nwarm - 1
    * chain gain from the two warm-up trials, input to latch input
    let gain = (rl[0] - rl[1])/(tl[0] - tl[1])
    * a floor for latch inputs at their limit
    if gain < 20
      let gain = 20
    end
  end
  let jlast = j
  let j = j + 1
  if (ndone > 1) | (valid = 0) | (nset >= nmax)
    let going = 0
  end
  if going > 0
    * the next cycle's input
    let h = j - 2*floor(j/2)
    let hdone = 0
    if haslo[h]*hashi[h] > 0
      if hi[h] - lo[h] <= s*1.001
        let hdone = 1
      end
    end
    if j < nwarm
      let vd = vprobe*(1 - 2*h)
    else
      if hdone > 0
        let vd = (lo[h] + hi[h])/2
      else
        * the latch threshold aimed at: 0 where the decisions allow it, else a step beyond the
        * nearest bound
        let oklo = vlo gt -big/2
        let okhi = vhi lt big/2
        let vt = 0
        if oklo & okhi
          let vt = (vlo + vhi)/2
        else
          if oklo
            let vt = vlo + gain*s
            if vt lt 0
              let vt = 0
            end
          end
          if okhi
            let vt = vhi - gain*s
            if vt gt 0
              let vt = 0
            end
          end
        end
        * search h's trip point predicted from its last trial, for vt and for each bound
        let tlh = tl[h]
        let rlh = rl[h]
        let tp = tlh + (vt - rlh)/gain
        if hasanc[h] = 0
          * its first measured trial sets its grid
          let vd = tp
          if vd > vr
            let vd = vr
          end
          if vd < -vr
            let vd = -vr
          end
          let anc[h] = vd
          let hasanc[h] = 1
        else
          * in steps from the anchor: the predicted interval within the own bracket
          let a = anc[h]
          let kl = -big
          let ku = big
          if haslo[h] > 0
            let kl = (lo[h] - a)/s
          end
          if hashi[h] > 0
            let ku = (hi[h] - a)/s
          end
          let k = floor((tp - a)/s + 0.5)
          if ntr[h] >= npred
            * the prediction has had its trials: halve the own bracket, +-vrange where open
            let kl2 = kl
            let ku2 = ku
            if haslo[h] = 0
              let kl2 = (-vr - s - a)/s
            end
            if hashi[h] = 0
              let ku2 = (vr + s - a)/s
            end
            let k = floor((kl2 + ku2)/2 + 0.5)
          else
            if oklo & okhi
              let ql = (tlh + (vlo - rlh)/gain - a)/s
              let qu = (tlh + (vhi - rlh)/gain - a)/s
              if kl > ql
                let ql = kl
              end
              if ku < qu
                let qu = ku
              end
              if ql >= qu
                let ql = kl
                let qu = ku
              end
              if (ql gt -big/2) & (qu lt big/2)
                let m = floor(ql + 0.15)
                if ceil(qu - 0.15) - m <= 1
                  * predicted within one step: test the end not yet decided
                  let k = m + 1
                  if (haslo[h] > 0) & (abs(kl - m) < 0.01)
                    let k = m + 1
                  else
                    if (hashi[h] > 0) & (abs(ku - m - 1) < 0.01)
                      let k = m
                    else
                      if (ql + qu)/2 - m > 0.5
                        let k = m
                      end
                    end
                  end
                else
                  let k = floor((ql + qu)/2 + 0.5)
                end
              end
              let nexp[h] = 0
            else
              * one bound only: the grid point beyond the prediction, and at least 1, 2, 4 ...
              * steps beyond the own bracket end while the threshold stays bounded on one side
              let kx = 2^nexp[h]
              let nexp[h] = nexp[h] + 1
              if oklo
                let k = ceil((tp - a)/s - 0.15)
                if (haslo[h] > 0) & (k < kl + kx)
                  let k = kl + kx
                end
              end
              if okhi
                let k = floor((tp - a)/s + 0.15)
                if (hashi[h] > 0) & (k > ku - kx)
                  let k = ku - kx
                end
              end
            end
          end
          if (haslo[h] > 0) & (k < kl + 0.5)
            let k = kl + 1
          end
          if (hashi[h] > 0) & (k > ku - 0.5)
            let k = ku - 1
          end
          let vd = a + k*s
          if vd > vr
            let vd = vr
          end
          if vd < -vr
            let vd = -vr
          end
        end
      end
    end
    let vhalf = vd/2
    let vmhalf = -vd/2
    alter vdp dc = $&vhalf
    alter vdn dc = $&vmhalf
    delete all
    let tread = c0 + (j + 1)*tcyc + 2n
    stop when time > $&tread
    resume
  end
end
if ndone < 2
  let valid = 0
end

* VCM at the first measured sampling edge, the latch input at the last strobe
let tsample = c0 + nwarm*tcyc + (5 + duty)*T
let tstrobe = c0 + jlast*tcyc + (7 + duty)*T
meas tran vcm_at find v(vcm) at=$&tsample
let dlat = v(xdut.o3p) - v(xdut.o3n)
meas tran dlk find dlat at=$&tstrobe

if valid > 0
  let vos_a = 1e3*(lo[0] + hi[0])/2
  let vos_b = 1e3*(lo[1] + hi[1])/2
  let vos = vos_a
  if abs(vos_b) > abs(vos_a)
    let vos = vos_b
  end
  let hyst = vos_b - vos_a
  let dlat_mv = 1e3*dlk
  echo "trip after Q low $&vos_a mV, after Q high $&vos_b mV, $&nset measured cycles"
  echo "vos_mv = $&vos"
  echo "hysteresis_mv = $&hyst"
  echo "vlatch_mv = $&dlat_mv"
end
echo "vcm_v = $&vcm_at"
.endc
.end
