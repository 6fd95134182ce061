v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=AVDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=AVSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREFP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREFN dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=out}
T {AVDD} -75 -67 0 0 0.2 0.2 {}
T {AVSS} -75 53 0 0 0.2 0.2 {}
T {VREFP} -75 -27 0 0 0.2 0.2 {}
T {VREFN} -75 13 0 0 0.2 0.2 {}
T {PD} -75 33 0 0 0.2 0.2 {}
T {VCM} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
