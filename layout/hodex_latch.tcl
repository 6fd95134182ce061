# hodex_latch: strobed latch with reset and SR latch, 44 um wide, mirror-symmetric about x = 0
load hodex_latch
drc off
# start from an empty cell when the script is run again
box -30um -10um 30um 30um
select area
delete
box 0 0 0 0

proc r {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0,$x1)}]] [format %.3fum [expr {min($y0,$y1)}]] \
        [format %.3fum [expr {max($x0,$x1)}]] [format %.3fum [expr {max($y0,$y1)}]]
    paint $layer
}
# via1 with 0.03 extra metal along the wire (h: along x, v: along y)
proc v1 {x y {o h}} {
    if {$o eq "h"} {set ex 0.16; set ey 0.13} else {set ex 0.13; set ey 0.16}
    r m1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    r m2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 on a metal2 wire along x
proc v2 {x y} {
    r m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    r m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# horizontal and vertical wires centred on a line
proc hw {layer x0 x1 y w} { r $layer $x0 [expr {$y-$w/2.}] $x1 [expr {$y+$w/2.}] }
proc vw {layer x y0 y1 w} { r $layer [expr {$x-$w/2.}] $y0 [expr {$x+$w/2.}] $y1 }
# one-finger device from the kit generator, diffusion from yb to yb + w, gate contact on side t or b
proc dev {name type x yb w l side} {
    set yc [expr {$yb + $w/2.}]
    if {$type eq "nfet"} {set off 0.155} else {set off 0.18}
    if {$side eq "t"} {set oy [expr {$yc + $off}]; set tc 1; set bc 0} else {set oy [expr {$yc - $off}]; set tc 0; set bc 1}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 topc $tc botc $bc
    set cd [instance list celldef $name]
    select cell $name
    delete
    getcell $cd child 0 0 parent [format %.3fum $x] [format %.3fum $oy]
    identify $name
}
# strip centre of a device at x, side -1 left / +1 right
proc sx {x l s} { expr {$x + $s*($l/2. + 0.145)} }
# substrate and well tap strips under a metal1 rail
proc tap {kind x0 x1 y0 y1} {
    set ym [expr {($y0+$y1)/2.}]
    r m1 $x0 $y0 $x1 $y1
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    r $d [expr {$x0+0.3}] [expr {$ym-0.22}] [expr {$x1-0.3}] [expr {$ym+0.22}]
    r li [expr {$x0+0.3}] [expr {$ym-0.2}] [expr {$x1-0.3}] [expr {$ym+0.2}]
    r $c [expr {$x0+0.45}] [expr {$ym-0.085}] [expr {$x1-0.45}] [expr {$ym+0.085}]
    r mcon [expr {$x0+0.45}] [expr {$ym-0.085}] [expr {$x1-0.45}] [expr {$ym+0.085}]
}
# crossing of a mirrored pair at the axis: net a runs at ya right of the axis and yb left of it,
# net b the mirror; a turns in metal2 on the axis, b jumps over it in metal3
proc cross {ya yb} {
    vw m2 0 $ya $yb 0.26
    v2 -0.5 $ya
    v2 0.5 $yb
    hw m3 -0.665 0.665 $ya 0.33
    vw m3 0.5 $ya $yb 0.33
}

# ---- levels (um)
set yr1 2.4;  set yr2 5.9;  set yr3 10.02;  set yr4 14.2;  set yr5 17.32;  set ytop 20.5
set g2 1.15;  set g1 1.75;  set u0 2.8;  set u1 3.4;  set u2 4.0
set hl 8.175; set hb 8.7;  set ha 9.2;  set hp 9.7
set gb 16.5; set ga 16.0; set gp 17.0

# ---- rails: AVSS bottom, AVSS inner (S1, S2), AVDD inner (D1), AVDD top
tap p -22 22 0 0.8
tap p -21.8 21.8 5.05 5.55
tap p -21.8 21.8 13.35 13.85
r m1 -21.8 0 -21.2 13.85
r m1 21.2 0 21.8 13.85
r nwell -9.8 9.52 9.8 13.05
tap n -9.5 9.5 12.35 12.85
r nwell -6.2 16.82 6.2 20.5
r m1 -22 19.7 22 20.5
r nsd -5.8 19.88 5.8 20.32
r li -5.8 19.9 5.8 20.3
r nsc -5.65 20.015 5.65 20.185
r mcon -5.65 20.015 5.65 20.185
foreach s {-1 1} {
    v1 [expr {$s*9.3}] 12.6 v
    v1 [expr {$s*9.3}] 20.1 v
    vw m2 [expr {$s*9.3}] 12.6 20.1 0.26
}

# ---- input pair: D A B B A T T B A A B D, A = XMI2 (INN, DN), B = XMI1 (INP, DP)
# source strips face each other as in a shared-diffusion row
set fing {
    XMI2a -6.5 1 DN XMI1a -5.1 -1 DP XMI1b -3.7 1 DP XMI2b -2.3 -1 DN
    XMI1c  2.3 1 DP XMI2c  3.7 -1 DN XMI2d  5.1 1 DN XMI1d  6.5 -1 DP
}
foreach {name x ss dnet} $fing {
    dev $name nfet $x $yr1 2 0.3 b
    set xs [sx $x 0.3 $ss]
    set xd [sx $x 0.3 [expr {-$ss}]]
    r m1 [expr {$xs-0.13}] [expr {$u0-0.16}] [expr {$xs+0.13}] [expr {$u0+0.16}]
    v1 $xs $u0
    # own-side drain on u2, the other side's on u1
    if {($x < 0) == ($dnet eq "DN")} {set yd $u2} else {set yd $u1}
    r m1 [expr {$xd-0.13}] [expr {$yd-0.16}] [expr {$xd+0.13}] [expr {$yd+0.16}]
    v1 $xd $yd
    # own-side gate on g2, the other side's on g1
    if {($x < 0) == ($dnet eq "DN")} {set yg $g2} else {set yg $g1}
    r m1 [expr {$x-0.145}] [expr {$yg-0.16}] [expr {$x+0.145}] [expr {$yr1-0.16}]
    v1 $x $yg
}
hw m2 -6.335 6.335 $u0 0.26
hw m2 -6.955 -0.315 $u2 0.26
hw m2 -4.965 0.13 $u1 0.26
hw m2 -0.13 6.955 $u2 0.26
hw m2 0.315 4.965 $u1 0.26
cross $u2 $u1
hw m2 -6.66 -0.315 $g2 0.26
hw m2 -5.26 0.13 $g1 0.26
hw m2 -0.13 6.66 $g2 0.26
hw m2 0.315 5.26 $g1 0.26
cross $g2 $g1
# dummies: gate, source and drain on AVSS
foreach x {-7.9 7.9} {
    dev [expr {$x < 0 ? "XDUML" : "XDUMR"}] nfet $x $yr1 2 0.3 t
    r m1 [expr {$x-0.41}] 4.3 [expr {$x+0.41}] 4.79
    r m1 [expr {$x-0.41}] 0.8 [expr {$x-0.18}] 4.4
    r m1 [expr {$x+0.18}] 0.8 [expr {$x+0.41}] 4.4
}
# strobe switch XMT as two mirrored fingers: drain TS inside, source AVSS outside; at L = 0.15 the
# generator puts every other gate contact of an nf = 2 device at the bottom, beside the input lines
foreach s {-1 1} {
    set x [expr {$s*1.1}]
    dev [expr {$s < 0 ? "XMTa" : "XMTb"}] nfet $x $yr1 2 0.15 t
    set xt [sx $x 0.15 [expr {-$s}]]
    r m1 [expr {$xt-0.13}] [expr {$u0-0.16}] [expr {$xt+0.13}] [expr {$u0+0.16}]
    v1 $xt $u0
    vw m1 [sx $x 0.15 $s] 0.8 $yr1 0.23
}
r m1 -1.245 4.56 1.245 4.79
v1 0 4.675 v
# pins INN, INP
r m2 -4.7 0 -4.1 [expr {$g2+0.13}]
r m2 4.1 0 4.7 [expr {$g2+0.13}]

# ---- latch core, columns mirrored: c0 CK driver halves, cr DP/DN reset, c1 cross-coupled pair, c2 X/Y reset
foreach s {-1 1} {
    set sf [expr {$s < 0 ? "a" : "b"}]
    set c0 [expr {$s*0.85}]; set cr [expr {$s*2.3}]; set c1 [expr {$s*3.9}]; set c2 [expr {$s*5.4}]
    # CK driver in mirrored halves (XMB4 0.75/0.15, XMB3 1.5/0.18 each) so that CK leaves on the axis
    dev XMB4$sf nfet $c0 7.15 0.75 0.15 t
    dev XMB3$sf pfet $c0 $yr3 1.5 0.18 b
    vw m1 [sx $c0 0.15 $s] 5.55 7.15 0.23
    vw m1 [sx $c0 0.18 $s] 11.52 12.35 0.23
    vw m1 $c0 8.06 9.815 0.29
    v1 $c0 [expr {$hl+0.075}] v
    # CK tie of the half, clear of the axis where X and Y cross
    set xk [expr {$c0 - $s*0.415}]
    r m1 [expr {$c0-$s*0.105}] 7.67 [expr {$xk-$s*0.13}] 7.9
    r m1 [expr {$c0-$s*0.12}] $yr3 [expr {$xk-$s*0.13}] 10.25
    vw m1 $xk 7.67 10.25 0.26
    v1 $xk $hp v
    # XMN/XMP: source inside, drain outside
    if {$s > 0} {set nn XMN1; set pp XMP1; set r1 XMR1; set r3 XMR3} else {set nn XMN2; set pp XMP2; set r1 XMR2; set r3 XMR4}
    dev $nn nfet $c1 $yr2 2 0.3 t
    dev $pp pfet $c1 $yr3 2 0.3 b
    dev $r3 pfet $cr $yr3 1 0.18 b
    dev $r1 pfet $c2 $yr3 1 0.18 b
    vw m1 $c1 8.06 9.815 0.29
    vw m1 [sx $c1 0.3 [expr {-$s}]] 12.02 12.35 0.23
    vw m1 [sx $cr 0.18 [expr {-$s}]] 11.02 12.35 0.23
    vw m1 [sx $c2 0.18 $s] 11.02 12.35 0.23
    # drain tie X (Y) with its bar to the reset drain
    set xo [expr {$c1 + $s*0.415}]
    r m1 [expr {$c1+$s*0.18}] 7.67 [expr {$c1+$s*0.545}] 7.9
    vw m1 $xo 7.67 10.25 0.26
    r m1 [expr {$c1+$s*0.18}] 10.02 [expr {$c2-$s*0.12}] 10.25
    # source DP (DN): riser from the pair, tie to the reset drain
    set xi [sx $c1 0.3 [expr {-$s}]]
    vw m2 $xi $u2 6.36 0.26
    v1 $xi 6.2 v
    set xq [expr {$c1 - $s*0.415}]
    r m1 [expr {$c1-$s*0.18}] 7.67 [expr {$c1-$s*0.545}] 7.9
    vw m1 $xq 7.67 8.76 0.26
    set xr [expr {$cr + $s*0.415}]
    r m1 [expr {$cr+$s*0.12}] 10.02 [expr {$xr+$s*0.13}] 10.25
    vw m1 $xr 8.5 10.25 0.26
    r m1 [expr {$xr-$s*0.13}] 8.5 [expr {$xq+$s*0.13}] 8.76
    # reset gates on CK
    v1 $cr $hp v
    v1 $c2 $hp v
    v1 $xo $ha v
}
# CK bar between the driver halves, down to the strobe switch
r m1 -0.745 7.15 0.745 7.41
v1 0 7.28
vw m2 0 4.675 7.28 0.26
hw m2 -5.56 5.56 $hp 0.26
# X right on ha, left on hb; Y the mirror
hw m2 -0.13 5.085 $ha 0.26
hw m2 -4.06 0.13 $hb 0.26
hw m2 -5.085 -0.315 $ha 0.26
hw m2 0.315 4.06 $hb 0.26
v1 -3.9 $hb v
v1 3.9 $hb v
cross $ha $hb
v2 4.9 $ha
v2 -4.9 $ha
vw m3 4.9 $ha [expr {$ga+0.45}] 0.3
vw m3 -4.9 $ha [expr {$ga+0.45}] 0.3
# LAT buffer XMB2/XMB1, the one unmatched column: drain LATB inside
set xl 8.6
set xd [expr {$xl-0.415}]
dev XMB2 nfet $xl 7.48 0.42 0.15 t
dev XMB1 pfet $xl $yr3 0.84 0.18 b
vw m1 [sx $xl 0.15 1] 5.55 7.48 0.23
vw m1 [sx $xl 0.18 1] 10.86 12.35 0.23
vw m1 $xl 8.06 9.815 0.29
r m1 [expr {$xl-0.545}] 7.67 [expr {$xl-0.105}] 7.9
r m1 [expr {$xl-0.545}] $yr3 [expr {$xl-0.12}] 10.25
vw m1 $xd 7.67 10.25 0.26
v1 $xd $hl v
# LATB runs to both sides so that X, Y, DP and DN see it alike
hw m2 [expr {-$xd-0.16}] [expr {$xd+0.16}] $hl 0.26
# LAT from the pin, kept apart from the X riser
v1 $xl $hb v
r m2 [expr {$xl-0.16}] $hb [expr {$xl+0.16}] [expr {$hb+0.5}]
v2 $xl [expr {$hb+0.45}]
vw m3 $xl [expr {$hb+0.45}] 19.95 0.3
hw m3 -1.2 [expr {$xl+0.15}] 19.95 0.3
r m2 -0.3 19.6 0.3 $ytop
v2 0 19.95

# ---- output logic: L1 SR gate on Q (QB), L2 SR gate on XB (YB), L3 buffer X to XB (Y to YB)
# SR pull-up length
set l_pu 0.18
# column centres: L1 beside the Q tie, then fixed diffusion gaps
set p1 [expr {1.11 + $l_pu/2.}]
set p2 [expr {$p1 + $l_pu + 1.62}]
set p3 [expr {$p2 + $l_pu/2. + 1.81}]
# n-well out past the buffers
r nwell [expr {-$p3-1.3}] 16.82 [expr {$p3+1.3}] 20.5
foreach s {-1 1} {
    set l1 [expr {$s*$p1}]; set l2 [expr {$s*$p2}]; set l3 [expr {$s*$p3}]
    if {$s > 0} {set n {XMS8 XMS6 XMS7 XMS5 XMX2 XMX1}} else {set n {XMS4 XMS2 XMS3 XMS1 XMX4 XMX3}}
    dev [lindex $n 0] nfet $l1 $yr4 1 0.15 t
    dev [lindex $n 1] pfet $l1 $yr5 2 $l_pu b
    dev [lindex $n 2] nfet $l2 $yr4 1 0.15 t
    dev [lindex $n 3] pfet $l2 $yr5 2 $l_pu b
    dev [lindex $n 4] nfet $l3 14.7 0.5 0.15 t
    dev [lindex $n 5] pfet $l3 $yr5 1 0.18 b
    foreach x [list $l1 $l2 $l3] { vw m1 $x 15.36 17.115 0.29 }
    # AVSS and AVDD sources
    vw m1 [sx $l1 0.15 $s] 13.85 $yr4 0.23
    vw m1 [sx $l2 0.15 $s] 13.85 $yr4 0.23
    vw m1 [sx $l3 0.15 $s] 13.85 14.7 0.23
    vw m1 [sx $l2 $l_pu $s] 19.32 19.7 0.23
    vw m1 [sx $l3 0.18 $s] 18.32 19.7 0.23
    # output drain tie of L1 (Q or QB), fixed under the pin
    set xq [expr {$s*0.785}]
    r m1 [expr {$l1-$s*0.105}] 14.97 [expr {$xq-$s*0.13}] 15.2
    r m1 [expr {[sx $l1 $l_pu [expr {-$s}]]+$s*0.115}] $yr5 [expr {$xq-$s*0.13}] 17.55
    vw m1 $xq 14.97 17.55 0.26
    # L2 n drain to the output
    hw m2 [expr {[sx $l1 0.15 [expr {-$s}]]}] [expr {[sx $l2 0.15 [expr {-$s}]]}] 14.6 0.26
    v1 [sx $l1 0.15 [expr {-$s}]] 14.6
    v1 [sx $l2 0.15 [expr {-$s}]] 14.6
    # series node of the NOR pull-up
    r m1 [sx $l1 $l_pu $s] 18.0 [sx $l2 $l_pu [expr {-$s}]] 18.3
    # buffer drain tie XB (YB) to the L2 gate
    set xb [expr {$l3 - $s*0.485}]
    r m1 [expr {$l3-$s*0.105}] 14.97 [expr {$xb-$s*0.13}] 15.2
    r m1 [expr {$l3-$s*0.12}] $yr5 [expr {$xb-$s*0.13}] 17.55
    vw m1 $xb 14.97 17.55 0.26
    r m1 $l2 16.1 $xb 16.4
    # X (Y) from the core riser at 4.9 onto the buffer gate
    v1 $l3 $ga v
    r m2 [expr {$l3-0.16}] $ga [expr {$l3+0.16}] [expr {$ga+0.5}]
    r m2 [expr {$s*4.9-$s*0.185}] [expr {$ga+0.31}] [expr {$l3+$s*0.16}] [expr {$ga+0.59}]
    v2 [expr {$s*4.9}] [expr {$ga+0.45}]
    # output pin stub down to the drain tie
    r m2 [expr {$xq-0.3}] 16.84 [expr {$xq+0.3}] $ytop
    v1 $xq $gp v
    v1 $xq $ga v
    v1 $l1 $gb v
}
# QB right on ga, left on gb; Q the mirror
hw m2 -0.13 0.945 $ga 0.26
hw m2 [expr {-$p1-0.16}] 0.13 $gb 0.26
hw m2 -0.945 -0.315 $ga 0.26
hw m2 0.315 [expr {$p1+0.16}] $gb 0.26
cross $ga $gb

# ---- labels
proc lab {name layer x y {port 0} {cls ""}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$port > 0} { port make $port; port class $cls }
}
lab AVDD metal1 0 19.8 1 inout
lab AVSS metal1 0 0.7 2 inout
lab INP metal2 4.4 0.3 3 input
lab INN metal2 -4.4 0.3 4 input
lab LAT metal2 0 20.3 5 input
lab Q metal2 -0.785 20.3 6 output
lab QB metal2 0.785 20.3 7 output
lab X metal2 2.0 $ha
lab Y metal2 -2.0 $ha
lab XB metal1 [expr {$p2+0.8}] 16.25
lab YB metal1 [expr {-$p2-0.8}] 16.25
lab DP metal2 5.8 $u2
lab DN metal2 -5.8 $u2
lab CK metal2 0 6.0

# outline; FIXED_BBOX is read in lambda
select top cell
box -22um 0 22um ${ytop}um
units lambda
property FIXED_BBOX [box values]
units default
save hodex_latch
writeall force
