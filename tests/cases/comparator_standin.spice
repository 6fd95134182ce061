* Stand-in for the comparator front end of the offset and decide benches: a behavioural comparator with a
* known input offset, hysteresis, chain gain and delay. Parameters (defaults below, or set by the test):
* sv_os input-referred trip point at the mean of the two histories with no latch offset, sv_hyst trip after
* Q high less trip after Q low, sv_alpha top-plate share, sv_gain top plates to the latch input, sv_lat the
* latch's own threshold at the latch input (it moves both trip points by sv_lat/(sv_gain*sv_alpha)), sv_sat
* the latch input's limit (tanh), sv_delay strobe to Q, sv_rise extra delay of Q's rising edge only
.param sv_os=1m sv_hyst=0.2m sv_alpha=0.95 sv_gain=200 sv_lat=0 sv_sat=10 sv_delay=2n sv_rise=1p

Vsvcm vcm 0 0.8
Vsvbn vbn 0 0

* DAC level from the P code lines: code 512 is 0 V, full scale +-1 V, on the code lines' own high level
Bsvdac dac 0 v=(512*v(p9) + 256*v(p8) + 128*v(p7) + 64*v(p6) + 32*v(p5) + 16*v(p4) + 8*v(p3)
+ + 4*v(p2) + 2*v(p1) + v(p0) + v(pdum))/(512*dvdd) - 1
Bsvtop topn topp v=sv_alpha*(v(vinp) - v(vinn) - v(dac))
Rsvtop topp vcm 1k

xdut vcm topn topp lat q qb dvdd standin_cmp

.subckt standin_cmp vcm topn topp lat q qb dvdd
* latch input: gain from the top plates, with the trip point of the present Q
Bo3 o3p o3n v=sv_sat*tanh(sv_gain/sv_sat*(v(topn) - v(topp)
+ - sv_alpha*(sv_os + sv_hyst*(v(q)/dvdd - 0.5))))
Ro3 o3n vcm 1k
Bd d 0 v=0.9 + 1e4*(v(o3p) - v(o3n) - sv_lat)
* decision taken on LAT's rising edge, held until the next
Abridge [d lat] [dd clk] adc1
Aff dd clk NULL NULL q_d qb_d dff1
Aout [q_d qb_d] [q qb] dac1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay={sv_delay} set_delay=1p reset_delay=1p ic=0 rise_delay={sv_rise} fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
.ends
