* pd stand-in: pin currents of known size, equal and opposite on VREFP and VREFN
* AVDD draws 100 uA until 1 us, then 0.4 uA
vavdd avdd_b 0 1.8
vmavdd avdd_b avdd 0
iavdd avdd 0 pwl(0 100u 1u 100u 1.001u 0.4u)

* 1.5 uA from VREFP to VREFN: +1.5 uA into the VREFP pin, -1.5 uA into the VREFN pin
vrefp refp_b 0 1.3
vmrefp refp_b refp 0
vrefn refn_b 0 0.3
vmrefn refn_b refn 0
iref refp refn 1.5u

* PD rises at 0.5 us
vpd pd 0 pwl(0 0 0.5u 0 0.501u 1.8)

* top plates and stage 1's gates at the converter's nesting: before PD's rise a gate 0.3 V above AVDD,
* which must not count; after it TOPP 0.12 V below AVSS and a gate 0.05 V above AVDD
.subckt standin_cmp
vgp x1_gp 0 pwl(0 1.2 0.2u 1.2 0.21u 2.1 0.3u 2.1 0.31u 1.2 0.7u 1.2 0.71u 1.85 0.8u 1.85 0.81u 1.2)
vgn x1_gn 0 1.2
.ends
.subckt standin_adc
vtopp topp 0 pwl(0 0.8 0.6u 0.8 0.61u -0.12 0.65u -0.12 0.66u 0.8)
vtopn topn 0 0.8
xcmp standin_cmp
.ends
xadc standin_adc

.tran 1n 3u 0 5n
