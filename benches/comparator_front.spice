* Comparator front end for the offset, decide and loops benches: references, bias, VCM, both DACs,
* the comparator and what Q drives in the converter

* references, up before the macro: the VREFP switch wells sit on VREFP
Vrefp vrefp_s 0 1.3
Rrefp vrefp_s vrefp 10
Crefp vrefp 0 100n
Vrefn vrefn_s 0 0.3
Rrefn vrefn_s vrefn 10
Crefn vrefn 0 100n

* front end
xbias avdd 0 pd vbn hodex_bias
xvcm avdd 0 vrefp vrefn pd vcm hodex_vcm
xdacp avdd 0 vinp vrefp vrefn vcmp topp trk top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pdum hodex_cdac
xdacn avdd 0 vinn vrefp vrefn vcmn topn trk top n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 ndum hodex_cdac
xdut avdd_cmp 0 vbn topn topp fb1 fb2 fb3 lat q qb hodex_comparator

* each DAC's VCM port through an ammeter: the model's tracking run integrates the top-plate switch current
Vvcmp vcm vcmp 0
Vvcmn vcm vcmn 0

* top-plate routes, as in the converter netlist
cw_topp topp 0 8f
cw_topn topn 0 8f

* Q's load in the converter: the routed sequencer's gate inputs that take cmp, and a 10 fF route; QB drives
* nothing. Each gate's other inputs are set so that Q switches its output, the larger input capacitance.
* tests/test_cmp_load.py holds this list to the routed netlist.
cw_q q 0 10f
xq1 q 0 0 0 0 dvdd dvdd yq1 sky130_fd_sc_hd__mux2_4
xq2 q 0 0 0 dvdd dvdd yq2 sky130_fd_sc_hd__nor2_1
xq3 dvdd q 0 0 dvdd dvdd yq3 sky130_fd_sc_hd__nand2_1
xq4 0 q 0 0 0 0 dvdd dvdd yq4 sky130_fd_sc_hd__nor4_1
xq5 q 0 0 0 dvdd dvdd yq5 sky130_fd_sc_hd__nor2_1
xq6 q dvdd dvdd dvdd 0 0 dvdd dvdd yq6 sky130_fd_sc_hd__nand4b_1
xq7 0 q 0 0 0 dvdd dvdd yq7 sky130_fd_sc_hd__nor3_1
