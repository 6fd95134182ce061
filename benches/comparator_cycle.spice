* Supplies, input and sequencer outputs for the offset and decide benches: from PD release, cycles of
* 8 clocks at the converter's timing (tracking and release as in clocks 0 to 5, then trials 1 and 2),
* in pairs: trial 1 is a full-scale pre-trial, code 1023 (Q low) in cycle A and code 0 (Q high) in
* cycle B; trial 2 is at code 512

.param T={1/fclk} tcyc={8/fclk} edge=0.5n
.param tramp=200n tpd=400n c0={tpd + 2/fclk}

* supplies, ramped with PD high
Vavdd avdd_s 0 pwl(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 100n
Vdvdd dvdd_s 0 pwl(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 100n
Viavdd avdd avdd_cmp 0

* differential input at 0.8 V common mode; the control section moves vdp and vdn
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

* The sequencer holds trk, top and fb1..fb3 high in power-down and starts counting two clocks after
* PD falls; every cycle from c0 repeats: fb1 falls at 4T, fb2 at (4+duty)T, fb3 at 5T, top at
* (5+duty)T, trk at 6T; lat is high from (6+duty)T to 7T and from (7+duty)T to 8T.
Vtrk trk_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+6*T} {dvdd} {c0+6*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rtrk trk_s trk 50
Vtop top_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+(5+duty)*T} {dvdd} {c0+(5+duty)*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rtop top_s top 50
Vfb1 fb1_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+4*T} {dvdd} {c0+4*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb1 fb1_s fb1 50
Vfb2 fb2_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+(4+duty)*T} {dvdd} {c0+(4+duty)*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb2 fb2_s fb2 50
Vfb3 fb3_s 0 pwl(0 0 {tramp} {dvdd} {c0+edge} {dvdd} {c0+5*T} {dvdd} {c0+5*T+edge} 0 {c0+tcyc} 0
+ {c0+tcyc+edge} {dvdd}) r={c0+edge}
Rfb3 fb3_s fb3 50
Vlat lat_s 0 pwl(0 0 {c0+edge} 0 {c0+(6+duty)*T} 0 {c0+(6+duty)*T+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0
+ {c0+(7+duty)*T} 0 {c0+(7+duty)*T+edge} {dvdd} {c0+tcyc} {dvdd} {c0+tcyc+edge} 0) r={c0+edge}
Rlat lat_s lat 50

* DAC code: held through the next cycle's clock 0, as the sequencer holds it, and zero in clocks 1 to 5.
* Pairs of cycles repeat from c0. The N side takes the complement, DUM low on P and high on N.
.param ta={c0+T+edge} tb={c0+6*T}
Vmsb msb_s 0 pwl(0 0 {ta} 0 {tb} 0 {tb+edge} {dvdd} {c0+9*T} {dvdd} {c0+9*T+edge} 0 {c0+15*T} 0
+ {c0+15*T+edge} {dvdd} {c0+17*T} {dvdd} {c0+17*T+edge} 0) r={ta}
Vmsbn msbn_s 0 pwl(0 0 {tramp} {dvdd} {ta} {dvdd} {tb} {dvdd} {tb+edge} 0 {c0+9*T} 0 {c0+9*T+edge} {dvdd}
+ {c0+15*T} {dvdd} {c0+15*T+edge} 0 {c0+17*T} 0 {c0+17*T+edge} {dvdd}) r={ta}
Vlsb lsb_s 0 pwl(0 0 {ta} 0 {tb} 0 {tb+edge} {dvdd} {c0+7*T} {dvdd} {c0+7*T+edge} 0 {c0+17*T+edge} 0) r={ta}
Vlsbn lsbn_s 0 pwl(0 0 {tramp} {dvdd} {ta} {dvdd} {tb} {dvdd} {tb+edge} 0 {c0+7*T} 0 {c0+7*T+edge} {dvdd}
+ {c0+17*T+edge} {dvdd}) r={ta}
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
Rndum dvdd_s ndum 50
