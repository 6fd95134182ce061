* hodex_bias start-up from the zero-current state, loaded by the three preamp tails

* supply: 10 us ramp, 1 ohm and 100 nF at the pin
Vavdd avdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
Ravdd avdd_src avdd 1
Cavdd avdd 0 100n
Vibias avdd avdd_bias 0

* PD high through the ramp, released at 12 us, raised at 15 us, released at 17 us
Vpd pd_src 0 dc 0 pwl(0 0 10u {dvdd} 12u {dvdd} 12.0005u 0 15u 0 15.0005u {dvdd} 17u {dvdd} 17.0005u 0)
Rpd pd_src pd 50

xbias avdd_bias 0 pd vbn hodex_bias

* three preamp tails, five unit nfets each; drains on a res_high_po load to AVDD for the pair
Vunit tail1 tail1_unit 0
XT1a tail1_unit vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT1b tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT1c tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT1d tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT1e tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL1 avdd tail1 0 sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1
XT2a tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT2b tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT2c tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT2d tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT2e tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL2 avdd tail2 0 sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1
XT3a tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT3b tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT3c tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT3d tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XT3e tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL3 avdd tail3 0 sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1

* on-state guess for the .op alone; the transient starts from .ic
.nodeset v(vbn)=0.9 v(xbias.vbp)=0.8

* zero-current state: VBN at AVSS, VBP at AVDD, which is 0 V when the ramp starts
.ic v(vbn)=0 v(xbias.vbp)=0

.control
set num_threads=1
save v(vbn) v(pd) i(Vunit) i(Vibias)

* on-state current, PD low, full supply
op
let iop_ua = i(Vunit)*1e6
let ibias_ua = i(Vibias)*1e6
set iop = "$&iop_ua"
set ibias = "$&ibias_ua"

tran 1n 19.5u 0 2n
let iref = $iop*1e-6
let iu = i(Vunit)
let ib = i(Vibias)
let out = abs(iu - iref) gt 0.05*iref
* an on state under 1 uA means the .op found no on state: no event gets a value
let on = iref gt 1u

* each event: the last time out of the 5 % band after PD release, if the final current is within 20 %
let t1 = 12u
let m1 = (time ge t1) and (time le 15u)
let tl1 = vecmax(time * out * m1)
meas tran iend1 avg iu from=14.9u to=15u
let ok1 = on and (abs(iend1 - iref) le 0.2*iref)
if ok1
  let ts1 = (tl1 - t1)*1e9
  echo "t_start_ns = $&ts1"
end

let t2 = 17u
let m2 = (time ge t2) and (time le 19.5u)
let tl2 = vecmax(time * out * m2)
meas tran iend2 avg iu from=19.4u to=19.5u
let ok2 = on and (abs(iend2 - iref) le 0.2*iref)
if ok2
  let ts2 = (tl2 - t2)*1e9
  echo "t_start_ns = $&ts2"
end

* bias cell alone in PD, 1 to 2 us after PD rises
meas tran ipd avg ib from=16u to=17u
let ipd_ua = ipd*1e6
echo "i_unit_ua = $iop"
echo "i_bias_ua = $ibias"
echo "i_pd_bias_ua = $&ipd_ua"
.endc
.end
