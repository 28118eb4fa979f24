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
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M0
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for 50 uA from rx_bias} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1
l=0.3u
w=2u
ng=1
m=13
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -330 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {650 uA tail} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -130 0 0 {name=l10 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 320 -70 0 0 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 320 -100 0 0 {name=l12 sig_type=std_logic lab=tail1}
T {20 um pair, well on source} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -100 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -130 0 0 {name=l14 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 520 -70 0 0 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 520 -100 0 0 {name=l16 sig_type=std_logic lab=tail1}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 70 0 0 {name=l17 sig_type=std_logic lab=an}
C {lab_pin.sym} 300 130 0 0 {name=l18 sig_type=std_logic lab=vss}
T {770 ohm, cm 0.25 V} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R2
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 70 0 0 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M11
l=0.3u
w=2u
ng=1
m=13
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -330 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l23 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 820 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -100 0 0 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 720 -130 0 0 {name=l26 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 720 -70 0 0 {name=l27 sig_type=std_logic lab=bn}
C {lab_pin.sym} 720 -100 0 0 {name=l28 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 920 -130 0 0 {name=l30 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 920 -70 0 0 {name=l31 sig_type=std_logic lab=bp}
C {lab_pin.sym} 920 -100 0 0 {name=l32 sig_type=std_logic lab=tail2}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R11
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 70 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=R12
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 70 0 0 {name=l35 sig_type=std_logic lab=bp}
C {lab_pin.sym} 900 130 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M21
l=0.3u
w=2u
ng=1
m=13
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -300 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -330 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l39 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -100 0 0 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1120 -130 0 0 {name=l42 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1120 -70 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 -100 0 0 {name=l44 sig_type=std_logic lab=tail3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -100 0 0 {name=l45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1320 -130 0 0 {name=l46 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1320 -70 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 -100 0 0 {name=l48 sig_type=std_logic lab=tail3}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R21
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 70 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=R22
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 70 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 130 0 0 {name=l52 sig_type=std_logic lab=vss}
