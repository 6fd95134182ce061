* hodex_adc: 10-bit SAR converter above the leaf cells

.subckt hodex_adc VINP VINN VREFP VREFN AVDD AVSS DVDD DVSS CLK PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE

* bias and common mode
xbias AVDD AVSS PD VBN hodex_bias
xvcm AVDD AVSS VREFP VREFN PD VCM hodex_vcm

* DACs: the N side takes the complement code and its dummy unit on VREFP
xdacp AVDD AVSS VINP VREFP VREFN VCM TOPP TRK TOP
+ DAC9 DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 AVSS hodex_cdac
xdacn AVDD AVSS VINN VREFP VREFN VCM TOPN TRK TOP
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 AVDD hodex_cdac

* comparator: Q high keeps the bit under trial, so its plus input is the N side
xcmp AVDD AVSS VBN TOPN TOPP FB1 FB2 FB3 LAT Q QB hodex_comparator

* sequencer on DVDD
xseq CLK PD Q TRK TOP FB1 FB2 FB3 LAT
+ DAC9 DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ DACN9 DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE DVDD DVSS hodex_seq

* estimated wire loads: control lines across the macro, about 150 um of metal 2 each
cw_trk TRK AVSS 20f
cw_top TOP AVSS 20f
cw_fb1 FB1 AVSS 15f
cw_fb2 FB2 AVSS 15f
cw_fb3 FB3 AVSS 15f
cw_lat LAT AVSS 15f
cw_q Q AVSS 10f
* estimated wire loads: the DAC code lines, PD and CLK, about 150 um of metal 2 each
cw_pd PD AVSS 15f
cw_clk CLK AVSS 15f
cw_dac9 DAC9 AVSS 15f
cw_dac8 DAC8 AVSS 15f
cw_dac7 DAC7 AVSS 15f
cw_dac6 DAC6 AVSS 15f
cw_dac5 DAC5 AVSS 15f
cw_dac4 DAC4 AVSS 15f
cw_dac3 DAC3 AVSS 15f
cw_dac2 DAC2 AVSS 15f
cw_dac1 DAC1 AVSS 15f
cw_dac0 DAC0 AVSS 15f
cw_dacn9 DACN9 AVSS 15f
cw_dacn8 DACN8 AVSS 15f
cw_dacn7 DACN7 AVSS 15f
cw_dacn6 DACN6 AVSS 15f
cw_dacn5 DACN5 AVSS 15f
cw_dacn4 DACN4 AVSS 15f
cw_dacn3 DACN3 AVSS 15f
cw_dacn2 DACN2 AVSS 15f
cw_dacn1 DACN1 AVSS 15f
cw_dacn0 DACN0 AVSS 15f
* estimated wire loads: DAC top plates to the comparator, about 100 um of metal 4 each
cw_topp TOPP AVSS 8f
cw_topn TOPN AVSS 8f
.ends
