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
C {ipin.sym} -400 -420 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=tail}
T {input pair, 1 mA near gm/id 10,\n32 um2 for an offset sigma under 1.5 mV} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2
l=0.2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {same as M1} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3
l=0.3u
w=15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {bias diode, 50 uA} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4
l=0.3u
w=600u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail, 40 units for 2 mA,\nlow vdsat for headroom} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1
w=8e-6
l=7.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {load, 250 ohm for 0.25 V cm,\nwide for matching} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R2
w=8e-6
l=7.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 -30 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same as R1} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3
w=8e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=outn}
T {differential shunt, 1.4 dB of gain at tt} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M5
l=0.2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 330 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 300 0 0 {name=l24 sig_type=std_logic lab=keep_ref}
C {lab_pin.sym} 520 270 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 300 0 0 {name=l26 sig_type=std_logic lab=tail}
T {keeper, takes the tail when\nthe pins sit at lp levels} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M6
l=0.2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 300 0 0 {name=l28 sig_type=std_logic lab=keep_ref}
C {lab_pin.sym} 1020 270 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l30 sig_type=std_logic lab=tail}
T {same as M5} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R4
w=0.5e-6
l=80.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 270 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 330 0 0 {name=l32 sig_type=std_logic lab=keep_ref}
T {keeper reference, 0.3 vdd} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R5
w=0.5e-6
l=34.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 270 0 0 {name=l33 sig_type=std_logic lab=keep_ref}
C {lab_pin.sym} 2000 330 0 0 {name=l34 sig_type=std_logic lab=keep_low}
T {with R4, 20 uA,\nshortened for the switch} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=keep_low}
C {lab_pin.sym} 20 630 0 0 {name=l38 sig_type=std_logic lab=vss}
T {divider off in idle, 150 ohm\nagainst 18 k, keep_ref rises to vdd\nso the keeper is off too} 60 540 0 0 0.2 0.2 {}
