* Stand-in for the comparator front end of the model_noise bench: three ideal stages of known gain and two
* one-capacitor DACs. The only noise is stage 3's load resistors and feedback switch, and each DAC's
* top-plate switch and bottom-plate switch; stages 1 and 2 and every resistor of the bias network are silent.
.param sn_gain=6 sn_c1=400f sn_cg=100f
.param sn_rtop=2k sn_ctop=5p sn_cpar=200f sn_rbot=500 sn_cbot=300f

Vsnbn vbn 0 0.9
Vsnq q 0 0
Vsnqb qb 0 1.8
Vsnbias bias 0 1.2
Vsnvcm vcm_s 0 0.8
Vsnvin vin_s 0 0.8

xdacp topp top trk vcm_s vin_s standin_dac
xdacn topn top trk vcm_s vin_s standin_dac
xdut topn topp fb1 fb2 fb3 bias standin_chain

* each switch is a resistor in series with a silent conductance of 1 kS times v(control)/1.8 V: an ngspice
* switch stayed off here through the alter and the op that follow
.subckt standin_dac tp top trk vcm vin
Rt tp xt {sn_rtop}
Bt xt vcm i=1e3*v(top)/1.8*v(xt, vcm)
Ca tp b_d9 {sn_ctop}
Cpar tp 0 {sn_cpar}
Rb b_d9 xb {sn_rbot}
Bb xb vin i=1e3*v(trk)/1.8*v(xb, vin)
Cb b_d9 0 {sn_cbot}
Rbh b_d9 0 1e9 noisy=0
* the other bottom plates, silent
Vd8 b_d8 0 0
Vd7 b_d7 0 0
Vd6 b_d6 0 0
Vd5 b_d5 0 0
Vd4 b_d4 0 0
Vd3 b_d3 0 0
Vd2 b_d2 0 0
Vd1 b_d1 0 0
Vd0 b_d0 0 0
Vdum b_dum 0 0
.ends

.subckt standin_chain inp inn fb1 fb2 fb3 bias
x1 inp inn o1p o1n bias fb1 standin_stage
x2 o1p o1n o2p o2n bias fb2 standin_stage
x3 o2p o2n o3p o3n bias fb3 standin_last
.ends

* gate divider C1/(C1 + Cg) = 0.8, then a gain of 6 with its pole at 160 GHz, above the noise band; the
* gates' bias resistors place their pole at 0.3 kHz, below it, and a silent 10 kohm holds each gate at the
* bias while FB is high
.subckt standin_stage inp inn outp outn bias fb
C1 inp gp {sn_c1}
C2 inn gn {sn_c1}
Cgp gp 0 {sn_cg}
Cgn gn 0 {sn_cg}
Rbp gp bias 1g noisy=0
Rbn gn bias 1g noisy=0
Rfp gp fp 10k noisy=0
Rfn gn fn 10k noisy=0
Bfp fp bias i=1e3*v(fb)/1.8*v(fp, bias)
Bfn fn bias i=1e3*v(fb)/1.8*v(fn, bias)
Ep xp bias gp gn {sn_gain/2}
En xn bias gn gp {sn_gain/2}
Rop xp outp 1 noisy=0
Ron xn outn 1 noisy=0
Cop outp 0 1p
Con outn 0 1p
.ends

* as the others, but 10 kohm loads with noise into 100 fF (pole at 159 MHz), and 10 kohm from each gate to
* the bias while FB3 is high
.subckt standin_last inp inn outp outn bias fb
C1 inp gp {sn_c1}
C2 inn gn {sn_c1}
Cgp gp 0 {sn_cg}
Cgn gn 0 {sn_cg}
Rfp gp fp 10k
Rfn gn fn 10k
Bfp fp bias i=1e3*v(fb)/1.8*v(fp, bias)
Bfn fn bias i=1e3*v(fb)/1.8*v(fn, bias)
Ep xp bias gp gn {sn_gain/2}
En xn bias gn gp {sn_gain/2}
Rop xp outp 10k
Ron xn outn 10k
Cop outp 0 100f
Con outn 0 100f
.ends
