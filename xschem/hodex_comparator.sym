v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=AVSS dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VBN dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=FB1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=FB2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=FB3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=LAT dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=Q dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=QB dir=out}
T {AVDD} 4 -116 0 0 0.15 0.15 {}
T {AVSS} 4 104 0 0 0.15 0.15 {}
T {VBN} -96 94 0 0 0.15 0.15 {}
T {INP} -96 -86 0 0 0.15 0.15 {}
T {INN} -96 -46 0 0 0.15 0.15 {}
T {FB1} -96 -6 0 0 0.15 0.15 {}
T {FB2} -96 14 0 0 0.15 0.15 {}
T {FB3} -96 34 0 0 0.15 0.15 {}
T {LAT} -96 54 0 0 0.15 0.15 {}
T {Q} 96 -46 0 1 0.15 0.15 {}
T {QB} 96 -6 0 1 0.15 0.15 {}
T {@symname} -60 -140 0 0 0.2 0.2 {}
T {@name} 104 -140 0 0 0.2 0.2 {}
