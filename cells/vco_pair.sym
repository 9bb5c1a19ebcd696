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
L 4 -100 120 100 120 {}
L 4 -100 0 -100 120 {}
L 4 100 0 100 120 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tank_p dir=inout}
L 4 -120 40 -100 40 {}
T {tank_p} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=tank_n dir=inout}
L 4 -120 80 -100 80 {}
T {tank_n} -95 74 0 0 0.2 0.2 {}
B 5 37.5 -22.5 42.5 -17.5 {name=top dir=inout}
L 4 40 -20 40 0 {}
T {top} 44 4 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 4 96 0 0 0.2 0.2 {}
T {@symname} -60 150 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
