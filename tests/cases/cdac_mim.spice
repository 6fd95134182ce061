* hodex_cdac MIM instances as the xschem netlist writes them; D7 has 120 units
.subckt hodex_cdac AVDD AVSS VIN VREFP VREFN VCM TOP TRK TOPEN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DUM
XCD9 TOP B_D9 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=512 m=512
XCD8 TOP B_D8 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=256 m=256
XCD7 TOP B_D7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=120 m=120
XCD6 TOP B_D6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=64 m=64
XCD5 TOP B_D5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=32 m=32
XCD4 TOP B_D4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=16 m=16
XCD3 TOP B_D3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=8 m=8
XCD2 TOP B_D2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=4 m=4
XCD1 TOP B_D1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=2 m=2
XCD0 TOP B_D0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=1 m=1
XCDUM TOP B_DUM sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 mult=1 m=1
.ends
