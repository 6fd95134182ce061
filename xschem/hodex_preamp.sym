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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=AVSS dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=FB dir=in}
T {AVDD} 4 -76 0 0 0.15 0.15 {}
T {AVSS} 4 64 0 0 0.15 0.15 {}
T {VBN} -76 54 0 0 0.15 0.15 {}
T {INP} -76 -46 0 0 0.15 0.15 {}
T {INN} -76 -6 0 0 0.15 0.15 {}
T {FB} -76 34 0 0 0.15 0.15 {}
T {OUTP} 76 -46 0 1 0.15 0.15 {}
T {OUTN} 76 -6 0 1 0.15 0.15 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} 84 -100 0 0 0.2 0.2 {}
