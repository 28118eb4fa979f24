v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=cal_en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=lp_mode}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=boost0}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=boost1}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=offset0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=offset1}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=offset2}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=offset3}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=offset4}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 50 uA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2
l=0.5u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail, 1 mA, split so the\ndc current avoids the degeneration} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3
l=0.5u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {same as M2} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {100 uA to the nmos diode} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5
l=0.5u
w=9.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=nbias_low}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {sink reference, 1 % narrow so that\nthe nbias half matches tail and dac at tt} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M23
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=nbias_low}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {copies the fold voltage onto M5\nso the sink ratio holds in lp_mode} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M6
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 330 0 0 {name=l25 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 480 300 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {25 uA for the cascode bias} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R1
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 270 0 0 {name=l29 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 1000 330 0 0 {name=l30 sig_type=std_logic lab=casc_diode}
T {holds the fold nodes near 0.4 V\nso the sinks stay saturated} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 0 {name=l31 sig_type=std_logic lab=casc_diode}
C {lab_pin.sym} 1480 300 0 0 {name=l32 sig_type=std_logic lab=casc_diode}
C {lab_pin.sym} 1520 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {same density as M12, M13} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M8
l=0.13u
w=110u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 330 0 0 {name=l35 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1980 300 0 0 {name=l36 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 270 0 0 {name=l37 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 2020 300 0 0 {name=l38 sig_type=std_logic lab=src_p}
T {pair near gm/id 10, short\nfor low input capacitance, ten fingers\nso the layout splits it into two halves} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9
l=0.13u
w=110u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=src_n}
T {same as M8} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C1
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 0 {name=l43 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 500 630 0 0 {name=l44 sig_type=std_logic lab=src_n}
T {0.8 pF, zero near 200 MHz at code 3} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R2
w=2e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 570 0 0 {name=l45 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 1000 630 0 0 {name=l46 sig_type=std_logic lab=deg_a}
T {degeneration at code 0,\nabout 8 dB of boost} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R3
w=2e-6
l=1.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 570 0 0 {name=l47 sig_type=std_logic lab=deg_a}
C {lab_pin.sym} 1500 630 0 0 {name=l48 sig_type=std_logic lab=deg_b}
T {added by boost0} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M10
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 630 0 0 {name=l49 sig_type=std_logic lab=deg_b}
C {lab_pin.sym} 1980 600 0 0 {name=l50 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 2020 570 0 0 {name=l51 sig_type=std_logic lab=deg_a}
C {lab_pin.sym} 2020 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {shorts R3 while boost0 is low} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R4
w=2e-6
l=2.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 870 0 0 {name=l53 sig_type=std_logic lab=deg_b}
C {lab_pin.sym} 0 930 0 0 {name=l54 sig_type=std_logic lab=deg_c}
T {added by boost1} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M11
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 930 0 0 {name=l55 sig_type=std_logic lab=deg_c}
C {lab_pin.sym} 480 900 0 0 {name=l56 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 520 870 0 0 {name=l57 sig_type=std_logic lab=deg_b}
C {lab_pin.sym} 520 900 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {shorts R4 while boost1 is low} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R5
w=2e-6
l=3.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 870 0 0 {name=l59 sig_type=std_logic lab=deg_c}
C {lab_pin.sym} 1000 930 0 0 {name=l60 sig_type=std_logic lab=src_n}
T {second copy of R2, doubles\nthe code 0 value in lp_mode} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M14
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 930 0 0 {name=l61 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 1480 900 0 0 {name=l62 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1520 870 0 0 {name=l63 sig_type=std_logic lab=deg_c}
C {lab_pin.sym} 1520 900 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {shorts R5 while lp_mode is low} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3300 0 0 {name=M24
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3330 0 0 {name=l213 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 1480 3300 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3270 0 0 {name=l215 sig_type=std_logic lab=deg_a}
C {lab_pin.sym} 1520 3300 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {always off, the copy of M14 across R2\nthat gives src_p the junction and wiring load\nof src_n} 1560 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M12
l=0.13u
w=44u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 900 0 0 {name=l66 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 2020 930 0 0 {name=l67 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2020 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {small cascode keeps the fold pole high} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M13
l=0.13u
w=44u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 20 1230 0 0 {name=l71 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 20 1200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {same as M12} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M15
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1170 0 0 {name=l73 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 480 1200 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 1230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sink half on the tail bias, ten fingers\nfor the tail and the mean dac current} 560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M16
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 0 {name=l77 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 980 1200 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {same as M15} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R6
w=8e-6
l=11.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1170 0 0 {name=l81 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1500 1230 0 0 {name=l82 sig_type=std_logic lab=outp}
T {load, 0.4 V drop for 0.8 V cm} 1560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R7
w=8e-6
l=11.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 1170 0 0 {name=l83 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 2000 1230 0 0 {name=l84 sig_type=std_logic lab=outn}
T {same as R6} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R8
w=8e-6
l=11.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1470 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=l86 sig_type=std_logic lab=load_p}
T {doubles the load in lp_mode so that\ncm, gain and dac step hold at half current} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=R9
w=8e-6
l=11.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1470 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1530 0 0 {name=l88 sig_type=std_logic lab=load_n}
T {same as R8} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M17
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1530 0 0 {name=l89 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 980 1500 0 0 {name=l90 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1020 1470 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1500 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {shorts R8 while lp_mode is low} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M18
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1530 0 0 {name=l93 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1480 1500 0 0 {name=l94 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1520 1470 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {same as M17} 1560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M19
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1470 0 0 {name=l97 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1980 1500 0 0 {name=l98 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2020 1530 0 0 {name=l99 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 1500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {calibration short, about 30 ohm} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M20
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l101 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 1800 0 0 {name=l102 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 20 1770 0 0 {name=l103 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {pmos half of the gate, weak at 0.25 V} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1830 0 0 {name=l105 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 480 1800 0 0 {name=l106 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 520 1770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1800 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {cal_en inverter} 560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1770 0 0 {name=l109 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 980 1800 0 0 {name=l110 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1020 1830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=M30
l=0.5u
w=2.65u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1830 0 0 {name=l113 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1480 1800 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1770 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {unit source, 6.6 uA for 5 mV a step} 1560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1830 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 1800 0 0 {name=l118 sig_type=std_logic lab=offset0_b}
C {lab_pin.sym} 2020 1770 0 0 {name=l119 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 2020 1800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {steers to outp while the bit is high} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2130 0 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2100 0 0 {name=l122 sig_type=std_logic lab=offset0}
C {lab_pin.sym} 20 2070 0 0 {name=l123 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 20 2100 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {steers to outn while the bit is low} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=M33
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2130 0 0 {name=l125 sig_type=std_logic lab=offset0_b}
C {lab_pin.sym} 480 2100 0 0 {name=l126 sig_type=std_logic lab=offset0}
C {lab_pin.sym} 520 2070 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2100 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {bit inverter} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2070 0 0 {name=l129 sig_type=std_logic lab=offset0_b}
C {lab_pin.sym} 980 2100 0 0 {name=l130 sig_type=std_logic lab=offset0}
C {lab_pin.sym} 1020 2130 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2100 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=M35
l=0.5u
w=5.3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2130 0 0 {name=l133 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1480 2100 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 2070 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2100 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {2 units} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M36
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2130 0 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 2100 0 0 {name=l138 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 2020 2070 0 0 {name=l139 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 2020 2100 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {steers to outp while the bit is high} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2430 0 0 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2400 0 0 {name=l142 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 20 2370 0 0 {name=l143 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 20 2400 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {steers to outn while the bit is low} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=M38
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2430 0 0 {name=l145 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 480 2400 0 0 {name=l146 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 520 2370 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2400 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {bit inverter} 560 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2370 0 0 {name=l149 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 980 2400 0 0 {name=l150 sig_type=std_logic lab=offset1}
C {lab_pin.sym} 1020 2430 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=M40
l=0.5u
w=10.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2430 0 0 {name=l153 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1480 2400 0 0 {name=l154 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 2370 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {4 units} 1560 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M41
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2430 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 2400 0 0 {name=l158 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 2020 2370 0 0 {name=l159 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 2020 2400 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {steers to outp while the bit is high} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M42
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2730 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2700 0 0 {name=l162 sig_type=std_logic lab=offset2}
C {lab_pin.sym} 20 2670 0 0 {name=l163 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 20 2700 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {steers to outn while the bit is low} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=M43
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2730 0 0 {name=l165 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 480 2700 0 0 {name=l166 sig_type=std_logic lab=offset2}
C {lab_pin.sym} 520 2670 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2700 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {bit inverter} 560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=M44
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2670 0 0 {name=l169 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 980 2700 0 0 {name=l170 sig_type=std_logic lab=offset2}
C {lab_pin.sym} 1020 2730 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2700 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=M45
l=0.5u
w=21.2u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2730 0 0 {name=l173 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1480 2700 0 0 {name=l174 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 2670 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2700 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {8 units} 1560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=M46
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2730 0 0 {name=l177 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 2700 0 0 {name=l178 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 2020 2670 0 0 {name=l179 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 2020 2700 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {steers to outp while the bit is high} 2060 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M47
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3030 0 0 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 3000 0 0 {name=l182 sig_type=std_logic lab=offset3}
C {lab_pin.sym} 20 2970 0 0 {name=l183 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 20 3000 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {steers to outn while the bit is low} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3000 0 0 {name=M48
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 3030 0 0 {name=l185 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 480 3000 0 0 {name=l186 sig_type=std_logic lab=offset3}
C {lab_pin.sym} 520 2970 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3000 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {bit inverter} 560 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=M49
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2970 0 0 {name=l189 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 980 3000 0 0 {name=l190 sig_type=std_logic lab=offset3}
C {lab_pin.sym} 1020 3030 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=M50
l=0.5u
w=42.4u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3030 0 0 {name=l193 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1480 3000 0 0 {name=l194 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 2970 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {16 units} 1560 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=M51
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 3030 0 0 {name=l197 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 3000 0 0 {name=l198 sig_type=std_logic lab=offset4_b}
C {lab_pin.sym} 2020 2970 0 0 {name=l199 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 2020 3000 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {steers to outp while the bit is high,\ntwo fingers to fit the row} 2060 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=M52
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3330 0 0 {name=l201 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 3300 0 0 {name=l202 sig_type=std_logic lab=offset4}
C {lab_pin.sym} 20 3270 0 0 {name=l203 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 20 3300 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {steers to outn while the bit is low,\ntwo fingers to fit the row} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3300 0 0 {name=M53
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 3330 0 0 {name=l205 sig_type=std_logic lab=offset4_b}
C {lab_pin.sym} 480 3300 0 0 {name=l206 sig_type=std_logic lab=offset4}
C {lab_pin.sym} 520 3270 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3300 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {bit inverter} 560 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3300 0 0 {name=M54
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3270 0 0 {name=l209 sig_type=std_logic lab=offset4_b}
C {lab_pin.sym} 980 3300 0 0 {name=l210 sig_type=std_logic lab=offset4}
C {lab_pin.sym} 1020 3330 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3300 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M25
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3570 0 0 {name=l217 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 3600 0 0 {name=l218 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 20 3630 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l220 sig_type=std_logic lab=vss}
T {sink half set by the loop, ten fingers\nfor the load current} 60 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=M26
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3570 0 0 {name=l221 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 480 3600 0 0 {name=l222 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 520 3630 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {same as M25} 560 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3600 0 0 {name=M27
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3570 0 0 {name=l225 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 980 3600 0 0 {name=l226 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1020 3630 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3600 0 0 {name=l228 sig_type=std_logic lab=vss}
T {replica, one finger of M25} 1060 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=M28
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3570 0 0 {name=l229 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1480 3600 0 0 {name=l230 sig_type=std_logic lab=casc_bias}
C {lab_pin.sym} 1520 3630 0 0 {name=l231 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 1520 3600 0 0 {name=l232 sig_type=std_logic lab=vss}
T {cascode copy, its source at the fold\nvoltage within 5 mV} 1560 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 3600 0 0 {name=R10
w=1.6e-6
l=11.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 3570 0 0 {name=l233 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 2000 3630 0 0 {name=l234 sig_type=std_logic lab=rep}
T {replica load in two halves, ten times R6} 2060 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=R11
w=1.6e-6
l=11.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3870 0 0 {name=l235 sig_type=std_logic lab=rep_load}
C {lab_pin.sym} 0 3930 0 0 {name=l236 sig_type=std_logic lab=rep_mid}
T {same as R10} 60 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3900 0 0 {name=R12
w=1.6e-6
l=11.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 3870 0 0 {name=l237 sig_type=std_logic lab=rep_lp}
C {lab_pin.sym} 500 3930 0 0 {name=l238 sig_type=std_logic lab=rep_load}
T {lp_mode copy of R8 for the replica} 560 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3900 0 0 {name=R13
w=1.6e-6
l=11.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 3870 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 3930 0 0 {name=l240 sig_type=std_logic lab=rep_lp}
T {same as R12} 1060 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3900 0 0 {name=M29
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3930 0 0 {name=l241 sig_type=std_logic lab=rep_load}
C {lab_pin.sym} 1480 3900 0 0 {name=l242 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1520 3870 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3900 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {M17 at a tenth, shorts R12, R13\nwhile lp_mode is low} 1560 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3900 0 0 {name=M55
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 3930 0 0 {name=l245 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1980 3900 0 0 {name=l246 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 3870 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3900 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {reference current, 50 uA} 2060 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=M56
l=0.5u
w=17.9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4230 0 0 {name=l249 sig_type=std_logic lab=ref_lp}
C {lab_pin.sym} -20 4200 0 0 {name=l250 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 4170 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4200 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {lp_mode copy, with M55 restores the\nreference current at half ibias} 60 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4200 0 0 {name=M57
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 4230 0 0 {name=l253 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 4200 0 0 {name=l254 sig_type=std_logic lab=lp_mode_b}
C {lab_pin.sym} 520 4170 0 0 {name=l255 sig_type=std_logic lab=ref_lp}
C {lab_pin.sym} 520 4200 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {joins M56 while lp_mode is high} 560 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4200 0 0 {name=M58
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 4230 0 0 {name=l257 sig_type=std_logic lab=lp_mode_b}
C {lab_pin.sym} 980 4200 0 0 {name=l258 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1020 4170 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 4200 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {lp_mode inverter} 1060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4200 0 0 {name=M59
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 4170 0 0 {name=l261 sig_type=std_logic lab=lp_mode_b}
C {lab_pin.sym} 1480 4200 0 0 {name=l262 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1520 4230 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4200 0 0 {name=M80
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4230 0 0 {name=l265 sig_type=std_logic lab=ref_switch}
C {lab_pin.sym} 1980 4200 0 0 {name=l266 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 4170 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 4200 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {divider off in idle and through the hold} 2060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=R14
w=1e-6
l=24.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 4470 0 0 {name=l269 sig_type=std_logic lab=ref_switch}
C {lab_pin.sym} 0 4530 0 0 {name=l270 sig_type=std_logic lab=ref_top}
T {reference divider from vdd, R14 and R15} 60 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4500 0 0 {name=R15
w=1e-6
l=24.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 4470 0 0 {name=l271 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 500 4530 0 0 {name=l272 sig_type=std_logic lab=ref}
T {same as R14} 560 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4500 0 0 {name=R16
w=1e-6
l=22.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 4470 0 0 {name=l273 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1000 4530 0 0 {name=l274 sig_type=std_logic lab=ref_low}
T {to vss, R16 to R18} 1060 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4500 0 0 {name=R17
w=1e-6
l=22.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 4470 0 0 {name=l275 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 1500 4530 0 0 {name=l276 sig_type=std_logic lab=ref_lower}
T {same as R16} 1560 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 4500 0 0 {name=R18
w=1e-6
l=22.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 4470 0 0 {name=l277 sig_type=std_logic lab=ref_lower}
C {lab_pin.sym} 2000 4530 0 0 {name=l278 sig_type=std_logic lab=vss}
T {same as R16} 2060 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=R19
w=1e-6
l=19.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 4770 0 0 {name=l279 sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 4830 0 0 {name=l280 sig_type=std_logic lab=ref_mid}
T {to a diode, R19 and R20, whose voltage\nlifts the reference at ss and cold,\nwhere the tails lose current} 60 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4800 0 0 {name=R20
w=1e-6
l=19.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 4770 0 0 {name=l281 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 500 4830 0 0 {name=l282 sig_type=std_logic lab=ref_diode}
T {same as R19} 560 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4800 0 0 {name=M60
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 4770 0 0 {name=l283 sig_type=std_logic lab=ref_diode}
C {lab_pin.sym} 980 4800 0 0 {name=l284 sig_type=std_logic lab=ref_diode}
C {lab_pin.sym} 1020 4830 0 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4800 0 0 {name=l286 sig_type=std_logic lab=vss}
T {reference diode} 1060 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4800 0 0 {name=M61
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 4770 0 0 {name=l287 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 1480 4800 0 0 {name=l288 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 4830 0 0 {name=l289 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1520 4800 0 0 {name=l290 sig_type=std_logic lab=vss}
T {ota pair, area for its offset} 1560 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4800 0 0 {name=M62
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4770 0 0 {name=l291 sig_type=std_logic lab=ota_b}
C {lab_pin.sym} 1980 4800 0 0 {name=l292 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2020 4830 0 0 {name=l293 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 2020 4800 0 0 {name=l294 sig_type=std_logic lab=vss}
T {same as M61} 2060 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=M63
l=0.7u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5130 0 0 {name=l295 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -20 5100 0 0 {name=l296 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 20 5070 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5100 0 0 {name=l298 sig_type=std_logic lab=vdd}
T {wide and short, for headroom at 1.14 V\nand a mirror pole far above the loop} 60 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 5100 0 0 {name=M64
l=0.7u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 5130 0 0 {name=l299 sig_type=std_logic lab=ota_b}
C {lab_pin.sym} 480 5100 0 0 {name=l300 sig_type=std_logic lab=ota_b}
C {lab_pin.sym} 520 5070 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 5100 0 0 {name=l302 sig_type=std_logic lab=vdd}
T {same as M63} 560 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5100 0 0 {name=M65
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 5130 0 0 {name=l303 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 980 5100 0 0 {name=l304 sig_type=std_logic lab=ota_b}
C {lab_pin.sym} 1020 5070 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 5100 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {output at 2/3 of the pair current} 1060 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5100 0 0 {name=M66
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 5130 0 0 {name=l307 sig_type=std_logic lab=ota_n}
C {lab_pin.sym} 1480 5100 0 0 {name=l308 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 1520 5070 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 5100 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {same as M65} 1560 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5100 0 0 {name=M67
l=1.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 5070 0 0 {name=l311 sig_type=std_logic lab=ota_n}
C {lab_pin.sym} 1980 5100 0 0 {name=l312 sig_type=std_logic lab=ota_n}
C {lab_pin.sym} 2020 5130 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 5100 0 0 {name=l314 sig_type=std_logic lab=vss}
T {output mirror} 2060 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=M68
l=1.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 5370 0 0 {name=l315 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} -20 5400 0 0 {name=l316 sig_type=std_logic lab=ota_n}
C {lab_pin.sym} 20 5430 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5400 0 0 {name=l318 sig_type=std_logic lab=vss}
T {same as M67} 60 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5400 0 0 {name=M69
l=2.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 5370 0 0 {name=l319 sig_type=std_logic lab=ota_switch}
C {lab_pin.sym} 480 5400 0 0 {name=l320 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 5430 0 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 5400 0 0 {name=l322 sig_type=std_logic lab=vss}
T {ota tail, about 6 uA} 560 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5400 0 0 {name=M70
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 5370 0 0 {name=l323 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 980 5400 0 0 {name=l324 sig_type=std_logic lab=run}
C {lab_pin.sym} 1020 5430 0 0 {name=l325 sig_type=std_logic lab=ota_switch}
C {lab_pin.sym} 1020 5400 0 0 {name=l326 sig_type=std_logic lab=vss}
T {tail off until the hold ends} 1060 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5400 0 0 {name=M78
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 5430 0 0 {name=l327 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 1480 5400 0 0 {name=l328 sig_type=std_logic lab=run}
C {lab_pin.sym} 1520 5370 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 5400 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {hold the mirrors off with the tail} 1560 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5400 0 0 {name=M79
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 5430 0 0 {name=l331 sig_type=std_logic lab=ota_b}
C {lab_pin.sym} 1980 5400 0 0 {name=l332 sig_type=std_logic lab=run}
C {lab_pin.sym} 2020 5370 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 5400 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {same as M78} 2060 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=M71
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5730 0 0 {name=l335 sig_type=std_logic lab=timer}
C {lab_pin.sym} -20 5700 0 0 {name=l336 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 5670 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5700 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {charges C2 once the bias is on} 60 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5700 0 0 {name=M72
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 5670 0 0 {name=l339 sig_type=std_logic lab=timer}
C {lab_pin.sym} 480 5700 0 0 {name=l340 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 5730 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 5700 0 0 {name=l342 sig_type=std_logic lab=vss}
T {empties C2 while ibias sits at vdd,\nunder 1.6 uA once the bias is on} 560 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 5700 0 0 {name=C2
model=cap_cmim
w=12.7e-6
l=12.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 5670 0 0 {name=l343 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1000 5730 0 0 {name=l344 sig_type=std_logic lab=vss}
T {hold of about 20 ns after the bias is up} 1060 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5700 0 0 {name=M73
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 5730 0 0 {name=l345 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1480 5700 0 0 {name=l346 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1520 5670 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 5700 0 0 {name=l348 sig_type=std_logic lab=vdd}
T {hold while C2 is low} 1560 5640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5700 0 0 {name=M74
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 5670 0 0 {name=l349 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1980 5700 0 0 {name=l350 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2020 5730 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 5700 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=M75
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 6030 0 0 {name=l353 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 6000 0 0 {name=l354 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 5970 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 6000 0 0 {name=l356 sig_type=std_logic lab=vdd}
T {hold inverter} 60 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 6000 0 0 {name=M76
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 5970 0 0 {name=l357 sig_type=std_logic lab=run}
C {lab_pin.sym} 480 6000 0 0 {name=l358 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 6030 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 6000 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6000 0 0 {name=M77
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 5970 0 0 {name=l361 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 980 6000 0 0 {name=l362 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 6030 0 0 {name=l363 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 6000 0 0 {name=l364 sig_type=std_logic lab=vss}
T {ties cm_gate to nbias during the hold} 1060 5940 0 0 0.2 0.2 {}
