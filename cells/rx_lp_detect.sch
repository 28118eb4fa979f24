v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=lp_dp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=lp_dn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {strong pmos puts the falling trip
near 0.66 V, longer than minimum
for its lower threshold} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small nmos stack, little
load on the pin} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {as M2} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -20 0 0 {name=l14 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 380 -50 0 0 {name=l15 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 420 -50 0 0 {name=l16 sig_type=std_logic lab=vss}
T {feedback lifts the rising trip
to about 0.76 V} 470 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l18 sig_type=std_logic lab=lp_dp}
C {lab_pin.sym} -20 150 0 0 {name=l19 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 20 150 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {output inverter, restores polarity} 70 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 0 {name=l21 sig_type=std_logic lab=lp_dp}
C {lab_pin.sym} 20 280 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l23 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vss}
T {balanced against M5} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M7
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l26 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 880 -200 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {as M1} 970 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l29 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 920 -70 0 0 {name=l30 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 880 -100 0 0 {name=l31 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as M2} 970 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=l33 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 920 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {as M2} 970 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -80 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -20 0 0 {name=l38 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1280 -50 0 0 {name=l39 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1320 -50 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as M4} 1370 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 180 0 0 {name=l42 sig_type=std_logic lab=lp_dn}
C {lab_pin.sym} 880 150 0 0 {name=l43 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 920 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {as M5} 970 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 0 {name=l45 sig_type=std_logic lab=lp_dn}
C {lab_pin.sym} 920 280 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l47 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 920 250 0 0 {name=l48 sig_type=std_logic lab=vss}
T {as M6} 970 220 0 0 0.2 0.2 {}
