v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCM divider between the references} 0 -400 0 0 0.5 0.5 {}
T {0.8 V from 1.3 V and 0.3 V, opened in power-down; a low-resistance copy speeds the first 0.3 us after release} 0 -350 0 0 0.3 0.3 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 0 -230 0 1 {name=p2 lab=AVSS}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=VREFP}
C {iopin.sym} 0 -170 0 1 {name=p4 lab=VREFN}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=PD}
C {opin.sym} 0 -110 0 0 {name=p6 lab=VCM}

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
T {minimum inverters, static only; pfets at L=0.2 against the leakage at ff, 85 C} 100 90 0 0 0.2 0.2 {}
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

T {Divider} 400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 40 0 0 {name=MPD L=0.2 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 40 0 0 {name=l17 lab=PG1}
C {lab_pin.sym} 480 10 0 1 {name=l18 lab=VREFP}
C {lab_pin.sym} 480 70 0 1 {name=l19 lab=NT}
C {lab_pin.sym} 480 40 0 1 {name=l20 lab=VREFP}
T {opens the divider in PD; well on VREFP so a reference before AVDD forward-biases nothing} 500 20 0 0 0.2 0.2 {}
T {300 ohm against 140 kohm, VCM 1 mV low; L=0.2 as its gate sits at VREFP when off} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 160 0 0 {name=R1 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 130 0 0 {name=l21 lab=NT}
C {lab_pin.sym} 480 190 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 460 160 0 0 {name=l23 lab=AVSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 260 0 0 {name=R2 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 230 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 480 290 0 0 {name=l25 lab=VCM}
C {lab_pin.sym} 460 260 0 0 {name=l26 lab=AVSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 360 0 0 {name=R3 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 330 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 480 390 0 0 {name=l28 lab=N2}
C {lab_pin.sym} 460 360 0 0 {name=l29 lab=AVSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 460 0 0 {name=R4 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 430 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 480 490 0 0 {name=l31 lab=VREFN}
C {lab_pin.sym} 460 460 0 0 {name=l32 lab=AVSS}
T {four equal segments of 35 kohm: 140 kohm, 7.2 uA at tt and under 9 uA at res low, 85 C} 520 250 0 0 0.2 0.2 {}
T {equal segments either side, so the ratio holds over corners} 520 270 0 0 0.2 0.2 {}

T {Decoupling} 900 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 60 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 960 90 0 0 {name=l34 lab=AVSS}
T {2 pF: holds VCM against the top-plate switches' kicks} 980 40 0 0 0.2 0.2 {}
C {capa.sym} 960 260 0 0 {name=C2 m=1 value=40f}
C {lab_pin.sym} 960 230 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 960 290 0 0 {name=l36 lab=AVSS}
T {estimated wire load: VCM route to both DACs} 980 240 0 0 0.2 0.2 {}

T {Wake-up boost} 1400 -60 0 0 0.3 0.3 {}
T {With both DACs on VCM (about 17 pF at cap high) the 35 kohm divider alone has a 0.7 us time constant,} 1400 -30 0 0 0.2 0.2 {}
T {so for about 0.3 us after PD falls a 6 kohm pair takes VCM most of the way, then lets go.} 1400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MB1 L=0.18 W=36 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 100 0 0 {name=l40 lab=BOOSTB}
C {lab_pin.sym} 1480 70 0 1 {name=l41 lab=VREFP}
C {lab_pin.sym} 1480 130 0 1 {name=l42 lab=NB1}
C {lab_pin.sym} 1480 100 0 1 {name=l43 lab=VREFP}
T {switches at the reference ends see fixed gate drive; L=0.18 against leakage, W matched to MB2 within 10 percent at every corner} 1500 90 0 0 0.2 0.2 {}
T {well on VREFP, as for every VREFP switch} 1500 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1480 220 0 0 {name=RB1 L=11.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 190 0 0 {name=l44 lab=NB1}
C {lab_pin.sym} 1480 250 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 1460 220 0 0 {name=l46 lab=AVSS}
T {6 kohm: boost time constant about 60 ns at ss with both DACs} 1500 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1480 340 0 0 {name=RB2 L=11.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 310 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 1480 370 0 0 {name=l48 lab=NB2}
C {lab_pin.sym} 1460 340 0 0 {name=l49 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 460 0 0 {name=l50 lab=BOOST}
C {lab_pin.sym} 1480 430 0 1 {name=l51 lab=NB2}
C {lab_pin.sym} 1480 490 0 1 {name=l52 lab=VREFN}
C {lab_pin.sym} 1480 460 0 1 {name=l53 lab=AVSS}
T {about 300 ohm, 5 percent of the arm} 1500 450 0 0 0.2 0.2 {}

T {Boost timer} 2000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 60 0 0 {name=RT L=480 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 30 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 2080 90 0 0 {name=l55 lab=TC}
C {lab_pin.sym} 2060 60 0 0 {name=l56 lab=AVSS}
T {240 kohm serpentine with 2 pF: 0.2 to 0.3 us, tracking the boost's own RC over corners} 2100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 200 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l57 lab=TC}
C {lab_pin.sym} 2080 230 0 0 {name=l58 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 200 0 0 {name=MTR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 200 0 0 {name=l59 lab=PDI}
C {lab_pin.sym} 2280 170 0 1 {name=l60 lab=TC}
C {lab_pin.sym} 2280 230 0 1 {name=l61 lab=AVSS}
C {lab_pin.sym} 2280 200 0 1 {name=l62 lab=AVSS}
T {empties the timer in PD} 2300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 340 0 0 {name=MTIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 340 0 0 {name=l63 lab=TC}
C {lab_pin.sym} 2080 310 0 1 {name=l64 lab=AVDD}
C {lab_pin.sym} 2080 370 0 1 {name=l65 lab=TD}
C {lab_pin.sym} 2080 340 0 1 {name=l66 lab=AVDD}
T {long L: little crowbar current while TC ramps} 2100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 450 0 0 {name=MTIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 450 0 0 {name=l67 lab=TC}
C {lab_pin.sym} 2080 420 0 1 {name=l68 lab=TD}
C {lab_pin.sym} 2080 480 0 1 {name=l69 lab=AVSS}
C {lab_pin.sym} 2080 450 0 1 {name=l70 lab=AVSS}
T {NAND: boost while PD is low and the timer has not run out} 2400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 340 0 0 {name=MNAPA L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 340 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 2480 310 0 1 {name=l72 lab=AVDD}
C {lab_pin.sym} 2480 370 0 1 {name=l73 lab=BOOSTX}
C {lab_pin.sym} 2480 340 0 1 {name=l74 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2660 340 0 0 {name=MNAPB L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 340 0 0 {name=l75 lab=TF}
C {lab_pin.sym} 2680 310 0 1 {name=l76 lab=AVDD}
C {lab_pin.sym} 2680 370 0 1 {name=l77 lab=BOOSTX}
C {lab_pin.sym} 2680 340 0 1 {name=l78 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2460 450 0 0 {name=MNANA L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 450 0 0 {name=l79 lab=PDB}
C {lab_pin.sym} 2480 420 0 1 {name=l80 lab=BOOSTX}
C {lab_pin.sym} 2480 480 0 1 {name=l81 lab=NAX}
C {lab_pin.sym} 2480 450 0 1 {name=l82 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2460 560 0 0 {name=MNANB L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 560 0 0 {name=l83 lab=TF}
C {lab_pin.sym} 2480 530 0 1 {name=l84 lab=NAX}
C {lab_pin.sym} 2480 590 0 1 {name=l85 lab=AVSS}
C {lab_pin.sym} 2480 560 0 1 {name=l86 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2860 340 0 0 {name=MBIP L=0.2 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 340 0 0 {name=l87 lab=BOOSTX}
C {lab_pin.sym} 2880 310 0 1 {name=l88 lab=AVDD}
C {lab_pin.sym} 2880 370 0 1 {name=l89 lab=BOOST}
C {lab_pin.sym} 2880 340 0 1 {name=l90 lab=AVDD}
T {BOOST falls just before BOOSTB rises; both edges fast: each 0.1 ns that one arm conducts alone moves VCM 0.4 mV} 2900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 450 0 0 {name=MBIN L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 450 0 0 {name=l91 lab=BOOSTX}
C {lab_pin.sym} 2880 420 0 1 {name=l92 lab=BOOST}
C {lab_pin.sym} 2880 480 0 1 {name=l93 lab=AVSS}
C {lab_pin.sym} 2880 450 0 1 {name=l94 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2060 640 0 0 {name=MTEP L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 640 0 0 {name=l95 lab=TD}
C {lab_pin.sym} 2080 610 0 1 {name=l96 lab=AVDD}
C {lab_pin.sym} 2080 670 0 1 {name=l97 lab=TE}
C {lab_pin.sym} 2080 640 0 1 {name=l98 lab=AVDD}
T {two inverters sharpen the edge: a slow one let MB1 open before MB2 and kicked VCM 10 mV} 2100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 750 0 0 {name=MTEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l99 lab=TD}
C {lab_pin.sym} 2080 720 0 1 {name=l100 lab=TE}
C {lab_pin.sym} 2080 780 0 1 {name=l101 lab=AVSS}
C {lab_pin.sym} 2080 750 0 1 {name=l102 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 640 0 0 {name=MTFP L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 640 0 0 {name=l103 lab=TE}
C {lab_pin.sym} 2280 610 0 1 {name=l104 lab=AVDD}
C {lab_pin.sym} 2280 670 0 1 {name=l105 lab=TF}
C {lab_pin.sym} 2280 640 0 1 {name=l106 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 750 0 0 {name=MTFN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l107 lab=TE}
C {lab_pin.sym} 2280 720 0 1 {name=l108 lab=TF}
C {lab_pin.sym} 2280 780 0 1 {name=l109 lab=AVSS}
C {lab_pin.sym} 2280 750 0 1 {name=l110 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3260 340 0 0 {name=MBJP L=0.2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 340 0 0 {name=l111 lab=BOOST}
C {lab_pin.sym} 3280 310 0 1 {name=l112 lab=VREFP}
C {lab_pin.sym} 3280 370 0 1 {name=l113 lab=BOOSTB}
C {lab_pin.sym} 3280 340 0 1 {name=l114 lab=VREFP}
T {drives the 36 um gate of MB1; from VREFP, so MB1 is off while AVDD is down} 3300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 450 0 0 {name=MBJN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 450 0 0 {name=l115 lab=BOOST}
C {lab_pin.sym} 3280 420 0 1 {name=l116 lab=BOOSTB}
C {lab_pin.sym} 3280 480 0 1 {name=l117 lab=AVSS}
C {lab_pin.sym} 3280 450 0 1 {name=l118 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MG1P L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=l119 lab=PDB}
C {lab_pin.sym} 280 450 0 1 {name=l120 lab=VREFP}
C {lab_pin.sym} 280 510 0 1 {name=l121 lab=PG1}
C {lab_pin.sym} 280 480 0 1 {name=l122 lab=VREFP}
T {MPD gate driver on VREFP: with AVDD down a 0 V gate would let VREFP into the AVDD wells of the DAC switches} 300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 590 0 0 {name=MG1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 590 0 0 {name=l123 lab=PDB}
C {lab_pin.sym} 280 560 0 1 {name=l124 lab=PG1}
C {lab_pin.sym} 280 620 0 1 {name=l125 lab=AVSS}
C {lab_pin.sym} 280 590 0 1 {name=l126 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 590 0 0 {name=MCL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l127 lab=PDI}
C {lab_pin.sym} 680 560 0 1 {name=l128 lab=VCM}
C {lab_pin.sym} 680 620 0 1 {name=l129 lab=VREFN}
C {lab_pin.sym} 680 590 0 1 {name=l130 lab=AVSS}
T {VCM to VREFN in PD: the DAC tops discharge in 0.1 us instead of 1 us through the divider} 700 580 0 0 0.2 0.2 {}
