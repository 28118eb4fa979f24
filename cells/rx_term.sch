v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=term_en}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1
w=10e-6
l=1.55e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=leg_p}
T {47 ohm leg, with the 2 ohm switch
it centres 99 ohm between ss and ff} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1
l=0.13u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=leg_p}
C {lab_pin.sym} -40 -100 0 0 {name=l4 sig_type=std_logic lab=term_en}
C {lab_pin.sym} 0 -70 0 0 {name=l5 sig_type=std_logic lab=centre_tap}
C {lab_pin.sym} 0 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 ohm at tt, 3 ohm at ss,
gate at vdd over a 0.2 V source} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=M2
l=0.13u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 70 0 0 {name=l7 sig_type=std_logic lab=leg_n}
C {lab_pin.sym} -40 100 0 0 {name=l8 sig_type=std_logic lab=term_en}
C {lab_pin.sym} 0 130 0 0 {name=l9 sig_type=std_logic lab=centre_tap}
C {lab_pin.sym} 0 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {same as M1} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2
w=10e-6
l=1.55e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 230 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 170 0 0 {name=l12 sig_type=std_logic lab=leg_n}
T {same as R1} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=centre_tap}
C {lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2 pF, common-mode return
of 80 ohm at 1 GHz} 340 -20 0 0 0.2 0.2 {}
