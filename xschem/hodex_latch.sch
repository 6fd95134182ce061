v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobed latch and SR latch} -600 -560 0 0 0.5 0.5 {}
T {LAT=0 resets X, Y, DP and DN to AVDD and the SR latch holds. LAT rising fires the latch;
X falls when INP is above INN, XB rises and sets Q. No static current: every pfet that can sit off
uses L=0.18, since at L=0.15 an off pfet leaks about 50 nA/um at ff, 85 C.} -600 -500 0 0 0.25 0.25 {}
C {iopin.sym} -600 -420 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -390 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -330 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=LAT}
C {opin.sym} -600 -270 0 0 {name=p6 lab=Q}
C {opin.sym} -600 -240 0 0 {name=p7 lab=QB}
T {LAT buffer on AVDD} -440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MB1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l1g sig_type=std_logic lab=LAT}
C {lab_pin.sym} -380 -70 0 1 {name=l1d sig_type=std_logic lab=LATB}
C {lab_pin.sym} -380 -130 0 1 {name=l1s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -380 -100 0 1 {name=l1b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 20 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 20 0 0 {name=l2g sig_type=std_logic lab=LAT}
C {lab_pin.sym} -380 -10 0 1 {name=l2d sig_type=std_logic lab=LATB}
C {lab_pin.sym} -380 50 0 1 {name=l2s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -380 20 0 1 {name=l2b sig_type=std_logic lab=AVSS}
T {minimum inverter} -440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -100 0 0 {name=MB3 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -100 0 0 {name=l3g sig_type=std_logic lab=LATB}
C {lab_pin.sym} -230 -70 0 1 {name=l3d sig_type=std_logic lab=CK}
C {lab_pin.sym} -230 -130 0 1 {name=l3s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -230 -100 0 1 {name=l3b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 20 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 20 0 0 {name=l4g sig_type=std_logic lab=LATB}
C {lab_pin.sym} -230 -10 0 1 {name=l4d sig_type=std_logic lab=CK}
C {lab_pin.sym} -230 50 0 1 {name=l4s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -230 20 0 1 {name=l4b sig_type=std_logic lab=AVSS}
T {drives MT and four reset gates,
about 15 fF, in 0.2 ns} -290 80 0 0 0.2 0.2 {}
T {Latch} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MR1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5g sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -270 0 1 {name=l5d sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -300 0 1 {name=l5b sig_type=std_logic lab=AVDD}
T {reset, as MR2..MR4: X, Y to AVDD in under 2 ns} -140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MP1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -300 0 0 {name=l6g sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 -270 0 1 {name=l6d sig_type=std_logic lab=X}
C {lab_pin.sym} 140 -330 0 1 {name=l6s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 140 -300 0 1 {name=l6b sig_type=std_logic lab=AVDD}
T {regenerative pair: L=0.3, since at ss, -40 C its
mismatch, not the input pair's, sets the offset} 110 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=MP2 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -300 0 0 {name=l7g sig_type=std_logic lab=X}
C {lab_pin.sym} 300 -270 0 1 {name=l7d sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -330 0 1 {name=l7s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 300 -300 0 1 {name=l7b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MR2 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l8g sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -270 0 1 {name=l8d sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 -330 0 1 {name=l8s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -300 0 1 {name=l8b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -180 0 0 {name=MN1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l9g sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 -210 0 1 {name=l9d sig_type=std_logic lab=X}
C {lab_pin.sym} 140 -150 0 1 {name=l9s sig_type=std_logic lab=DP}
C {lab_pin.sym} 140 -180 0 1 {name=l9b sig_type=std_logic lab=AVSS}
T {as MP1: both pairs
regenerate} 160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -180 0 0 {name=MN2 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l10g sig_type=std_logic lab=X}
C {lab_pin.sym} 300 -210 0 1 {name=l10d sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -150 0 1 {name=l10s sig_type=std_logic lab=DN}
C {lab_pin.sym} 300 -180 0 1 {name=l10b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MR3 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l11g sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -90 0 1 {name=l11d sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -150 0 1 {name=l11s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -120 0 1 {name=l11b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MR4 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l12g sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -90 0 1 {name=l12d sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 -150 0 1 {name=l12s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -120 0 1 {name=l12b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -40 0 0 {name=MI1 L=0.3 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -40 0 0 {name=l13g sig_type=std_logic lab=INP}
C {lab_pin.sym} 140 -70 0 1 {name=l13d sig_type=std_logic lab=DP}
C {lab_pin.sym} 140 -10 0 1 {name=l13s sig_type=std_logic lab=TS}
C {lab_pin.sym} 140 -40 0 1 {name=l13b sig_type=std_logic lab=AVSS}
T {input pair, 2.4 um2 each: latch offset
sigma about 5 mV at every corner} 160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=MI2 L=0.3 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -40 0 0 {name=l14g sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 -70 0 1 {name=l14d sig_type=std_logic lab=DN}
C {lab_pin.sym} 300 -10 0 1 {name=l14s sig_type=std_logic lab=TS}
C {lab_pin.sym} 300 -40 0 1 {name=l14b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MT L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l15g sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 50 0 1 {name=l15d sig_type=std_logic lab=TS}
C {lab_pin.sym} 220 110 0 1 {name=l15s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 80 0 1 {name=l15b sig_type=std_logic lab=AVSS}
T {strobe switch: W/L 27, far below the
pair's resistance once it conducts} 240 80 0 0 0.2 0.2 {}
T {SR latch} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MX1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l101g sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -270 0 1 {name=l101d sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 -330 0 1 {name=l101s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 -300 0 1 {name=l101b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MX2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 0 {name=l102g sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -210 0 1 {name=l102d sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 -150 0 1 {name=l102s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 -180 0 1 {name=l102b sig_type=std_logic lab=AVSS}
T {X and Y see one inverter each, whatever the
SR state: no hysteresis from its gate loads} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MX3 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l103g sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -270 0 1 {name=l103d sig_type=std_logic lab=YB}
C {lab_pin.sym} 1320 -330 0 1 {name=l103s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l103b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=MX4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -180 0 0 {name=l104g sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -210 0 1 {name=l104d sig_type=std_logic lab=YB}
C {lab_pin.sym} 1320 -150 0 1 {name=l104s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l104b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=MS1 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -340 0 0 {name=l105g sig_type=std_logic lab=YB}
C {lab_pin.sym} 820 -310 0 1 {name=l105d sig_type=std_logic lab=NQ}
C {lab_pin.sym} 820 -370 0 1 {name=l105s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 -340 0 1 {name=l105b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MS2 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l106g sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 -210 0 1 {name=l106d sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -270 0 1 {name=l106s sig_type=std_logic lab=NQ}
C {lab_pin.sym} 820 -240 0 1 {name=l106b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l107g sig_type=std_logic lab=YB}
C {lab_pin.sym} 820 -150 0 1 {name=l107d sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -90 0 1 {name=l107s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 -120 0 1 {name=l107b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -120 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -120 0 0 {name=l108g sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 -150 0 1 {name=l108d sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 -90 0 1 {name=l108s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 940 -120 0 1 {name=l108b sig_type=std_logic lab=AVSS}
T {NOR pair: XB sets Q, YB resets it} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -340 0 0 {name=MS5 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 0 {name=l109g sig_type=std_logic lab=XB}
C {lab_pin.sym} 1060 -310 0 1 {name=l109d sig_type=std_logic lab=NQB}
C {lab_pin.sym} 1060 -370 0 1 {name=l109s sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 -340 0 1 {name=l109b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -240 0 0 {name=MS6 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -240 0 0 {name=l110g sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 -210 0 1 {name=l110d sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 -270 0 1 {name=l110s sig_type=std_logic lab=NQB}
C {lab_pin.sym} 1060 -240 0 1 {name=l110b sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 0 {name=l111g sig_type=std_logic lab=XB}
C {lab_pin.sym} 1060 -150 0 1 {name=l111d sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 -90 0 1 {name=l111s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 -120 0 1 {name=l111b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -120 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -120 0 0 {name=l112g sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 -150 0 1 {name=l112d sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 -90 0 1 {name=l112s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1180 -120 0 1 {name=l112b sig_type=std_logic lab=AVSS}
