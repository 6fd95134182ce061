# hodex_preamp: resistor-loaded preamplifier stage, 44 x 40.5 um, mirror-symmetric about x = 0
load hodex_preamp
drc off
# clear what an earlier run left in the cell
box -30um -10um 30um 60um
select area
delete
erase *
box 0 0 0 0

# rectangle, and rectangle with its mirror image about x = 0
proc r {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc mr {layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    r $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# contacts and vias with their landing pads
proc mc {x y} { sq m1 $x $y 0.145; sq mcon $x $y 0.085 }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }
proc mirror {cmd x y} { $cmd $x $y; $cmd [expr {-$x}] $y }
# device from the kit generator, its origin placed at x y
proc place {cell inst x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $inst
}
proc dev {inst gen x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    place $cell $inst $x $y $orient
    return $cell
}
proc pin {name idx class use layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
    port class $class
    port use $use
}
proc net {name layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}

# devices; the pair is a quad of two rows, D A B D over D B A D (A = XM1, B = XM2)
set row [dev XQU sky130_fd_pr__nfet_01v8 0 27.31 "" w 5 l 0.3 nf 4 doverlap 0 guard 0 topc 1 botc 0]
place $row XQL 0 21.2 v
set tail [dev XTAIL sky130_fd_pr__nfet_01v8 0 3.0 "" w 2 l 1 nf 5 guard 1 topc 0]
set cap [dev XC1 sky130_fd_pr__cap_mim_m3_1 -12.15 8.8 h w 14 l 14]
place $cap XC2 12.15 8.8
set res [dev XRL sky130_fd_pr__res_high_po_0p69 -12.7 35.5 90 l 10 nx 4]
place $res XRR 12.7 35.5 90
set sp [dev XM8 sky130_fd_pr__pfet_01v8 -9.5 21.0 "" w 4 l 0.2 nf 1 guard 1]
place $sp XM10 9.5 21.0
set sn [dev XM9 sky130_fd_pr__nfet_01v8 -6.5 20.0 "" w 1 l 0.15 nf 1 guard 1]
place $sn XM11 6.5 20.0
set bp [dev XM12 sky130_fd_pr__pfet_01v8 -1.8 37.1 "" w 1 l 0.18 nf 1 guard 1]
place $bp XM14 1.8 37.1
set bn [dev XM13 sky130_fd_pr__nfet_01v8 -1.8 33.7 "" w 0.5 l 0.15 nf 1 guard 1]
place $bn XM15 1.8 33.7

# rails
r m1 -22 0 22 1.0
r m1 -22 39.5 22 40.5

# tail: ring to AVSS rail, gates to VBN, sources to ring, drains to TAIL
r m1 -3.5 0.9 3.5 1.515
foreach x {-3.0 -1.5 0 1.5 3.0} { sq mcon $x 1.37 0.085 }
r m1 -3.06 1.765 3.06 1.995
v1 0 1.88
v2 0 1.88
foreach x {-1.935 0.645 3.225} { r li [expr {$x-0.085}] 4.0 [expr {$x+0.085}] 4.62 }
foreach x {-3.225 -0.645 1.935} { v1 $x 3.3 }
r m2 -3.385 3.14 2.095 3.46
r m2 -0.15 3.14 0.15 17.26

# AVSS spines from the tail ring past the quad to the buffer and load rings
mr m1 2.7 4.4 3.0 33.85
mirror mc 2.85 4.63

# quad guard ring
r pwell -3.1 16.42 3.1 30.91
mr psd 2.75 16.6 2.92 30.73
r psd -2.75 16.6 2.75 16.77
r psd -2.75 30.56 2.75 30.73
mr li 2.75 16.6 2.92 30.73
r li -2.75 16.6 2.75 16.77
r li -2.75 30.56 2.75 30.73
mr psc 2.75 17.08 2.92 30.25
r psc -2.44 16.6 2.44 16.77
r psc -2.44 30.56 2.44 30.73
foreach y {17.5 20.0 24.3 28.0 30.0} { mirror mc 2.835 $y }
# AVSS metal1 over the top of the ring, between the gate loops and the FBB, FBI lines
r m1 -3.0 30.56 3.0 30.8
# AVSS metal3 over the quad, under the top's metal4 bus in the channel
r m3 -3.1 16.3 3.1 30.8
mirror v1 2.85 22.0
mirror v2 2.85 22.0
mirror v1 2.85 29.5
mirror v2 2.85 29.5
# dummies: gates and diffusions to the ring
mr li 1.655 29.9 1.825 30.65
mr li 1.655 16.7 1.825 18.6
mr m1 1.595 29.815 2.15 30.045
mr m1 1.595 18.465 2.15 18.695
mr li 1.36 27.9 2.9 28.1
mr li 1.36 21.0 2.9 21.2
# TAIL: sources of both rows joined across the gap, then down under the gate crossing
mr li 0.2 23.7 0.37 24.81
r li -0.37 18.9 0.37 19.2
# kept off GP's metal1 riser, so that TAIL sees both gates alike
r li 0.0 17.0 0.24 19.2
sq mcon 0.12 17.1 0.085
v1 0.12 17.1
# drains: OUTN crosses the gap in metal1, OUTP in metal2
r m1 -0.99 24.14 -0.76 24.655
r m1 -0.99 24.14 0.99 24.37
r m1 0.76 23.855 0.99 24.37
# OUTP stubs into the gap, matching part of OUTN's metal1 beside the gates
r m1 0.76 24.51 0.99 24.655
r m1 -0.99 23.855 -0.76 24.0
v1 0.875 24.97
r m2 0.715 24.095 1.035 25.13
r m2 -1.035 24.095 1.035 24.415
v1 -0.875 23.54
r m2 -1.035 23.38 -0.715 24.415
mirror v1 0.875 27.3
r m2 -16.3 27.14 -0.715 27.46
r m2 0.715 27.14 16.3 27.46
# gates: GP loops left, GN right; they cross under the lower row, GN in metal2
mr m1 2.29 17.5 2.52 30.415
mr m1 0.435 30.185 2.52 30.415
mr m1 0.435 29.815 0.725 30.415
r m1 -2.52 17.5 -0.135 17.73
r m1 -0.365 17.5 -0.135 18.18
r m1 -0.365 17.95 0.725 18.18
r m1 0.435 17.95 0.725 18.695
r m1 0.09 17.5 2.52 17.73
v1 0.25 17.615
r m2 0.09 17.455 0.41 18.225
r m2 -0.74 17.905 0.41 18.225
r m2 -0.71 17.905 -0.45 18.74
r via1 -0.71 18.45 -0.45 18.71
r m1 -0.74 18.45 -0.42 18.71
mr via1 2.275 17.485 2.535 17.745
mr m1 2.275 17.455 2.535 17.775
mr m2 2.275 17.455 8.16 17.775

# storage capacitors: top plates to the gates, bottom plates to the input pins
# via3 kept 1.34 um from the plate (capm.11)
mr m4 4.7 15.0 5.2 17.865
mirror v2 4.95 17.615
mirror v3 4.95 17.615
mr m3 15.7 0.9 16.3 1.7
mr via2 15.86 1.06 16.14 1.34
# AVSS metal4 beside the bus channel
mr m4 2.3 0.2 2.9 18.0
mirror v3 2.6 0.5
mirror v2 2.6 0.5
mirror v1 2.6 0.5

# feedback switches and the metal1 links R3, R4
mr m1 6.605 19.85 9.37 20.15
mr rm1 7.75 18.5 8.25 19.0
mr m1 7.75 19.0 8.25 20.15
mr m1 7.75 17.455 8.25 18.5
mirror v1 8.0 17.615
mirror v1 6.28 20.0
mr m2 5.79 19.84 6.44 20.16
mr m2 5.79 19.84 6.11 27.46
mirror v1 9.745 22.6
mr m2 9.585 22.44 9.905 27.46
mirror mc 5.71 20.0
mr m1 2.7 19.85 5.86 20.15
mr m1 10.08 18.5 10.55 40.5
foreach y {19.0 20.5 22.0 23.3} { mirror mc 10.315 $y }
# unused gate contacts grown to the minimum metal1 area
mr m1 6.355 19.03 6.645 19.34
mr m1 9.355 18.48 9.645 18.795
# FBB and FBI lines
r m2 -9.66 30.94 9.66 31.26
r m2 -6.66 31.54 6.66 31.86
mr m1 9.355 23.205 9.645 31.26
mirror v1 9.5 31.1
mr m1 6.355 20.66 6.645 31.86
mirror v1 6.5 31.7

# loads: R1a R2b left, R2a R1b right, dummy rows outside
foreach x {6.7 18.7} {
    mr li [expr {$x-0.3}] 37.5 [expr {$x+0.3}] 38.17
    mr li [expr {$x-0.3}] 32.83 [expr {$x+0.3}] 33.8
}
v1 -6.2 36.085
v1 7.2 34.915
r m2 -6.36 35.925 -6.04 38.86
r m2 -6.36 38.54 7.36 38.86
r m2 7.04 34.755 7.36 38.86
v1 6.2 36.085
v1 -7.2 34.915
r m2 6.04 32.14 6.36 36.245
r m2 -7.36 32.14 6.36 32.46
r m2 -7.36 32.14 -7.04 35.075
mirror v1 18.7 36.085
mr m2 15.7 35.925 18.86 36.245
mr m1 19.7 34.77 21.5 35.06
mr m1 20.9 34.77 21.5 40.5
mr m2 15.7 27.14 16.3 40.5

# FB buffer: XM12/XM13 drive FBB, XM14/XM15 drive FBI
mr m1 1.905 33.55 5.2 33.85
mirror mc 5.055 33.7
mirror mc 2.59 33.7
mr m1 1.92 36.95 3.45 37.25
mirror mc 2.605 37.1
mr m1 3.15 36.95 3.45 40.5
r m1 -1.945 32.79 -1.34 33.29
v1 -1.5 32.95
v2 -1.5 32.95
r m1 -1.945 34.11 -1.655 36.395
r m1 1.655 34.11 1.945 36.395
r m1 -1.945 37.805 -1.655 38.12
r m1 1.655 32.975 1.945 33.29
v1 -1.57 37.1
v1 -1.57 33.7
r m2 -1.73 33.54 -1.41 38.36
r m2 -1.73 38.04 1.96 38.36
r m1 1.655 37.805 1.945 38.36
v1 1.8 38.2
r m1 -1.695 33.55 -0.25 33.85
r m1 -0.55 30.94 -0.25 33.85
v1 -0.4 31.1
v1 1.57 37.1
v1 1.57 33.7
r m2 1.41 33.54 1.73 37.26
r m1 0.25 33.55 1.695 33.85
r m1 0.25 31.54 0.55 33.85
v1 0.4 31.7

# antenna diode D1 on FB between the buffers: the top cell's metal4 line to FB is 116 um long and ends
# only on the buffer gates, 774 times their area against the kit's 400 (400 + 2200 per um2 of diode)
r ndiode -0.225 34.375 0.225 35.275
sq ndiodec 0 34.6 0.085
sq li 0 34.6 0.165
sq mcon 0 34.6 0.085
v1 0 34.6
v2 0 34.6
r m3 -0.25 33.2 0.25 34.85

# ports, schematic order, and the floating nets
pin AVDD 1 inout power m1 -22 39.5 22 40.5
pin AVSS 2 inout ground m1 -22 0 22 1.0
pin VBN 3 input signal m3 -2.0 1.63 2.0 2.13
pin INP 4 input signal m2 -16.3 0 -15.7 1.5
pin INN 5 input signal m2 15.7 0 16.3 1.5
pin OUTP 6 output signal m2 15.7 27.14 16.3 40.5
pin OUTN 7 output signal m2 -16.3 27.14 -15.7 40.5
pin FB 8 input signal m3 -2.0 32.7 2.0 33.2
net GP m2 -4.0 17.455 -3.5 17.775
net GN m2 3.5 17.455 4.0 17.775
net FP m1 -7.4 19.85 -7.0 20.15
net FN m1 7.0 19.85 7.4 20.15

# outline; FIXED_BBOX is read in lambda
select clear
box -22um 0um 22um 40.5um
units lambda
property FIXED_BBOX [box values]
units default
writeall force hodex_preamp {*}[cellname list children hodex_preamp]
