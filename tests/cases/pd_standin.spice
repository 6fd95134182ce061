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

vpd pd 0 1.8
.tran 1n 3u 0 5n
