* hodex convert: eight DC inputs back to back
* fclk and duty come from the convert bench (hodex/convert_bench.py)
.param trel=0.5u tconv={16/fclk}

.include netlist/hodex_adc.spice
.include benches/board.spice

* PD released at trel
vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel + 0.5n} 0)
rpd pd_src pd 50

* inputs through 50 ohm with 2 pF, applied after AVDD; each level changes in mid-trial of the
* conversion before the one that samples it
.param tstep={trel + 10.5/fclk}
vinp sinp 0 pwl(0 0 150n 0 250n {0.8 - 0.990/2}
+ {tstep + 1*tconv} {0.8 - 0.990/2} {tstep + 1*tconv + 1n} {0.8 - 0.700/2}
+ {tstep + 2*tconv} {0.8 - 0.700/2} {tstep + 2*tconv + 1n} {0.8 - 0.333/2}
+ {tstep + 3*tconv} {0.8 - 0.333/2} {tstep + 3*tconv + 1n} {0.8 - 0.0049/2}
+ {tstep + 4*tconv} {0.8 - 0.0049/2} {tstep + 4*tconv + 1n} {0.8 + 0.0029/2}
+ {tstep + 5*tconv} {0.8 + 0.0029/2} {tstep + 5*tconv + 1n} {0.8 + 0.250/2}
+ {tstep + 6*tconv} {0.8 + 0.250/2} {tstep + 6*tconv + 1n} {0.8 + 0.666/2}
+ {tstep + 7*tconv} {0.8 + 0.666/2} {tstep + 7*tconv + 1n} {0.8 + 0.985/2})
vinn sinn 0 pwl(0 0 150n 0 250n {0.8 + 0.990/2}
+ {tstep + 1*tconv} {0.8 + 0.990/2} {tstep + 1*tconv + 1n} {0.8 + 0.700/2}
+ {tstep + 2*tconv} {0.8 + 0.700/2} {tstep + 2*tconv + 1n} {0.8 + 0.333/2}
+ {tstep + 3*tconv} {0.8 + 0.333/2} {tstep + 3*tconv + 1n} {0.8 + 0.0049/2}
+ {tstep + 4*tconv} {0.8 + 0.0049/2} {tstep + 4*tconv + 1n} {0.8 - 0.0029/2}
+ {tstep + 5*tconv} {0.8 - 0.0029/2} {tstep + 5*tconv + 1n} {0.8 - 0.250/2}
+ {tstep + 6*tconv} {0.8 - 0.250/2} {tstep + 6*tconv + 1n} {0.8 - 0.666/2}
+ {tstep + 7*tconv} {0.8 - 0.666/2} {tstep + 7*tconv + 1n} {0.8 - 0.985/2})
rinp sinp inp 50
cinp inp 0 2p
rinn sinn inn 50
cinn inn 0 2p

* DOUT and DONE loaded by 10 fF each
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

* KLU halves the run time; a 1 ns print step lets the step grow to 5 ns between edges
* reltol 3e-4: at 1e-3 the LSB decision of -0.990 V at ss, about 35 mV at the latch, went the other way
* bypass reuses a device's last evaluation while its terminals move less than the tolerances, and chgtol=1e-13
* is ten times the default charge tolerance, which took half the time steps and half the run time of bypass alone. At
* every corner and duty end the codes moved by at most one LSB, on inputs that sit on a code edge, and the power
* by under 0.1 % (doc/simulation.md).
* The run ends 3 clocks into the tenth conversion, 0.7 clock after the eighth DONE falls.
.option klu reltol=3e-4 bypass=1 chgtol=1e-13
.tran 1n {trel + 9*tconv + 3/fclk} 0 5n

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xadc.top) v(sinp) v(sinn) v(pd) v(dvdd) v(avdd) v(refp) v(refn) i(vmavdd) i(vmrefp) i(vmrefn)
+ v(xadc.topp) v(xadc.topn) v(xadc.xcmp.x1.gp) v(xadc.xcmp.x1.gn)
run
rusage trantime traniter accept rejected

* power over seven whole conversions, between DONE pulses
let vhalf = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran tfirst when v(done)=$&vhalf rise=1
meas tran tlast when v(done)=$&vhalf rise=8
let pw = v(avdd)*i(vmavdd) + v(refp)*i(vmrefp) + v(refn)*i(vmrefn)
meas tran pavg avg pw from=tfirst to=tlast
let p_active_mw = pavg * 1e3
echo "p_active_mw = $&p_active_mw"

let top = v(xadc.top)
let vinp = v(sinp)
let vinn = v(sinn)
let topp = v(xadc.topp)
let topn = v(xadc.topn)
let gp = v(xadc.xcmp.x1.gp)
let gn = v(xadc.xcmp.x1.gn)
write convert.raw done top vinp vinn dvdd pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ avdd topp topn gp gn
echo "convert_done = 1"
.endc
.end
