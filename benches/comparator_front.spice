* Comparator front end for the offset, decide and loops benches: references, bias, VCM, both DACs,
* the comparator and its next stage. Expects nodes avdd, avdd_cmp (the comparator's metered AVDD),
* dvdd, pd, vinp, vinn, trk, top, fb1..fb3, lat, clk and the DAC codes p9..p0, pdum, n9..n0, ndum.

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
xdacp avdd 0 vinp vrefp vrefn vcm topp trk top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pdum hodex_cdac
xdacn avdd 0 vinn vrefp vrefn vcm topn trk top n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 ndum hodex_cdac
xdut avdd_cmp 0 vbn topn topp fb1 fb2 fb3 lat q qb hodex_comparator

* next stage: the sequencer's decision flip-flop, and a like load on QB
xff clk q 0 0 dvdd dvdd qff sky130_fd_sc_hd__dfxtp_1
xffb clk qb 0 0 dvdd dvdd qffb sky130_fd_sc_hd__dfxtp_1
