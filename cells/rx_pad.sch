v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1
model=diodevdd_2kv
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {2 kV to vdd} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2
model=diodevss_2kv
m=1
spiceprefix=X
}
C {lab_pin.sym} -30 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 kV to vss} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C1
model=cparasitic
C=97f
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bond pad as a fixed capacitance
because the kit's bondpad model is empty.
97 fF and the 53 fF of the esd diodes
make 150 fF at 0.2 V at tt} 240 -40 0 0 0.2 0.2 {}
