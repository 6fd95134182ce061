* Stand-in for the comparator front end of the model_noise bench: three ideal stages of known gain. The
* only noise is stage 3's load resistors and stage 3's feedback switches; stages 1 and 2 and every
* resistor of the bias network are silent.
.param sn_gain=6 sn_c1=400f sn_cg=100f

Vsnbn vbn 0 0.9
Vsnq q 0 0
Vsnqb qb 0 1.8
Vsnbias bias 0 1.2
* each DAC as 5.8 pF on its top plate
Csntp topp 0 5.8p
Csntn topn 0 5.8p

xdut topn topp fb3 bias standin_chain

.subckt standin_chain inp inn fb3 bias
x1 inp inn o1p o1n bias standin_stage
x2 o1p o1n o2p o2n bias standin_stage
x3 o2p o2n o3p o3n bias fb3 standin_last
.ends

* gate divider C1/(C1 + Cg) = 0.8, then a gain of 6 with its pole at 1.6 GHz
.subckt standin_stage inp inn outp outn bias
C1 inp gp {sn_c1}
C2 inn gn {sn_c1}
Cgp gp 0 {sn_cg}
Cgn gn 0 {sn_cg}
Rbp gp bias 10meg noisy=0
Rbn gn bias 10meg noisy=0
Ep xp bias gp gn {sn_gain/2}
En xn bias gn gp {sn_gain/2}
Rop xp outp 100 noisy=0
Ron xn outn 100 noisy=0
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
* an ngspice switch stayed off here through the alter and the op that follow, so each switch is a 10 kohm
* resistor in series with a silent conductance of 1 kS times v(fb)/1.8 V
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
