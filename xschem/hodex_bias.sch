v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias, start-up and power-down} 0 -400 0 0 0.5 0.5 {}
T {VBN sets 26 uA in a unit nfet W=2 L=1 at typical} 0 -350 0 0 0.3 0.3 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 0 -230 0 1 {name=p2 lab=AVSS}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=PD}
C {opin.sym} 0 -170 0 0 {name=p4 lab=VBN}

T {PD buffers} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 40 0 0 {name=MI1P L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 40 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 80 10 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 80 70 0 1 {name=l3 lab=PDB}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 150 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 150 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 80 120 0 1 {name=l6 lab=PDB}
C {lab_pin.sym} 80 180 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 80 150 0 1 {name=l8 lab=AVSS}
T {minimum inverters, static only; pfets at L=0.2 leak 400 times less than at 0.15 at ff, 85 C} 100 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 280 0 0 {name=MI2P L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 280 0 0 {name=l9 lab=PDB}
C {lab_pin.sym} 80 250 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 80 310 0 1 {name=l11 lab=PDI}
C {lab_pin.sym} 80 280 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 390 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 80 360 0 1 {name=l14 lab=PDI}
C {lab_pin.sym} 80 420 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 80 390 0 1 {name=l16 lab=AVSS}

T {Beta multiplier} 400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 40 0 0 {name=M3 L=2 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 40 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 480 10 0 1 {name=l18 lab=AVDD}
C {lab_pin.sym} 480 70 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 480 40 0 1 {name=l20 lab=AVDD}
T {1:1 mirror: W/L 16 for VSG headroom at ss, -40 C, 1.62 V; L=2 for matching} 500 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 150 0 0 {name=M1 L=2.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 480 120 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 480 180 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 480 150 0 1 {name=l24 lab=AVSS}
T {W/L 0.8 at half the unit current gives the W=2 L=1 unit's VGS; 5 um2 against mismatch} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 40 0 0 {name=M4 L=2 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 40 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 880 10 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 880 70 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 880 40 0 1 {name=l28 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 150 0 0 {name=M2 L=2.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 150 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 880 120 0 1 {name=l30 lab=VBP}
C {lab_pin.sym} 880 180 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 880 150 0 1 {name=l32 lab=AVSS}
T {K = 4: four fingers of M1} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 270 0 0 {name=R1 L=25.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 240 0 0 {name=l33 lab=NR}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=AVSS}
C {lab_pin.sym} 860 270 0 0 {name=l35 lab=AVSS}
T {gm(M1) = 1/R: the preamp loads use the same poly and width} 900 260 0 0 0.2 0.2 {}
T {L=25 sets 26 uA in the unit at tt (16 uA at ss, 38 uA at ff): stage 1's self-bias sits low enough that its gate stays within 0.1 V of AVDD in a full-scale trial at ss} 900 280 0 0 0.2 0.2 {}

T {Start-up} 1300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 40 0 0 {name=MS2 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 40 0 0 {name=l36 lab=PDI}
C {lab_pin.sym} 1380 10 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 1380 70 0 1 {name=l38 lab=SU}
C {lab_pin.sym} 1380 40 0 1 {name=l39 lab=AVDD}
T {weak pull-up, about 1 uA; off in PD} 1400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 150 0 0 {name=MS3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 1380 120 0 1 {name=l41 lab=SU}
C {lab_pin.sym} 1380 180 0 1 {name=l42 lab=AVSS}
C {lab_pin.sym} 1380 150 0 1 {name=l43 lab=AVSS}
T {unit size: overpowers MS2 once VBN is up} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 150 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 150 0 0 {name=l44 lab=PDI}
C {lab_pin.sym} 1580 120 0 1 {name=l45 lab=SU}
C {lab_pin.sym} 1580 180 0 1 {name=l46 lab=AVSS}
C {lab_pin.sym} 1580 150 0 1 {name=l47 lab=AVSS}
T {holds SU low in PD} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MS1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 300 0 0 {name=l48 lab=SU}
C {lab_pin.sym} 1380 270 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 1380 330 0 1 {name=l50 lab=AVSS}
C {lab_pin.sym} 1380 300 0 1 {name=l51 lab=AVSS}
T {pulls VBP down, about 20 uA of kick; a path to VBN instead locked up at ss} 1400 290 0 0 0.2 0.2 {}

T {Power-down switches} 400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 480 0 0 {name=MPD2 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 480 0 0 {name=l52 lab=PDB}
C {lab_pin.sym} 480 450 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 480 510 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 480 480 0 1 {name=l55 lab=AVDD}
T {VBP to AVDD in PD} 500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 590 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l56 lab=PDI}
C {lab_pin.sym} 480 560 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 480 620 0 1 {name=l58 lab=AVSS}
C {lab_pin.sym} 480 590 0 1 {name=l59 lab=AVSS}
T {VBN to AVSS in PD} 500 580 0 0 0.2 0.2 {}

T {Estimated wire loads} 860 400 0 0 0.3 0.3 {}
C {capa.sym} 880 490 0 0 {name=C1 m=1 value=60f}
C {lab_pin.sym} 880 460 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 880 520 0 0 {name=l61 lab=AVSS}
T {estimated wire load: VBN route to three preamps} 900 480 0 0 0.2 0.2 {}
C {capa.sym} 1080 490 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1080 460 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1080 520 0 0 {name=l63 lab=AVSS}
T {estimated wire load} 1100 480 0 0 0.2 0.2 {}
