# hodex_comparator: three preamplifier stages and the latch stacked on one mirror axis
set here [file dirname [file normalize [info script]]]
source $here/hodex_preamp.tcl
source $here/hodex_latch.tcl

load hodex_comparator
drc off
box -30um -10um 30um 170um
select area
delete
erase *
box 0 0 0 0

# the top cell's own helpers: Tcl procs are global, and the latch script sourced above redefines r and
# v1 with its own pads, so the ones this script draws with are set here again
proc r {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc mr {layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    r $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }
proc place {cell inst x y {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $inst
}
proc port_label {name idx class layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
    port class $class
}

# stages; every other one flipped, so each output lands on the next input above it
set hp 40.5
set hl 20.5
set gap 1.0
set gapl 2.0
set y2 [expr {$hp + $gap}]
set y3 [expr {2*($hp + $gap)}]
set y4 [expr {$y3 + $hp + $gapl}]
set ytop [expr {$y4 + $hl}]
place hodex_preamp x1 0 0
place hodex_preamp x2 0 $y2 h
place hodex_preamp x3 0 $y3
place hodex_latch x4 0 $y4

# stage to stage across the gaps; O3P and O3N turn in to the latch inputs as a mirrored pair
mr m2 15.7 $hp 16.3 $y2
mr m2 15.7 [expr {$y2 + $hp}] 16.3 $y3
set yj [expr {$y3 + $hp + $gapl/2.}]
mr m2 15.7 [expr {$y3 + $hp}] 16.3 [expr {$yj + 0.3}]
mr m2 4.1 [expr {$yj - 0.3}] 16.3 [expr {$yj + 0.3}]
mr m2 4.1 [expr {$yj - 0.3}] 4.7 $y4

# bias and switch bus on metal4 down the axis: FB3, the last to open, on the axis itself, so that
# its step reaches both gates of every stage equally; all four lines run the same length
set ybus [expr {$y3 + 33.2}]
foreach {x} {-1.6 -0.8 0 0.8} { r m4 [expr {$x-0.15}] 0 [expr {$x+0.15}] $ybus }
foreach y0 [list 0 $y2 $y3] { v3 -1.6 [expr {$y0 + 1.88}] }
v3 -0.8 32.95
v3 0.8 [expr {$y2 + 32.95}]
v3 0 [expr {$y3 + 32.95}]

# supply straps at both edges, tied to every rail
mr m2 21.4 0 22.0 $ytop
mr m2 20.5 0 21.1 $ytop
foreach y0 [list 0 $y2 $y3] {
    foreach dy {0.3 0.7} {
        v1 -21.7 [expr {$y0 + $dy}]
        v1 21.7 [expr {$y0 + $dy}]
        v1 -20.8 [expr {$y0 + $hp - $dy}]
        v1 20.8 [expr {$y0 + $hp - $dy}]
    }
}
v1 -21.7 [expr {$y4 + 0.4}]
v1 21.7 [expr {$y4 + 0.4}]
v1 -20.8 [expr {$ytop - 0.4}]
v1 20.8 [expr {$ytop - 0.4}]

# ports, schematic order
port_label AVDD 1 inout m2 -21.1 [expr {$ytop - 1.0}] -20.5 $ytop
port_label AVSS 2 inout m2 -22.0 0 -21.4 1.0
port_label VBN 3 input m4 -1.75 0 -1.45 0.6
port_label INP 4 input m2 -16.3 0 -15.7 0.6
port_label INN 5 input m2 15.7 0 16.3 0.6
port_label FB1 6 input m4 -0.95 0 -0.65 0.6
port_label FB2 7 input m4 0.65 0 0.95 0.6
port_label FB3 8 input m4 -0.15 0 0.15 0.6
port_label LAT 9 input m2 -0.3 [expr {$ytop - 0.6}] 0.3 $ytop
port_label Q 10 output m2 -1.085 [expr {$ytop - 0.6}] -0.485 $ytop
port_label QB 11 output m2 0.485 [expr {$ytop - 0.6}] 1.085 $ytop

select clear
box -22um 0um 22um [format %.3fum $ytop]
units lambda
property FIXED_BBOX [box values]
units default
writeall force hodex_comparator
gds write hodex_comparator
quit -noprompt
