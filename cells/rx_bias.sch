v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=enable}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=data_bias_en}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=lp_mode}
C {opin.sym} -600 -240 0 0 {name=p5 lab=ib_in_data}
C {opin.sym} -600 -200 0 0 {name=p6 lab=ib_ctle}
C {opin.sym} -600 -160 0 0 {name=p7 lab=ib_in_clk}
C {opin.sym} -600 -120 0 0 {name=p8 lab=ib_limiter}
C {opin.sym} -600 -80 0 0 {name=p9 lab=ib_delay}
C {opin.sym} -600 40 0 0 {name=p12 lab=ib_trim_even}
C {opin.sym} -600 80 0 0 {name=p13 lab=ib_trim_odd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1
l=0.5u
w=32u
ng=4
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=upper_ref}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {wide upper half in weak inversion
cascodes the lower half} 70 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=upper_ref}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=inner_ref}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {always on, copies the drop
of the output switches} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=inner_ref}
C {lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {four units of 25 uA, long lower half} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -250 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -250 -280 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -250 -220 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1.4 pF holds the bias line
while the data tails switch} -210 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M4
l=0.5u
w=32u
ng=4
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 0 {name=l15 sig_type=std_logic lab=ib_in_clk}
C {lab_pin.sym} 420 -270 0 0 {name=l16 sig_type=std_logic lab=upper_clk}
C {lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {two units, 50 uA} 470 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l19 sig_type=std_logic lab=upper_clk}
C {lab_pin.sym} 420 -170 0 0 {name=l20 sig_type=std_logic lab=inner_clk}
C {lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 420 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {off with enable, sits at the
low inner node for full drive} 470 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M6
l=2u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l23 sig_type=std_logic lab=inner_clk}
C {lab_pin.sym} 420 -70 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {as M3} 470 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -480 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -420 0 0 {name=l28 sig_type=std_logic lab=ib_in_clk}
C {lab_pin.sym} 380 -450 0 0 {name=l29 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 420 -450 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {pulls the load diode to vdd when off
to stop the block tail at once} 470 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M8
l=0.5u
w=32u
ng=4
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 0 {name=l31 sig_type=std_logic lab=ib_limiter}
C {lab_pin.sym} 820 -270 0 0 {name=l32 sig_type=std_logic lab=upper_limiter}
C {lab_pin.sym} 780 -300 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as M4} 870 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 0 {name=l35 sig_type=std_logic lab=upper_limiter}
C {lab_pin.sym} 820 -170 0 0 {name=l36 sig_type=std_logic lab=inner_limiter}
C {lab_pin.sym} 780 -200 0 0 {name=l37 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 820 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {as M5} 870 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M10
l=2u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l39 sig_type=std_logic lab=inner_limiter}
C {lab_pin.sym} 820 -70 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {as M3} 870 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -480 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -420 0 0 {name=l44 sig_type=std_logic lab=ib_limiter}
C {lab_pin.sym} 780 -450 0 0 {name=l45 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 820 -450 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {as M7} 870 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M12
l=0.5u
w=32u
ng=4
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 0 {name=l47 sig_type=std_logic lab=ib_delay}
C {lab_pin.sym} 1220 -270 0 0 {name=l48 sig_type=std_logic lab=upper_delay}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {eight units, 200 uA, so that the
delay line's diodes hold its gates} 1270 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 0 {name=l51 sig_type=std_logic lab=upper_delay}
C {lab_pin.sym} 1220 -170 0 0 {name=l52 sig_type=std_logic lab=inner_delay}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 1220 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {as M5} 1270 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M14
l=2u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 0 {name=l55 sig_type=std_logic lab=inner_delay}
C {lab_pin.sym} 1220 -70 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as M3} 1270 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=M15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -480 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -420 0 0 {name=l60 sig_type=std_logic lab=ib_delay}
C {lab_pin.sym} 1180 -450 0 0 {name=l61 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 1220 -450 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {as M7} 1270 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M16
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l63 sig_type=std_logic lab=ib_in_data}
C {lab_pin.sym} 420 230 0 0 {name=l64 sig_type=std_logic lab=upper_data_a}
C {lab_pin.sym} 380 200 0 0 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {one unit, 25 uA} 470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l67 sig_type=std_logic lab=upper_data_a}
C {lab_pin.sym} 420 330 0 0 {name=l68 sig_type=std_logic lab=inner_data_a}
C {lab_pin.sym} 380 300 0 0 {name=l69 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 420 300 0 0 {name=l70 sig_type=std_logic lab=vss}
T {on with enable and data_bias_en} 470 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M18
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l71 sig_type=std_logic lab=inner_data_a}
C {lab_pin.sym} 420 430 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {as M3} 470 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 20 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 80 0 0 {name=l76 sig_type=std_logic lab=ib_in_data}
C {lab_pin.sym} 380 50 0 0 {name=l77 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 420 50 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {as M7} 470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M20
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l79 sig_type=std_logic lab=ib_in_data}
C {lab_pin.sym} 820 230 0 0 {name=l80 sig_type=std_logic lab=upper_data_b}
C {lab_pin.sym} 780 200 0 0 {name=l81 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {one unit, 25 uA} 870 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l83 sig_type=std_logic lab=upper_data_b}
C {lab_pin.sym} 820 330 0 0 {name=l84 sig_type=std_logic lab=inner_data_b}
C {lab_pin.sym} 780 300 0 0 {name=l85 sig_type=std_logic lab=full_on}
C {lab_pin.sym} 820 300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {also off in lp_mode} 870 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M22
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l87 sig_type=std_logic lab=inner_data_b}
C {lab_pin.sym} 820 430 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 400 0 0 {name=l90 sig_type=std_logic lab=vss}
T {as M3} 870 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M23
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l91 sig_type=std_logic lab=ib_ctle}
C {lab_pin.sym} 1220 230 0 0 {name=l92 sig_type=std_logic lab=upper_ctle_a}
C {lab_pin.sym} 1180 200 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {one unit, 25 uA} 1270 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l95 sig_type=std_logic lab=upper_ctle_a}
C {lab_pin.sym} 1220 330 0 0 {name=l96 sig_type=std_logic lab=inner_ctle_a}
C {lab_pin.sym} 1180 300 0 0 {name=l97 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 1220 300 0 0 {name=l98 sig_type=std_logic lab=vss}
T {on with enable and data_bias_en} 1270 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M25
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l99 sig_type=std_logic lab=inner_ctle_a}
C {lab_pin.sym} 1220 430 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 400 0 0 {name=l102 sig_type=std_logic lab=vss}
T {as M3} 1270 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 20 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 80 0 0 {name=l104 sig_type=std_logic lab=ib_ctle}
C {lab_pin.sym} 1180 50 0 0 {name=l105 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 1220 50 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {as M7} 1270 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M27
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l107 sig_type=std_logic lab=ib_ctle}
C {lab_pin.sym} 1620 230 0 0 {name=l108 sig_type=std_logic lab=upper_ctle_b}
C {lab_pin.sym} 1580 200 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {one unit, 25 uA} 1670 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M28
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l111 sig_type=std_logic lab=upper_ctle_b}
C {lab_pin.sym} 1620 330 0 0 {name=l112 sig_type=std_logic lab=inner_ctle_b}
C {lab_pin.sym} 1580 300 0 0 {name=l113 sig_type=std_logic lab=full_on}
C {lab_pin.sym} 1620 300 0 0 {name=l114 sig_type=std_logic lab=vss}
T {also off in lp_mode} 1670 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M29
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l115 sig_type=std_logic lab=inner_ctle_b}
C {lab_pin.sym} 1620 430 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {as M3} 1670 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l120 sig_type=std_logic lab=enable_off}
C {lab_pin.sym} -20 700 0 0 {name=l121 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 700 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {logic at minimum length} 70 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l123 sig_type=std_logic lab=enable_off}
C {lab_pin.sym} 20 830 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l125 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 800 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 730 0 0 {name=l128 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 280 700 0 0 {name=l129 sig_type=std_logic lab=enable_off}
C {lab_pin.sym} 320 700 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {double size, drives the
enable switches and pull-ups} 370 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 0 {name=l131 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 320 830 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l133 sig_type=std_logic lab=enable_off}
C {lab_pin.sym} 320 800 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 730 0 0 {name=l136 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 580 700 0 0 {name=l137 sig_type=std_logic lab=enable}
C {lab_pin.sym} 620 700 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {nand, series nmos at 1 um} 670 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=M35
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l140 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 880 700 0 0 {name=l141 sig_type=std_logic lab=data_bias_en}
C {lab_pin.sym} 920 700 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 770 0 0 {name=l143 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 770 830 0 0 {name=l144 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 730 800 0 0 {name=l145 sig_type=std_logic lab=data_bias_en}
C {lab_pin.sym} 770 800 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 870 0 0 {name=l147 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 770 930 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 900 0 0 {name=l149 sig_type=std_logic lab=enable}
C {lab_pin.sym} 770 900 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M38
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 730 0 0 {name=l152 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 1180 700 0 0 {name=l153 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 1220 700 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {drives four switches
and two pull-ups} 1270 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l155 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 1220 830 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l157 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 1220 800 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=M40
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 670 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 730 0 0 {name=l160 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1480 700 0 0 {name=l161 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 1520 700 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {nor, series pmos at 2 um} 1570 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 770 0 0 {name=l163 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1520 830 0 0 {name=l164 sig_type=std_logic lab=full_on}
C {lab_pin.sym} 1480 800 0 0 {name=l165 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 1520 800 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M42
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l167 sig_type=std_logic lab=full_on}
C {lab_pin.sym} 1820 830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l169 sig_type=std_logic lab=data_off}
C {lab_pin.sym} 1820 800 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M43
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 0 {name=l171 sig_type=std_logic lab=full_on}
C {lab_pin.sym} 2120 830 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l173 sig_type=std_logic lab=lp_mode}
C {lab_pin.sym} 2120 800 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 50 0 0 {name=M44
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 20 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 80 0 0 {name=l176 sig_type=std_logic lab=ib_trim_even}
C {lab_pin.sym} 2080 50 0 0 {name=l177 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 2120 50 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {pulls the sampler's diode to vdd when off} 2150 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M45
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 0 {name=l179 sig_type=std_logic lab=ib_trim_even}
C {lab_pin.sym} 2120 230 0 0 {name=l180 sig_type=std_logic lab=upper_trim_even}
C {lab_pin.sym} 2080 200 0 0 {name=l181 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 200 0 0 {name=l182 sig_type=std_logic lab=vss}
T {a quarter unit, 6.25 uA for one sampler's
trim: one finger of the unit's four} 2150 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M46
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 0 {name=l183 sig_type=std_logic lab=upper_trim_even}
C {lab_pin.sym} 2120 330 0 0 {name=l184 sig_type=std_logic lab=inner_trim_even}
C {lab_pin.sym} 2080 300 0 0 {name=l185 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 2120 300 0 0 {name=l186 sig_type=std_logic lab=vss}
T {on with enable and data_bias_en,
on in lp_mode too} 2150 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M47
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l187 sig_type=std_logic lab=inner_trim_even}
C {lab_pin.sym} 2120 430 0 0 {name=l188 sig_type=std_logic lab=lower_even_1}
C {lab_pin.sym} 2080 400 0 0 {name=l189 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 400 0 0 {name=l190 sig_type=std_logic lab=vss}
T {four of the unit's lower halves in
series, so the quarter is of like devices} 2150 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M48
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 470 0 0 {name=l191 sig_type=std_logic lab=lower_even_1}
C {lab_pin.sym} 2120 530 0 0 {name=l192 sig_type=std_logic lab=lower_even_2}
C {lab_pin.sym} 2080 500 0 0 {name=l193 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 500 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M49
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 0 {name=l195 sig_type=std_logic lab=lower_even_2}
C {lab_pin.sym} 2120 630 0 0 {name=l196 sig_type=std_logic lab=lower_even_3}
C {lab_pin.sym} 2080 600 0 0 {name=l197 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 600 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=M50
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 0 {name=l199 sig_type=std_logic lab=lower_even_3}
C {lab_pin.sym} 2120 730 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 700 0 0 {name=l201 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 700 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 50 0 0 {name=M51
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 20 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 80 0 0 {name=l204 sig_type=std_logic lab=ib_trim_odd}
C {lab_pin.sym} 2480 50 0 0 {name=l205 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 2520 50 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {as M44} 2550 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M52
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 170 0 0 {name=l207 sig_type=std_logic lab=ib_trim_odd}
C {lab_pin.sym} 2520 230 0 0 {name=l208 sig_type=std_logic lab=upper_trim_odd}
C {lab_pin.sym} 2480 200 0 0 {name=l209 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 200 0 0 {name=l210 sig_type=std_logic lab=vss}
T {as M45} 2550 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M53
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 270 0 0 {name=l211 sig_type=std_logic lab=upper_trim_odd}
C {lab_pin.sym} 2520 330 0 0 {name=l212 sig_type=std_logic lab=inner_trim_odd}
C {lab_pin.sym} 2480 300 0 0 {name=l213 sig_type=std_logic lab=data_on}
C {lab_pin.sym} 2520 300 0 0 {name=l214 sig_type=std_logic lab=vss}
T {as M46} 2550 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=M54
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 370 0 0 {name=l215 sig_type=std_logic lab=inner_trim_odd}
C {lab_pin.sym} 2520 430 0 0 {name=l216 sig_type=std_logic lab=lower_odd_1}
C {lab_pin.sym} 2480 400 0 0 {name=l217 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 400 0 0 {name=l218 sig_type=std_logic lab=vss}
T {as M47} 2550 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=M55
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 470 0 0 {name=l219 sig_type=std_logic lab=lower_odd_1}
C {lab_pin.sym} 2520 530 0 0 {name=l220 sig_type=std_logic lab=lower_odd_2}
C {lab_pin.sym} 2480 500 0 0 {name=l221 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 500 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M56
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 570 0 0 {name=l223 sig_type=std_logic lab=lower_odd_2}
C {lab_pin.sym} 2520 630 0 0 {name=l224 sig_type=std_logic lab=lower_odd_3}
C {lab_pin.sym} 2480 600 0 0 {name=l225 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 600 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 700 0 0 {name=M57
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 670 0 0 {name=l227 sig_type=std_logic lab=lower_odd_3}
C {lab_pin.sym} 2520 730 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 700 0 0 {name=l229 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 700 0 0 {name=l230 sig_type=std_logic lab=vss}
