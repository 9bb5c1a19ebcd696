v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 120 90 -120 90 {}
L 4 -120 90 -120 -90 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=tank_p dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=tank_n dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=clk_p dir=out}
B 5 137.5 17.5 142.5 22.5 {name=clk_n dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {tank_p} -115 -47 0 0 0.2 0.2 {}
T {tank_n} -115 -7 0 0 0.2 0.2 {}
T {en} -115 33 0 0 0.2 0.2 {}
T {clk_p} 115 -27 0 1 0.2 0.2 {}
T {clk_n} 115 13 0 1 0.2 0.2 {}
T {vdd} 5 -87 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} 125 -110 0 0 0.2 0.2 {}
