v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier stage with input offset storage} -560 -560 0 0 0.5 0.5 {}
T {FB=1 closes each pair device's drain onto its own gate through a switch, so the stage
self-biases and its offset is held on C1, C2. OUTP follows INP.} -560 -500 0 0 0.25 0.25 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -560 -390 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=VBN}
C {ipin.sym} -560 -330 0 0 {name=p4 lab=INP}
C {ipin.sym} -560 -300 0 0 {name=p5 lab=INN}
C {opin.sym} -560 -270 0 0 {name=p6 lab=OUTP}
C {opin.sym} -560 -240 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -560 -210 0 0 {name=p8 lab=FB}

T {Loads} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -220 0 0 {name=R1
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -250 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 -190 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -220 0 0 {name=l3 sig_type=std_logic lab=AVSS}
T {about 10.2 k: self-bias 1.27 to 1.32 V and gain 5.8 to 7.5 over corners;
the bias resistor's poly and width, so the gain tracks} 30 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -220 0 0 {name=R2
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -250 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 300 -190 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 -220 0 0 {name=l6 sig_type=std_logic lab=AVSS}
T {as R1} 330 -260 0 0 0.2 0.2 {}

T {Input pair} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {gm/Id about 14 at 50 uA; L=0.3 for output resistance;
Cgg 15 fF keeps alpha near 0.9} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.3 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=AVSS}
T {as M1} 340 40 0 0 0.2 0.2 {}

T {Tail: five bias units, 100 uA at typical} 0 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 140 170 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 230 0 1 {name=l21 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 140 200 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 170 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 230 0 1 {name=l25 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 260 200 0 1 {name=l26 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 170 0 1 {name=l28 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 230 0 1 {name=l29 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 200 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 170 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 230 0 1 {name=l33 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=AVSS}
T {each the bias cell's W=2 L=1 unit; separate devices draw
separate mismatch} 0 260 0 0 0.2 0.2 {}

T {Storage capacitors} -200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 -30 0 0 {name=l35 sig_type=std_logic lab=GP}
C {lab_pin.sym} -160 30 0 0 {name=l36 sig_type=std_logic lab=INP}
T {400 fF, top plate (c0) on the gate;
320 fF at cap low still gives alpha 0.9} -140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} 460 30 0 0 {name=l38 sig_type=std_logic lab=INN}
T {as C1} 480 -40 0 0 0.2 0.2 {}

T {Feedback switches} -440 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -220 0 0 {name=M8 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -220 0 0 {name=l39 sig_type=std_logic lab=FBB}
C {lab_pin.sym} -280 -250 0 1 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -280 -190 0 1 {name=l41 sig_type=std_logic lab=FP}
C {lab_pin.sym} -280 -220 0 1 {name=l42 sig_type=std_logic lab=AVDD}
T {carries the loop at ss, -40 C, 1.62 V, where the nfet is off; L=0.2, as at 0.15
its off leakage at ff, 85 C drifts the stored gate; W=4 keeps about 3 k at ss} -440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -220 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -220 0 0 {name=l43 sig_type=std_logic lab=FBI}
C {lab_pin.sym} -400 -250 0 1 {name=l44 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -400 -190 0 1 {name=l45 sig_type=std_logic lab=FP}
C {lab_pin.sym} -400 -220 0 1 {name=l46 sig_type=std_logic lab=AVSS}
T {conducts only at ff; its opposite gate edge
offsets part of the pfet's feedthrough} -520 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} -300 -100 0 0 {name=R3
W=0.5
L=0.5
model=res_generic_m1
mult=1}
C {lab_pin.sym} -300 -130 0 0 {name=l47 sig_type=std_logic lab=FP}
C {lab_pin.sym} -300 -70 0 0 {name=l48 sig_type=std_logic lab=GP}
T {metal1 link, 0.1 ohm: the storage-loop bench
injects its loop-gain test signals across it} -280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -220 0 0 {name=M10 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -220 0 0 {name=l49 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 640 -250 0 1 {name=l50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 -190 0 1 {name=l51 sig_type=std_logic lab=FN}
C {lab_pin.sym} 640 -220 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {as M8} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -220 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l53 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 760 -250 0 1 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 -190 0 1 {name=l55 sig_type=std_logic lab=FN}
C {lab_pin.sym} 760 -220 0 1 {name=l56 sig_type=std_logic lab=AVSS}
T {as M9} 780 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 620 -100 0 0 {name=R4
W=0.5
L=0.5
model=res_generic_m1
mult=1}
C {lab_pin.sym} 620 -130 0 0 {name=l57 sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 -70 0 0 {name=l58 sig_type=std_logic lab=GN}
T {as R3} 640 -110 0 0 0.2 0.2 {}

T {FB buffer on AVDD} 960 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=M12 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -220 0 0 {name=l59 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 -250 0 1 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 -190 0 1 {name=l61 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1020 -220 0 1 {name=l62 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l63 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1020 -130 0 1 {name=l64 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1020 -70 0 1 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {minimum inverters: they drive under 10 fF of switch gates;
pfet L=0.18, as an off pfet at L=0.15 leaks 50 nA/um at ff, 85 C} 960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M14 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -220 0 0 {name=l67 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1220 -250 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 -190 0 1 {name=l69 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1220 -220 0 1 {name=l70 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 sig_type=std_logic lab=FBB}
C {lab_pin.sym} 1220 -130 0 1 {name=l72 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1220 -70 0 1 {name=l73 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l74 sig_type=std_logic lab=AVSS}

T {antenna diode: the top cell's metal4 FB line ends only on M12, M13} 1340 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1400 -160 0 0 {name=D1
model=diode_pw2nd_05v5
area=0.405
perim=2.7
spiceprefix=X
}
C {lab_pin.sym} 1400 -190 0 0 {name=l75 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1400 -130 0 0 {name=l76 sig_type=std_logic lab=AVSS}
