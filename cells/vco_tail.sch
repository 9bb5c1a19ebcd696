v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO tail current source} -560 -300 0 0 0.6 0.6 {}
T {Ports} -560 -140 0 0 0.4 0.4 {}
C {iopin.sym} -480 -80 0 0 {name=p1 lab=iref}
C {ipin.sym} -480 -40 0 0 {name=p2 lab=en}
C {ipin.sym} -480 0 0 0 {name=p3 lab=trim1}
C {ipin.sym} -480 40 0 0 {name=p4 lab=trim0}
C {iopin.sym} -480 80 0 0 {name=p5 lab=top}
C {iopin.sym} -480 120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -480 160 0 0 {name=p7 lab=vss}
T {Reference mirror} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {L 4u: high output resistance, so the mirror current and the tail follow vdd
less (supply pushing). W/L 10 keeps the pin at 0.34 to 0.45 V} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mmirror l=4u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=bias_diode}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 copies of the 40u/4u reference, 1 mA. The diode then settles the filter
in 0.1 us after power-up and restores a re-enable kick within 40 ns} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mdiode l=1u w=1600u ng=160 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=bias_diode}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=bias_diode}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Same 10u fingers and L as the tail. 160 fingers against 74 a unit
at 20 times the old 8 keep the old current density and tail ratio} 200 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=Mbypass l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l13 sig_type=std_logic lab=bias_diode}
C {lab_pin.sym} -20 620 0 0 {name=l14 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 650 0 1 {name=l15 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 20 620 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Shorts the filter R. 40u keeps Ron near 1/gm of the diode (about 0.1 kohm),
at the cost of a 0.2 mV step through its overlap when it opens} 200 600 0 0 0.2 0.2 {}
T {Noise filter} 940 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rfilter1 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=bias_diode}
C {lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=filter1}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=Rfilter2 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l19 sig_type=std_logic lab=filter1}
C {lab_pin.sym} 1000 130 0 0 {name=l20 sig_type=std_logic lab=filter2}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rfilter3 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l21 sig_type=std_logic lab=filter2}
C {lab_pin.sym} 1000 230 0 0 {name=l22 sig_type=std_logic lab=filter3}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rfilter4 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l23 sig_type=std_logic lab=filter3}
C {lab_pin.sym} 1000 330 0 0 {name=l24 sig_type=std_logic lab=filter4}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rfilter5 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l25 sig_type=std_logic lab=filter4}
C {lab_pin.sym} 1000 430 0 0 {name=l26 sig_type=std_logic lab=filter5}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=Rfilter6 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l27 sig_type=std_logic lab=filter5}
C {lab_pin.sym} 1000 530 0 0 {name=l28 sig_type=std_logic lab=filter6}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=Rfilter7 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l29 sig_type=std_logic lab=filter6}
C {lab_pin.sym} 1000 630 0 0 {name=l30 sig_type=std_logic lab=filter7}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=Rfilter8 w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l31 sig_type=std_logic lab=filter7}
C {lab_pin.sym} 1000 730 0 0 {name=l32 sig_type=std_logic lab=bias_filtered}
T {Eight 500 kohm rppd bars in series, 4.0 Mohm.
With the 64 pF below, R*C^2 = 1.6e-14 nominal and 1.2e-14 at bcs
(floor 1e-14). Bars stay straight (b=0)} 1200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 860 0 0 {name=Cfilter1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 830 0 0 {name=l33 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 890 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 960 0 0 {name=Cfilter2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l35 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 990 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1060 0 0 {name=Cfilter3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l37 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1090 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1160 0 0 {name=Cfilter4 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 0 {name=l39 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1190 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1260 0 0 {name=Cfilter5 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 0 {name=l41 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1290 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1360 0 0 {name=Cfilter6 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1330 0 0 {name=l43 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1390 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1460 0 0 {name=Cfilter7 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1430 0 0 {name=l45 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1490 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1560 0 0 {name=Cfilter8 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 0 {name=l47 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 1000 1590 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {Eight 73u x 73u MIM units, 8.0 pF each (under the 5625 um2 unit limit), 64 pF.
Bottom plate on vdd, so the bias follows the tail source} 1200 860 0 0 0.2 0.2 {}
T {Tail and trim segments} 2140 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=Mtail l=1u w=4440u ng=444 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l49 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 2180 0 0 0 {name=l50 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 2220 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Base segment. Thick oxide because a thin-oxide tail this size draws 4 to 9 nA
of gate current at ff_hot, 17 to 37 mV across the filter R. W/L puts Vdsat at 0.165 V (ss_cold)
with the noise mostly thermal. L 1u at twice the width keeps Vdsat and halves the output
conductance, which halves the supply pushing. 6 units of 74 x 10u} 2400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=Mseg0 l=1u w=740u ng=74 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l53 sig_type=std_logic lab=seg0_drain}
C {lab_pin.sym} 2180 200 0 0 {name=l54 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 2220 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {One unit of 74 x 10u, on with trim0 (+0.125)} 2400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 400 0 0 {name=Mseg1 l=1u w=1480u ng=148 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l57 sig_type=std_logic lab=seg1_drain}
C {lab_pin.sym} 2180 400 0 0 {name=l58 sig_type=std_logic lab=bias_filtered}
C {lab_pin.sym} 2220 370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Two units, on with trim1 (+0.25)} 2400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 620 0 0 {name=Menable l=0.13u w=1100u ng=110 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 650 0 1 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 2180 620 0 0 {name=l62 sig_type=std_logic lab=switch_gate}
C {lab_pin.sym} 2220 590 0 1 {name=l63 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 2220 620 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Enable switch on the drain side. 1100u gives 15 mV V_SD at 3.94 mA (ss_cold)} 2400 600 0 0 0.2 0.2 {}
T {Segment drain switches} 2140 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=Mswitch0 l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l65 sig_type=std_logic lab=seg0_drain}
C {lab_pin.sym} 2180 900 0 0 {name=l66 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 2220 930 0 1 {name=l67 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 2220 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {Switches the segment in its drain path, so no switch sits on the filtered gate and
leaks into the filter R. 200u drops 10 mV at 0.5 mA (ss_cold)} 2400 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=Mswitch1 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l73 sig_type=std_logic lab=seg1_drain}
C {lab_pin.sym} 2180 1100 0 0 {name=l74 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 2220 1130 0 1 {name=l75 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 2220 1100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {Twice Mswitch0 for the two-unit segment} 2400 1080 0 0 0.2 0.2 {}
T {Trim buffers} 3640 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=Mtrim0ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 30 0 1 {name=l81 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 3680 0 0 0 {name=l82 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3720 -30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=Mtrim0an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=l85 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 3680 100 0 0 {name=l86 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3720 130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Static pins, so a small inverter may drive the switch gate} 3900 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 440 0 0 {name=Mtrim1ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 1 {name=l97 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 3680 440 0 0 {name=l98 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3720 410 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 440 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 540 0 0 {name=Mtrim1an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 510 0 1 {name=l101 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 3680 540 0 0 {name=l102 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3720 570 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 540 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Enable logic} 4440 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=Mlogic1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 30 0 1 {name=l113 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4480 0 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 4520 -30 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=Mlogic1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l117 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4480 100 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 4520 130 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 100 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Small load on the pin} 4700 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 220 0 0 {name=Mlogic2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 250 0 1 {name=l121 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 4480 220 0 0 {name=l122 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4520 190 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 220 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 320 0 0 {name=Mlogic2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l125 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 4480 320 0 0 {name=l126 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4520 350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 320 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 440 0 0 {name=Mlogic3p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 470 0 1 {name=l129 sig_type=std_logic lab=switch_gate}
C {lab_pin.sym} 4480 440 0 0 {name=l130 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 4520 410 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 440 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 540 0 0 {name=Mlogic3n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 510 0 1 {name=l133 sig_type=std_logic lab=switch_gate}
C {lab_pin.sym} 4480 540 0 0 {name=l134 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 4520 570 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 540 0 1 {name=l136 sig_type=std_logic lab=vss}
T {Swings the enable gate in about 1 ns (ss_cold)} 4700 470 0 0 0.2 0.2 {}
T {Bypass delay} 4440 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 780 0 0 {name=Mcharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 810 0 1 {name=l137 sig_type=std_logic lab=delay_charge}
C {lab_pin.sym} 4480 780 0 0 {name=l138 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4520 750 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 780 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {Charges the delay node through Rdelay after en rises} 4700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4520 940 0 0 {name=Rdelay w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4520 910 0 0 {name=l141 sig_type=std_logic lab=delay_charge}
C {lab_pin.sym} 4520 970 0 0 {name=l142 sig_type=std_logic lab=delay_node}
T {Same 500 kohm bar as the filter. With 3.0 pF, 1.5 us time constant,
so the first inverter trips 0.9 to 1.3 us after en rises} 4720 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1100 0 0 {name=Mdischarge l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1070 0 1 {name=l143 sig_type=std_logic lab=delay_node}
C {lab_pin.sym} 4480 1100 0 0 {name=l144 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 4520 1130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1100 0 1 {name=l146 sig_type=std_logic lab=vss}
T {Empties the delay node at once when en falls, so the bypass closes within ns} 4700 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4520 1260 0 0 {name=Cdelay model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4520 1230 0 0 {name=l147 sig_type=std_logic lab=delay_node}
C {lab_pin.sym} 4520 1290 0 0 {name=l148 sig_type=std_logic lab=vss}
T {45u x 45u MIM, 3.0 pF} 4720 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1400 0 0 {name=Mdelay1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1430 0 1 {name=l149 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 4480 1400 0 0 {name=l150 sig_type=std_logic lab=delay_node}
C {lab_pin.sym} 4520 1370 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 1400 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1500 0 0 {name=Mdelay1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1470 0 1 {name=l153 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 4480 1500 0 0 {name=l154 sig_type=std_logic lab=delay_node}
C {lab_pin.sym} 4520 1530 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1500 0 1 {name=l156 sig_type=std_logic lab=vss}
T {Three stages square up the slow ramp} 4700 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1620 0 0 {name=Mdelay2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1650 0 1 {name=l157 sig_type=std_logic lab=delay_buf}
C {lab_pin.sym} 4480 1620 0 0 {name=l158 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 4520 1590 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 1620 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1720 0 0 {name=Mdelay2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1690 0 1 {name=l161 sig_type=std_logic lab=delay_buf}
C {lab_pin.sym} 4480 1720 0 0 {name=l162 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 4520 1750 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1720 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1840 0 0 {name=Mdelay3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1870 0 1 {name=l165 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 4480 1840 0 0 {name=l166 sig_type=std_logic lab=delay_buf}
C {lab_pin.sym} 4520 1810 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 1840 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1940 0 0 {name=Mdelay3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1910 0 1 {name=l169 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 4480 1940 0 0 {name=l170 sig_type=std_logic lab=delay_buf}
C {lab_pin.sym} 4520 1970 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1940 0 1 {name=l172 sig_type=std_logic lab=vss}
T {High while en is low and about 1 us after it rises} 4700 1870 0 0 0.2 0.2 {}
