v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=bit}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=src}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=one}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=zero}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=bit}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=bitb}
T {complement for the switches} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=bit}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {as M1} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 230 0 0 {name=l12 sig_type=std_logic lab=one}
T {on for a high bit, drops\nunder 10 mV at 2.5 uA} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=l13 sig_type=std_logic lab=bit}
C {lab_pin.sym} 320 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 230 0 0 {name=l16 sig_type=std_logic lab=zero}
T {as M3, on for a low bit} 360 210 0 0 0.2 0.2 {}
