v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=AVDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=AVSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
T {AVDD} -75 -47 0 0 0.2 0.2 {}
T {AVSS} -75 33 0 0 0.2 0.2 {}
T {PD} -75 -7 0 0 0.2 0.2 {}
T {VBN} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
