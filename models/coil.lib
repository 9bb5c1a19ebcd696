* Lumped tank coil
* 0.806 nH differential, Q = 10 at 2.5 GHz from a series resistance (Q rises
* with frequency), 20 fF of winding capacitance to vss at each end. The kit has
* no inductor model, so the same lumped coil serves every view of the VCO.
.subckt coil a b vss
.param inductance=0.806n quality=10 fq=2.5e9
L1 a mid {inductance}
R1 mid b {2*3.14159265*fq*inductance/quality}
C1 a vss 20f
C2 b vss 20f
.ends coil
