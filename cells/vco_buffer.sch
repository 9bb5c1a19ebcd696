v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vco_buffer} 0 -1120 0 0 0.6 0.6 {}
C {ipin.sym} 0 -1040 0 0 {name=p1 lab=tank_p}
C {ipin.sym} 0 -1010 0 0 {name=p2 lab=tank_n}
C {ipin.sym} 0 -980 0 0 {name=p3 lab=en}
C {opin.sym} 0 -950 0 0 {name=p4 lab=clk_p}
C {opin.sym} 0 -920 0 0 {name=p5 lab=clk_n}
C {iopin.sym} 0 -890 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -860 0 0 {name=p7 lab=vss}
T {ac coupling} 260 -990 0 0 0.3 0.3 {}
T {self-bias} 590 -990 0 0 0.3 0.3 {}
T {first stage} 920 -990 0 0 0.3 0.3 {}
T {enable} 1250 -990 0 0 0.3 0.3 {}
T {slicer} 1580 -990 0 0 0.3 0.3 {}
T {replica footer} 1910 -990 0 0 0.3 0.3 {}
T {drive stage} 2240 -990 0 0 0.3 0.3 {}
T {output stage} 2570 -990 0 0 0.3 0.3 {}
T {clk_p path} 50 -900 0 0 0.3 0.3 {}
T {clk_n path} 50 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -900 0 0 {name=CP model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -930 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 300 -870 0 0 {name=l2 sig_type=std_logic lab=tank_p}
T {183 fF, bottom plate on the tank.
Loads each tank node with about 42
fF and passes 0.83 of the swing} 240 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 630 -900 0 0 {name=RP w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 630 -930 0 0 {name=l3 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 630 -870 0 0 {name=l4 sig_type=std_logic lab=in_p}
T {15.6 kohm across the first stage
holds its input at the stage
threshold. The input settles about
5 ns after en rises} 570 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -900 0 0 {name=MP1P l=0.13u w=13.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -870 0 1 {name=l6 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 940 -900 0 0 {name=l7 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 980 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {9/13.5 um first stage keeps the
duty sigma near 0.3 %. P/N 1.5
puts the threshold at mid-supply} 900 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -680 0 0 {name=MN1P l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -710 0 1 {name=l9 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 980 -650 0 1 {name=l10 sig_type=std_logic lab=foot_p}
C {lab_pin.sym} 940 -680 0 0 {name=l11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 980 -680 0 1 {name=l12 sig_type=std_logic lab=vss}
T {N half of the first stage} 900 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -680 0 0 {name=MFP l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 -710 0 1 {name=l13 sig_type=std_logic lab=foot_p}
C {lab_pin.sym} 1310 -650 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -680 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 1310 -680 0 1 {name=l16 sig_type=std_logic lab=vss}
T {18 um, twice the stage, cuts the
self-bias current while en is low} 1230 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 -900 0 0 {name=MUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -870 0 1 {name=l18 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1270 -900 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 1310 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {small pull-up parks amp high while
en is low, so the chain rests with
clk low} 1230 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -900 0 0 {name=MP2P l=0.13u w=13.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -930 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -870 0 1 {name=l22 sig_type=std_logic lab=slice_p}
C {lab_pin.sym} 1600 -900 0 0 {name=l23 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1640 -900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {copy of the first stage with its
footer tied on, so it slices amp
at the mean that the self-bias
sets, at every corner} 1560 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -680 0 0 {name=MN2P l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -710 0 1 {name=l25 sig_type=std_logic lab=slice_p}
C {lab_pin.sym} 1640 -650 0 1 {name=l26 sig_type=std_logic lab=replica_p}
C {lab_pin.sym} 1600 -680 0 0 {name=l27 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1640 -680 0 1 {name=l28 sig_type=std_logic lab=vss}
T {N half of the slicer} 1560 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -680 0 0 {name=MGP l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -710 0 1 {name=l29 sig_type=std_logic lab=replica_p}
C {lab_pin.sym} 1970 -650 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 -680 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 -680 0 1 {name=l32 sig_type=std_logic lab=vss}
T {copy of the en footer, gate tied
high} 1890 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -900 0 0 {name=MP3P l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -930 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -870 0 1 {name=l34 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2260 -900 0 0 {name=l35 sig_type=std_logic lab=slice_p}
C {lab_pin.sym} 2300 -900 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {6/12 um, P/N 2 for equal rise and
fall} 2220 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -680 0 0 {name=MN3P l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -710 0 1 {name=l37 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2300 -650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -680 0 0 {name=l39 sig_type=std_logic lab=slice_p}
C {lab_pin.sym} 2300 -680 0 1 {name=l40 sig_type=std_logic lab=vss}
T {N half of the drive stage} 2220 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 -900 0 0 {name=MP4P l=0.13u w=7.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2630 -930 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 -870 0 1 {name=l42 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2590 -900 0 0 {name=l43 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2630 -900 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4/7.5 um drives 10 fF of wire and
the divider clock input. P/N 1.9
centres duty over the corners} 2550 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 -680 0 0 {name=MN4P l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 -710 0 1 {name=l45 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2630 -650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 -680 0 0 {name=l47 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2630 -680 0 1 {name=l48 sig_type=std_logic lab=vss}
T {N half of the output stage} 2550 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CN model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l49 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 300 -370 0 0 {name=l50 sig_type=std_logic lab=tank_n}
T {mirror of CP} 240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 630 -400 0 0 {name=RN w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 630 -430 0 0 {name=l51 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 630 -370 0 0 {name=l52 sig_type=std_logic lab=in_n}
T {mirror of RP} 570 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MP1N l=0.13u w=13.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -370 0 1 {name=l54 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 940 -400 0 0 {name=l55 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 980 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {mirror of MP1P} 900 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -180 0 0 {name=MN1N l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l57 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 980 -150 0 1 {name=l58 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 940 -180 0 0 {name=l59 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 980 -180 0 1 {name=l60 sig_type=std_logic lab=vss}
T {mirror of MN1P} 900 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -180 0 0 {name=MFN l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 -210 0 1 {name=l61 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 1310 -150 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -180 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 1310 -180 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirror of MFP} 1230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 -400 0 0 {name=MUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1310 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 -370 0 1 {name=l66 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1270 -400 0 0 {name=l67 sig_type=std_logic lab=en}
C {lab_pin.sym} 1310 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {mirror of MUP} 1230 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -400 0 0 {name=MP2N l=0.13u w=13.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -430 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -370 0 1 {name=l70 sig_type=std_logic lab=slice_n}
C {lab_pin.sym} 1600 -400 0 0 {name=l71 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1640 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {mirror of MP2P} 1560 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -180 0 0 {name=MN2N l=0.13u w=9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -210 0 1 {name=l73 sig_type=std_logic lab=slice_n}
C {lab_pin.sym} 1640 -150 0 1 {name=l74 sig_type=std_logic lab=replica_n}
C {lab_pin.sym} 1600 -180 0 0 {name=l75 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1640 -180 0 1 {name=l76 sig_type=std_logic lab=vss}
T {mirror of MN2P} 1560 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -180 0 0 {name=MGN l=0.13u w=18u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -210 0 1 {name=l77 sig_type=std_logic lab=replica_n}
C {lab_pin.sym} 1970 -150 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 -180 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 -180 0 1 {name=l80 sig_type=std_logic lab=vss}
T {mirror of MGP} 1890 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -400 0 0 {name=MP3N l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -370 0 1 {name=l82 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2260 -400 0 0 {name=l83 sig_type=std_logic lab=slice_n}
C {lab_pin.sym} 2300 -400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {mirror of MP3P} 2220 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -180 0 0 {name=MN3N l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -210 0 1 {name=l85 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2300 -150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -180 0 0 {name=l87 sig_type=std_logic lab=slice_n}
C {lab_pin.sym} 2300 -180 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror of MN3P} 2220 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 -400 0 0 {name=MP4N l=0.13u w=7.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2630 -430 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 -370 0 1 {name=l90 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2590 -400 0 0 {name=l91 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2630 -400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {mirror of MP4P} 2550 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 -180 0 0 {name=MN4N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 -210 0 1 {name=l93 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2630 -150 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 -180 0 0 {name=l95 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2630 -180 0 1 {name=l96 sig_type=std_logic lab=vss}
T {mirror of MN4P} 2550 -135 0 0 0.2 0.2 {}
T {gated latch} 2240 70 0 0 0.3 0.3 {}
T {en inverter} 920 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 160 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 190 0 1 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 940 160 0 0 {name=l99 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 160 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {minimum en inverter for the latch
header} 900 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 336 0 0 {name=MEN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 306 0 1 {name=l101 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 366 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 336 0 0 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 336 0 1 {name=l104 sig_type=std_logic lab=vss}
T {N half of the en inverter} 900 381 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 160 0 0 {name=MLH l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 190 0 1 {name=l106 sig_type=std_logic lab=latch_top}
C {lab_pin.sym} 2260 160 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2300 160 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {en header, twice a latch device} 2220 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 688 0 0 {name=MLF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 658 0 1 {name=l109 sig_type=std_logic lab=latch_bottom}
C {lab_pin.sym} 2300 718 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 688 0 0 {name=l111 sig_type=std_logic lab=en}
C {lab_pin.sym} 2300 688 0 1 {name=l112 sig_type=std_logic lab=vss}
T {en footer. The latch is off while
en is low, so the parked outputs
never fight it} 2220 733 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 336 0 0 {name=MLPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 306 0 1 {name=l113 sig_type=std_logic lab=latch_top}
C {lab_pin.sym} 2300 366 0 1 {name=l114 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2260 336 0 0 {name=l115 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2300 336 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {0.6/1.2 um, a tenth of the drive
stage, holds drive_p and drive_n
complementary without slowing them} 2220 381 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 512 0 0 {name=MLNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 482 0 1 {name=l117 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2300 542 0 1 {name=l118 sig_type=std_logic lab=latch_bottom}
C {lab_pin.sym} 2260 512 0 0 {name=l119 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2300 512 0 1 {name=l120 sig_type=std_logic lab=vss}
T {latch device} 2220 557 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 336 0 0 {name=MLPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2630 306 0 1 {name=l121 sig_type=std_logic lab=latch_top}
C {lab_pin.sym} 2630 366 0 1 {name=l122 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2590 336 0 0 {name=l123 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2630 336 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {mirror of MLPA} 2550 381 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 512 0 0 {name=MLNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 482 0 1 {name=l125 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 2630 542 0 1 {name=l126 sig_type=std_logic lab=latch_bottom}
C {lab_pin.sym} 2590 512 0 0 {name=l127 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 2630 512 0 1 {name=l128 sig_type=std_logic lab=vss}
T {mirror of MLNA} 2550 557 0 0 0.2 0.2 {}
