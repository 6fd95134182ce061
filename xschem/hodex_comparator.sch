v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator core: three offset-storing stages and the latch} -300 -400 0 0 0.5 0.5 {}
T {Release FB1, FB2, FB3 in that order, so each stage's offset and injection is stored by the next.
Q=1 when INP is above INN by more than the stored offset.} -300 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -170 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=INN}
C {ipin.sym} -300 -110 0 0 {name=p6 lab=FB1}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=FB2}
C {ipin.sym} -300 -50 0 0 {name=p8 lab=FB3}
C {ipin.sym} -300 -20 0 0 {name=p9 lab=LAT}
C {opin.sym} -300 10 0 0 {name=p10 lab=Q}
C {opin.sym} -300 40 0 0 {name=p11 lab=QB}
C {hodex_preamp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 0 {name=lx1a sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 100 0 0 {name=lx1b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -100 60 0 0 {name=lx1c sig_type=std_logic lab=VBN}
C {lab_pin.sym} -100 -40 0 0 {name=lx1d sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 0 0 0 {name=lx1e sig_type=std_logic lab=INN}
C {lab_pin.sym} -100 40 0 0 {name=lx1f sig_type=std_logic lab=FB1}
C {lab_pin.sym} 100 -40 0 1 {name=lx1g sig_type=std_logic lab=O1P}
C {lab_pin.sym} 100 0 0 1 {name=lx1h sig_type=std_logic lab=O1N}
T {stage 1} -40 130 0 0 0.2 0.2 {}
C {hodex_preamp.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 400 -100 0 0 {name=lx2a sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 400 100 0 0 {name=lx2b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 300 60 0 0 {name=lx2c sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 -40 0 0 {name=lx2d sig_type=std_logic lab=O1P}
C {lab_pin.sym} 300 0 0 0 {name=lx2e sig_type=std_logic lab=O1N}
C {lab_pin.sym} 300 40 0 0 {name=lx2f sig_type=std_logic lab=FB2}
C {lab_pin.sym} 500 -40 0 1 {name=lx2g sig_type=std_logic lab=O2P}
C {lab_pin.sym} 500 0 0 1 {name=lx2h sig_type=std_logic lab=O2N}
T {stage 2} 360 130 0 0 0.2 0.2 {}
C {hodex_preamp.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 800 -100 0 0 {name=lx3a sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 100 0 0 {name=lx3b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 700 60 0 0 {name=lx3c sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 -40 0 0 {name=lx3d sig_type=std_logic lab=O2P}
C {lab_pin.sym} 700 0 0 0 {name=lx3e sig_type=std_logic lab=O2N}
C {lab_pin.sym} 700 40 0 0 {name=lx3f sig_type=std_logic lab=FB3}
C {lab_pin.sym} 900 -40 0 1 {name=lx3g sig_type=std_logic lab=O3P}
C {lab_pin.sym} 900 0 0 1 {name=lx3h sig_type=std_logic lab=O3N}
T {stage 3} 760 130 0 0 0.2 0.2 {}
C {hodex_latch.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1200 -100 0 0 {name=lx4a sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1200 100 0 0 {name=lx4b sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1100 -40 0 0 {name=lx4c sig_type=std_logic lab=O3P}
C {lab_pin.sym} 1100 0 0 0 {name=lx4d sig_type=std_logic lab=O3N}
C {lab_pin.sym} 1100 40 0 0 {name=lx4e sig_type=std_logic lab=LAT}
C {lab_pin.sym} 1300 -40 0 1 {name=lx4f sig_type=std_logic lab=Q}
C {lab_pin.sym} 1300 0 0 1 {name=lx4g sig_type=std_logic lab=QB}
T {latch and SR latch} 1160 130 0 0 0.2 0.2 {}
