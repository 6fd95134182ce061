* hodex pd: current in power-down, entered in mid-trial with the clock running
.param fclk=32e6 duty=0.5
.param trel=0.5u tconv={16/fclk}
* PD rises in the sixth trial of the second conversion after release, then 2 us of settling
.param tpd={trel + 1.5*tconv + 11.25/fclk} tend={tpd + 2u}

.include netlist/hodex_adc.spice
.include benches/board.spice

vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel + 0.5n} 0 {tpd} 0 {tpd + 0.5n} {dvdd})
rpd pd_src pd 50

vinp sinp 0 pwl(0 0 150n 0 250n {0.8 + 0.250/2})
vinn sinn 0 pwl(0 0 150n 0 250n {0.8 - 0.250/2})
rinp sinp inp 50
cinp inp 0 2p
rinn sinn inn 50
cinn inn 0 2p

xadc inp inn refp refn avdd 0 dvdd 0 clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done hodex_adc

* KLU halves the run time; a 1 ns print step lets the step grow to 5 ns between edges
.option klu
.tran 1n {tend} 0 5n

.control
set num_threads=1
save v(pd) i(vmavdd) i(vmrefp) i(vmrefn)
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
.endc
.end
