v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 -100 240 100 240 {}
L 4 -100 0 -100 240 {}
L 4 100 0 100 240 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tank_p dir=inout}
L 4 -120 40 -100 40 {}
T {tank_p} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=tank_n dir=inout}
L 4 -120 80 -100 80 {}
T {tank_n} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=band2 dir=inout}
L 4 -120 120 -100 120 {}
T {band2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=band1 dir=inout}
L 4 -120 160 -100 160 {}
T {band1} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=band0 dir=inout}
L 4 -120 200 -100 200 {}
T {band0} -95 194 0 0 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vdd dir=inout}
L 4 -40 -20 -40 0 {}
T {vdd} -36 4 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 240 0 260 {}
T {vss} 4 216 0 0 0.2 0.2 {}
T {@symname} -60 270 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
