* hodex wake: power-down release to the first good code
.param fclk=32e6 duty=0.5
.param trel=0.5u tconv={16/fclk}

.include netlist/hodex_adc.spice
.include benches/board.spice

* PD high through the supply ramp, released at trel
vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel + 0.5n} 0)
rpd pd_src pd 50

* VINP - VINN = -0.333 V through 50 ohm with 2 pF
vinp sinp 0 pwl(0 0 150n 0 250n {0.8 - 0.333/2})
vinn sinn 0 pwl(0 0 150n 0 250n {0.8 + 0.333/2})
rinp sinp inp 50
cinp inp 0 2p
rinn sinn inn 50
cinn inn 0 2p

xadc inp inn refp refn avdd 0 dvdd 0 clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done hodex_adc
cl9 dout9 0 10f
cl8 dout8 0 10f
cl7 dout7 0 10f
cl6 dout6 0 10f
cl5 dout5 0 10f
cl4 dout4 0 10f
cl3 dout3 0 10f
cl2 dout2 0 10f
cl1 dout1 0 10f
cl0 dout0 0 10f
cld done 0 10f

* four conversions after release give three DONEs, at about 1.04, 1.54 and 2.04 us: enough to show a wake-up
* within the 2 us limit with the last two codes good
* KLU halves the run time; a 1 ns print step lets the step grow to 5 ns between edges
* reltol 3e-4, bypass and chgtol=1e-13 as in convert.sp: with bypass and chgtol the same codes and t_wake_us
* at tt, ss and ff in half the time (doc/simulation.md)
.option klu reltol=3e-4 bypass=1 chgtol=1e-13
.tran 1n {trel + 4.3*tconv} 0 5n

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xadc.top) v(sinp) v(sinn) v(pd) v(dvdd)
run
let top = v(xadc.top)
let vinp = v(sinp)
let vinn = v(sinn)
write wake.raw done top vinp vinn dvdd pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
