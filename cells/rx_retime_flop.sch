v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -80 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 -200 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -80 -230 0 1 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} -80 -170 0 1 {name=l3 sig_type=std_logic lab=master}
C {lab_pin.sym} -80 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {master pass gate, open while ck is low} 20 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 0 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} -80 -30 0 1 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} -80 30 0 1 {name=l7 sig_type=std_logic lab=master}
C {lab_pin.sym} -80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 200 0 0 {name=l9 sig_type=std_logic lab=master}
C {lab_pin.sym} -80 170 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 230 0 1 {name=l11 sig_type=std_logic lab=master_n}
C {lab_pin.sym} -80 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 400 0 0 {name=l13 sig_type=std_logic lab=master}
C {lab_pin.sym} -80 370 0 1 {name=l14 sig_type=std_logic lab=master_n}
C {lab_pin.sym} -80 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -200 0 0 {name=l17 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 320 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l19 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 320 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum size, the code is static} 420 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 320 -30 0 1 {name=l22 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 170 0 1 {name=l26 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=master}
C {lab_pin.sym} 320 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 400 0 0 {name=l29 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 370 0 1 {name=l30 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 320 430 0 1 {name=l31 sig_type=std_logic lab=master}
C {lab_pin.sym} 320 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -200 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 -230 0 1 {name=l34 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 720 -170 0 1 {name=l35 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {slave pass gate, open while ck is high} 820 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 0 0 0 {name=l37 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 -30 0 1 {name=l38 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 720 30 0 1 {name=l39 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 200 0 0 {name=l41 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 170 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 230 0 1 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the switches of two stages, up to 8u of gate} 820 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 400 0 0 {name=l45 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 370 0 1 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -200 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 -230 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -170 0 1 {name=l51 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1120 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 0 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 -30 0 1 {name=l54 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M15
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 200 0 0 {name=l57 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1120 170 0 1 {name=l58 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1120 230 0 1 {name=l59 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1120 200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 400 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 370 0 1 {name=l62 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1120 430 0 1 {name=l63 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1120 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
