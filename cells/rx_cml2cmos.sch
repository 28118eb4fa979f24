v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=xp}
T {ac coupling, 100 fF} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -60 0 0 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -90 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=yp}
C {lab_pin.sym} 220 -60 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {self-biased at its own trip point} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 60 0 0 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=yp}
C {lab_pin.sym} 220 90 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=yp}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=xp}
T {26 kohm feedback} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -60 0 0 {name=l13 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 620 -90 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 620 -60 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {self-biased too, so no trip point of its own sets the duty cycle} 660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 60 0 0 {name=l17 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 620 90 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 470 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 530 0 0 {name=l22 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 440 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 410 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l25 sig_type=std_logic lab=yn}
C {lab_pin.sym} 220 440 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 560 0 0 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 530 0 0 {name=l28 sig_type=std_logic lab=yn}
C {lab_pin.sym} 220 590 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 560 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 470 0 0 {name=l31 sig_type=std_logic lab=yn}
C {lab_pin.sym} 400 530 0 0 {name=l32 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M13
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 440 0 0 {name=l33 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 620 410 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=l35 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 620 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 560 0 0 {name=l37 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 620 530 0 0 {name=l38 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 620 590 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C3
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 170 0 0 {name=l41 sig_type=std_logic lab=yp}
C {lab_pin.sym} 400 230 0 0 {name=l42 sig_type=std_logic lab=xp2}
T {ac coupling as the first, 100 fF} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 170 0 0 {name=l43 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 600 230 0 0 {name=l44 sig_type=std_logic lab=xp2}
T {26 kohm feedback as the first} 660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -60 0 0 {name=l45 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 820 -90 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 -60 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 60 0 0 {name=l49 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 820 30 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 90 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l52 sig_type=std_logic lab=vss}
T {restores full swing; a third inversion, so the p path drives outn} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C4
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 670 0 0 {name=l61 sig_type=std_logic lab=yn}
C {lab_pin.sym} 400 730 0 0 {name=l62 sig_type=std_logic lab=xn2}
T {ac coupling as the first, 100 fF} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R4
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 670 0 0 {name=l63 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 600 730 0 0 {name=l64 sig_type=std_logic lab=xn2}
T {26 kohm feedback as the first} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=M15
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 440 0 0 {name=l65 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 820 410 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 470 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 440 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 560 0 0 {name=l69 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 820 530 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 590 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 560 0 0 {name=l72 sig_type=std_logic lab=vss}
T {restores full swing, drives outp} 860 400 0 0 0.2 0.2 {}
