v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -260 100 -260 {}
L 4 100 -260 100 260 {}
L 4 100 260 -100 260 {}
L 4 -100 260 -100 -260 {}
L 4 -120 -240 -100 -240 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -240 120 -240 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
L 4 -120 200 -100 200 {}
L 4 -120 220 -100 220 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=AVDD dir=inout}
B 5 -122.5 -202.5 -117.5 -197.5 {name=AVSS dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VIN dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VREFP dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VREFN dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VCM dir=inout}
B 5 117.5 -242.5 122.5 -237.5 {name=TOP dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRK dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TOPEN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D9 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D8 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=D7 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=D6 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=D5 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=D4 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=D3 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=D2 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=D1 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=D0 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=DUM dir=in}
T {AVDD} -95 -247 0 0 0.2 0.2 {}
T {AVSS} -95 -207 0 0 0.2 0.2 {}
T {VIN} -95 -167 0 0 0.2 0.2 {}
T {VREFP} -95 -127 0 0 0.2 0.2 {}
T {VREFN} -95 -87 0 0 0.2 0.2 {}
T {VCM} -95 -47 0 0 0.2 0.2 {}
T {TOP} 95 -247 0 1 0.2 0.2 {}
T {TRK} -95 -7 0 0 0.15 0.15 {}
T {TOPEN} -95 13 0 0 0.15 0.15 {}
T {D9} -95 33 0 0 0.15 0.15 {}
T {D8} -95 53 0 0 0.15 0.15 {}
T {D7} -95 73 0 0 0.15 0.15 {}
T {D6} -95 93 0 0 0.15 0.15 {}
T {D5} -95 113 0 0 0.15 0.15 {}
T {D4} -95 133 0 0 0.15 0.15 {}
T {D3} -95 153 0 0 0.15 0.15 {}
T {D2} -95 173 0 0 0.15 0.15 {}
T {D1} -95 193 0 0 0.15 0.15 {}
T {D0} -95 213 0 0 0.15 0.15 {}
T {DUM} -95 233 0 0 0.15 0.15 {}
T {@symname} 0 -280 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 265 0 0 0.2 0.2 {hcenter=true}
