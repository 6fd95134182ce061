* hodex pd: power-down entered in a trial near full scale, clock running; its current and what the top plates see
.param fclk=32e6 duty=0.5
.param trel=0.5u T={1/fclk}
* PD rises half-way through bit 4's trial (count 11) of the second conversion after release, code 1111110000;
* count 0 of the first conversion starts at the second rising edge after release, 1.25 T after it
.param tpd={trel + (1.25 + 16 + 11.5)*T} tend={tpd + 2u}

.include netlist/hodex_adc.spice
.include benches/board.spice

vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel + 0.5n} 0 {tpd} 0 {tpd + 0.5n} {dvdd})
rpd pd_src pd 50

* VINP - VINN = +0.985 V
vinp sinp 0 pwl(0 0 150n 0 250n {0.8 + 0.985/2})
vinn sinn 0 pwl(0 0 150n 0 250n {0.8 - 0.985/2})
rinp sinp inp 50
cinp inp 0 2p
rinn sinn inn 50
cinn inn 0 2p

xadc inp inn refp refn avdd 0 dvdd 0 clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done hodex_adc

* KLU halves the run time; a 1 ns print step lets the step grow to 5 ns between edges. No device bypass: it
* moved the leakage in power-down by a fifth (doc/simulation.md).
.option klu
.tran 1n {tend} 0 5n

.control
set num_threads=1
save v(pd) v(avdd) i(vmavdd) i(vmrefp) i(vmrefn) v(xadc.topp) v(xadc.topn) v(xadc.xcmp.x1_gp) v(xadc.xcmp.x1_gn)
run

* each pin's current taken as a magnitude, so VREFP-to-VREFN current can't cancel
let iavdd = abs(i(vmavdd))
let irefp = abs(i(vmrefp))
let irefn = abs(i(vmrefn))
let tfrom = time[length(time) - 1] - 1u
meas tran avg_avdd avg iavdd from=$&tfrom
meas tran avg_refp avg irefp from=$&tfrom
meas tran avg_refn avg irefn from=$&tfrom
let i_pd_ua = (avg_avdd + avg_refp + avg_refn) * 1e6
echo "i_pd_ua = $&i_pd_ua"

* the floating top plates and stage 1's gates outside AVSS..AVDD, from PD's rise to the end; the comparator
* runs from its extraction, whose inner nets are flat (x1_gp)
let vhalf = 0.5 * v(avdd)[length(v(avdd)) - 1]
meas tran tpdrise when v(pd)=$&vhalf rise=1
let above = max(max(v(xadc.topp), v(xadc.topn)), max(v(xadc.xcmp.x1_gp), v(xadc.xcmp.x1_gn))) - v(avdd)
let below = -min(min(v(xadc.topp), v(xadc.topn)), min(v(xadc.xcmp.x1_gp), v(xadc.xcmp.x1_gn)))
let outside = max(max(above, below), 0)
meas tran outside_max max outside from=$&tpdrise
echo "excursion_v = $&outside_max"
.endc
.end
