v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO cross-coupled pair} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=top}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=448u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=tank_p}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=top}
T {448u: gm equal to the NMOS at the tail current;
PMOS well on top saves about 20 mV of body effect} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 l=0.13u w=448u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l5 lab=top}
C {lab_pin.sym} 380 -150 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 420 -120 0 0 {name=l7 lab=tank_n}
C {lab_pin.sym} 420 -150 0 0 {name=l8 lab=top}
T {mirror of MP1} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l9 lab=tank_p}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=tank_n}
C {lab_pin.sym} 20 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=vss}
T {192u at minimum length: twice the first cut, so the tail keeps
its saturation margin in oscillation at ss_cold; narrower lowers KI (sizing sweep)} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MN2 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l13 lab=tank_n}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=tank_p}
C {lab_pin.sym} 420 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l16 lab=vss}
T {mirror of MN1} 460 100 0 0 0.2 0.2 {}
