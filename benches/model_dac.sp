Hodex model fit: DAC bit weights, top-plate capacitance and the comparator at rest, after one sample
* Both DACs sample 0 V differential with the converter's release order. Between the top plates' release
* and the first trial the comparator sees exactly the sample, whatever the bit weights: its latch input there
* and the floating nodes' values are read from the raw file. From the first trial the code is 512, then for
* each bit the P code goes from A, with the bit set and those below clear, to A - 1 with the dummy unit on
* VREFP, so the top plates move by the difference of the bit and all below it; the N side takes the
* complement. A known charge onto both top plates gives their capacitance. The latch is never strobed.

.param fclk=32e6 duty=0.5
.param T={1/fclk} edge=0.5n
.param tramp=200n tpd=400n c0={tpd + 2/fclk}
.param tb={c0 + 6*T} tw=25n t1={tb + 40n}
.param iq=4u
* reltol 1e-4: the top plates float, and each LSB step is under 1 mV
.option klu reltol=1e-4 vntol=1e-7
.include benches/comparator_front.spice
.csparam T={T} tb={tb} tw={tw} t1={t1} iq={iq} duty={duty} c0={c0}

* the kit's MIM mismatch coefficient and edge bias at this corner, as its capacitor model evaluates them
Vkit_mm kit_mm 0 {sw_mm_cmim}
Vkit_dw kit_dw 0 {sw_cap_mim_dw*1e6}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* inputs at mid-scale
Vinp vinp_s 0 pwl(0 0 {tramp} 0.8)
Rinp vinp_s vinp 50
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} 0.8)
Rinn vinn_s vinn 50
Cinn vinn 0 2p

* power-down, released at tpd
Vpd pd_s 0 pwl(0 0 {tramp} {dvdd} {tpd} {dvdd} {tpd+edge} 0)
Rpd pd_s pd 50

* one sample: fb1 at 4T, fb2 at (4+duty)T, fb3 at 5T, top at (5+duty)T, trk at 6T; no strobe
Vtrk trk_s 0 pwl(0 0 {tramp} {dvdd} {c0+6*T} {dvdd} {c0+6*T+edge} 0)
Rtrk trk_s trk 50
Vtop top_s 0 pwl(0 0 {tramp} {dvdd} {c0+(5+duty)*T} {dvdd} {c0+(5+duty)*T+edge} 0)
Rtop top_s top 50
Vfb1 fb1_s 0 pwl(0 0 {tramp} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0)
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {tramp} {dvdd} {c0+(4+duty)*T} {dvdd} {c0+(4+duty)*T+edge} 0)
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {tramp} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0)
Rfb3 fb3_s fb3 50
Vlat lat_s 0 0
Rlat lat_s lat 50

* code sources: the model bench writes them from its schedule (hodex/fit.py), one code a half window
* of length tw from t1, code 512 from tb to t1; each drives its DAC input through 50 ohm
Rp9 p9_s p9 50
Rp8 p8_s p8 50
Rp7 p7_s p7 50
Rp6 p6_s p6 50
Rp5 p5_s p5 50
Rp4 p4_s p4 50
Rp3 p3_s p3 50
Rp2 p2_s p2 50
Rp1 p1_s p1 50
Rp0 p0_s p0 50
Rpdum pdum_s pdum 50
Rn9 n9_s n9 50
Rn8 n8_s n8 50
Rn7 n7_s n7 50
Rn6 n6_s n6 50
Rn5 n5_s n5 50
Rn4 n4_s n4 50
Rn3 n3_s n3 50
Rn2 n2_s n2 50
Rn1 n1_s n1 50
Rn0 n0_s n0 50
Rndum ndum_s ndum 50

* a known charge onto each top plate at the start of half window 22, taken off at the start of 23
.param tq={t1 + 21*tw}
Iqp 0 topp pwl(0 0 {tq} 0 {tq+1n} {iq} {tq+5n} {iq} {tq+6n} 0 {tq+tw} 0 {tq+tw+1n} {-iq} {tq+tw+5n} {-iq}
+ {tq+tw+6n} 0)
Iqn 0 topn pwl(0 0 {tq} 0 {tq+1n} {iq} {tq+5n} {iq} {tq+6n} 0 {tq+tw} 0 {tq+tw+1n} {-iq} {tq+tw+5n} {-iq}
+ {tq+tw+6n} 0)

.control
set num_threads=1
save v(kit_mm) v(kit_dw) v(topp) v(topn) v(vrefp) v(vrefn) v(vbn) v(vcm) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.x1.gp) v(xdut.x1.gn) v(xdut.x2.gp) v(xdut.x2.gn) v(xdut.x3.gp) v(xdut.x3.gn)
let tstop = t1 + 23*tw
tran 0.5n $&tstop 0 0.5n

* the comparator's stage gates under names that hold no dots
let g1p = v(xdut.x1.gp)
let g1n = v(xdut.x1.gn)
let g2p = v(xdut.x2.gp)
let g2n = v(xdut.x2.gn)
let g3p = v(xdut.x3.gp)
let g3n = v(xdut.x3.gn)
let o3p = v(xdut.o3p)
let o3n = v(xdut.o3n)
write model_dac.raw topp topn vrefp vrefn vbn vcm o3p o3n g1p g1n g2p g2n g3p g3n
echo "trial_start_s = $&tb"
echo "steps_start_s = $&t1"
echo "step_length_s = $&tw"
* iq for 4 ns and both 1 ns ramps
let charge = 5n*iq
echo "charge_c = $&charge"
let mm = v(kit_mm)[0]
let dw = v(kit_dw)[0]
echo "mim_mismatch = $&mm"
echo "mim_edge_um = $&dw"
echo "model_dac_done = 1"
.endc
.end
