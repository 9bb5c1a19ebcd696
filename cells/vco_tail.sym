v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 0 140 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=inout sim_pinnumber=1}
B 5 -142.5 -22.5 -137.5 -17.5 {name=en dir=in sim_pinnumber=2}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim1 dir=in sim_pinnumber=3}
B 5 -142.5 17.5 -137.5 22.5 {name=trim0 dir=in sim_pinnumber=4}
B 5 137.5 -2.5 142.5 2.5 {name=top dir=inout sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=7}
T {iref} -115 -46 0 0 0.15 0.15 {}
T {en} -115 -26 0 0 0.15 0.15 {}
T {trim1} -115 -6 0 0 0.15 0.15 {}
T {trim0} -115 14 0 0 0.15 0.15 {}
T {top} 115 -6 0 1 0.15 0.15 {}
T {vdd} 5 -56 0 0 0.15 0.15 {}
T {vss} 5 44 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 125 -80 0 0 0.2 0.2 {}
