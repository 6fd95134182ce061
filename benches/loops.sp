Hodex preamplifier storage loops: loop gain by double injection, phase margin of each stage
* The front end is held in its sampling state (trk, top, fb1..fb3 high), so every stage sits in its own
* unity-gain loop, loaded by the next stage as in the comparator. A 0 V source across each metal1 probe
* link of a stage (R3, R4) carries that side's loop current; a series voltage there and a shunt current
* into the gate are injected in turn, differentially on the two sides.

.param fclk=32e6
.param tramp=200n tpd=400n tsettle=1.2u
.option klu
.csparam tsettle={tsettle}

* supplies, ramped with PD high
Vavdd avdd_s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 dc {dvdd} pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* inputs at mid-scale
Vinp vinp_s 0 dc 0.8 pwl(0 0 {tramp} 0.8)
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vinn vinn_s 0 dc 0.8 pwl(0 0 {tramp} 0.8)
Rinn vinn_s vinn 50
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 dc 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+0.5n} 0)
Rpd pd_s pd 50

* the dc values are the released state, for the .op of the .ac runs
* sampling state: trk, top and fb1..fb3 high, lat low, trial code 512
Vhi hi_s 0 dc {dvdd} pwl(0 0 {tramp} {dvdd})
Vlo lo_s 0 0
Rtrk hi_s trk 50
Rtop hi_s top 50
Rfb1 hi_s fb1 50
Rfb2 hi_s fb2 50
Rfb3 hi_s fb3 50
Rlat lo_s lat 50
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

* injection points across each stage's probe links: gate side +, switch side -
Vz1p xdut.x1.gp xdut.x1.fp dc 0 ac 0
Vz1n xdut.x1.gn xdut.x1.fn dc 0 ac 0
Iz1p 0 xdut.x1.gp dc 0 ac 0
Iz1n 0 xdut.x1.gn dc 0 ac 0
Vz2p xdut.x2.gp xdut.x2.fp dc 0 ac 0
Vz2n xdut.x2.gn xdut.x2.fn dc 0 ac 0
Iz2p 0 xdut.x2.gp dc 0 ac 0
Iz2n 0 xdut.x2.gn dc 0 ac 0
Vz3p xdut.x3.gp xdut.x3.fp dc 0 ac 0
Vz3n xdut.x3.gn xdut.x3.fn dc 0 ac 0
Iz3p 0 xdut.x3.gp dc 0 ac 0
Iz3n 0 xdut.x3.gn dc 0 ac 0

* differential probes on the gate and switch sides of each injection point, as nodes of this level:
* the control section reads only these
Eg1 g1 0 xdut.x1.gp xdut.x1.gn 1
Ef1 f1 0 xdut.x1.fp xdut.x1.fn 1
Eg2 g2 0 xdut.x2.gp xdut.x2.gn 1
Ef2 f2 0 xdut.x2.fp xdut.x2.fn 1
Eg3 g3 0 xdut.x3.gp xdut.x3.gn 1
Ef3 f3 0 xdut.x3.fp xdut.x3.fn 1

.control
set num_threads=1

* power-up in the sampling state; the tran's end is the reference operating point
tran 2n $&tsettle
let n = length(v(vbn))
let vbn_end = v(vbn)[n-1]
let vself_end = v(xdut.o1p)[n-1]
* the pin current is the three tails: the latch and the buffers draw none at rest
let itail_ua = 1e6*i(viavdd)[n-1]/3
set vbn_tran = $&vbn_end
set vself_tran = $&vself_end
set itail_tran = $&itail_ua

* the operating point for .ac must be that state, not the bias cell's zero-current one
op
let vbn_op = v(vbn)
let vself = (v(xdut.o1p) + v(xdut.o1n))/2
let same = 1
if abs(vbn_op - $vbn_tran) > 5m
  let same = 0
end
if abs(vself - $vself_tran) > 5m
  let same = 0
end
set same = "$&same"
echo "operating point: vbn $&vbn_op V, self-bias $&vself V; at the end of the power-up $vbn_tran V, $vself_tran V"
if $same > 0
  echo "itail_ua = $itail_tran"
  echo "vself_v = $&vself"
end

foreach k 1 2 3
  * series voltage injection, differential
  alter vz{$k}p acmag = 0.5
  alter vz{$k}n acmag = 0.5
  alter vz{$k}n acphase = 180
  ac dec 40 1e3 1e11
  let vx = v(g{$k})
  let vy = v(f{$k})
  let tv = -vy/vx
  set vplot = $curplot
  alter vz{$k}p acmag = 0
  alter vz{$k}n acmag = 0

  * shunt current injection, differential; the voltage sources carry the loop current
  alter iz{$k}p acmag = 0.5
  alter iz{$k}n acmag = 0.5
  alter iz{$k}n acphase = 180
  ac dec 40 1e3 1e11
  let iy = i(vz{$k}p) - i(vz{$k}n)
  let ti = iy/(1 - iy)
  alter iz{$k}p acmag = 0
  alter iz{$k}n acmag = 0

  * Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = {$vplot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(tloop)
  let tph = cph(tloop)*180/pi
  * no unity crossing in the band: no value
  if (tmag[0] > 1) & (vecmin(tmag) < 1) & ($same > 0)
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let a0 = tmag[0]
    echo "pm_deg = $&pm"
    echo "stage $k: dc loop gain $&a0, unity-gain frequency $&fc Hz"
  end
end
.endc
.end
