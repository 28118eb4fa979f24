v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=trim3}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail, 386 ps at ss, -40 C and 0.71 V} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=intp}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=tail}
T {input pair, ten 1 um fingers like\nthe auxiliary pair's, fast at 0.71 V} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=intn}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, ten 1 um fingers like\nthe auxiliary pair's, fast at 0.71 V} 660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=regn}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=regp}
C {lab_pin.sym} 920 30 0 0 {name=l16 sig_type=std_logic lab=intp}
T {regeneration} 960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=regp}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=regn}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=intn}
T {regeneration} 1260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 160 0 0 {name=l21 sig_type=std_logic lab=regn}
C {lab_pin.sym} 20 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=regp}
T {regeneration} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 160 0 0 {name=l25 sig_type=std_logic lab=regp}
C {lab_pin.sym} 320 160 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 190 0 0 {name=l28 sig_type=std_logic lab=regn}
T {regeneration} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 160 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 160 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 190 0 0 {name=l32 sig_type=std_logic lab=regp}
T {precharge in half a period} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 160 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 190 0 0 {name=l36 sig_type=std_logic lab=regn}
T {precharge in half a period} 960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 160 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 160 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 190 0 0 {name=l40 sig_type=std_logic lab=intp}
T {clears history} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 320 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l44 sig_type=std_logic lab=intn}
T {clears history} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 320 0 0 {name=l45 sig_type=std_logic lab=regp}
C {lab_pin.sym} 320 320 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 350 0 0 {name=l48 sig_type=std_logic lab=winp}
T {equal load, any state} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 320 0 0 {name=l49 sig_type=std_logic lab=regp}
C {lab_pin.sym} 620 320 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 290 0 0 {name=l51 sig_type=std_logic lab=winp}
C {lab_pin.sym} 620 350 0 0 {name=l52 sig_type=std_logic lab=vss}
T {equal load, any state} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 320 0 0 {name=l53 sig_type=std_logic lab=regn}
C {lab_pin.sym} 920 320 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 290 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 350 0 0 {name=l56 sig_type=std_logic lab=winn}
T {equal load, any state} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 320 0 0 {name=l57 sig_type=std_logic lab=regn}
C {lab_pin.sym} 1220 320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 290 0 0 {name=l59 sig_type=std_logic lab=winn}
C {lab_pin.sym} 1220 350 0 0 {name=l60 sig_type=std_logic lab=vss}
T {equal load, any state} 1260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 480 0 0 {name=l61 sig_type=std_logic lab=regp}
C {lab_pin.sym} 20 480 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l64 sig_type=std_logic lab=outp}
T {drives demux flop} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 480 0 0 {name=l65 sig_type=std_logic lab=winn}
C {lab_pin.sym} 320 480 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 510 0 0 {name=l68 sig_type=std_logic lab=vss}
T {drives demux flop} 360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 480 0 0 {name=l69 sig_type=std_logic lab=regn}
C {lab_pin.sym} 620 480 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 450 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 510 0 0 {name=l72 sig_type=std_logic lab=outn}
T {drives demux flop} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 480 0 0 {name=l73 sig_type=std_logic lab=winp}
C {lab_pin.sym} 920 480 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 510 0 0 {name=l76 sig_type=std_logic lab=vss}
T {drives demux flop} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=M20
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 480 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 480 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 510 0 0 {name=l80 sig_type=std_logic lab=outn}
T {weak hold, long l} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M21
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 640 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 640 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 610 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 670 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak hold, long l} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M22
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 640 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 640 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 610 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 670 0 0 {name=l88 sig_type=std_logic lab=outp}
T {weak hold, long l} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M23
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 640 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 640 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 610 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 670 0 0 {name=l92 sig_type=std_logic lab=vss}
T {weak hold, long l} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M24
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 640 0 0 {name=l93 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 920 640 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 610 0 0 {name=l95 sig_type=std_logic lab=intp}
C {lab_pin.sym} 920 670 0 0 {name=l96 sig_type=std_logic lab=tail}
T {auxiliary pair, two of the main\npair's fingers, gm ratio 0.2} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M25
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 640 0 0 {name=l97 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 1220 640 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 610 0 0 {name=l99 sig_type=std_logic lab=intn}
C {lab_pin.sym} 1220 670 0 0 {name=l100 sig_type=std_logic lab=tail}
T {auxiliary pair, two of the main\npair's fingers, gm ratio 0.2} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 870 0 0 {name=l101 sig_type=std_logic lab=intp}
C {lab_pin.sym} 0 930 0 0 {name=l102 sig_type=std_logic lab=vss}
T {10 fF holds the integration until\nthe latch splits, and keeps the\nlast decision out of the next} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C2
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 870 0 0 {name=l103 sig_type=std_logic lab=intn}
C {lab_pin.sym} 300 930 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as C1} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C3
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 870 0 0 {name=l105 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 600 930 0 0 {name=l106 sig_type=std_logic lab=vss}
T {150 fF, so that the kick through the auxiliary\ngate does not see which trim sources hang on it} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 870 0 0 {name=l107 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 900 930 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as C3} 960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1
w=0.5e-6
l=78.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1070 0 0 {name=l109 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1130 0 0 {name=l110 sig_type=std_logic lab=sense_p}
T {common-mode sense, 80 kohm a side in two\npieces, against the ctle's 415 ohm loads} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1100 0 0 {name=R2
w=0.5e-6
l=78.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1070 0 0 {name=l111 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 300 1130 0 0 {name=l112 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=R3
w=0.5e-6
l=78.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1070 0 0 {name=l113 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 1130 0 0 {name=l114 sig_type=std_logic lab=sense_n}
T {as R1} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1100 0 0 {name=R4
w=0.5e-6
l=78.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 1070 0 0 {name=l115 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 900 1130 0 0 {name=l116 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=R5
w=0.5e-6
l=74.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1070 0 0 {name=l117 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 1130 0 0 {name=l118 sig_type=std_logic lab=auxp}
T {37.9 kohm, a code moves the gates\nby 2 I R, 24 mV at 0.31 uA} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1100 0 0 {name=R6
w=0.5e-6
l=74.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1070 0 0 {name=l119 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 1130 0 0 {name=l120 sig_type=std_logic lab=auxn}
T {as R5} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M26
l=2u
w=2u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1300 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1300 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1270 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l124 sig_type=std_logic lab=ibias}
T {diode for 6.25 uA from rx_bias, 20 units} 60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M27
l=2u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1300 0 0 {name=l125 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1300 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1270 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1330 0 0 {name=l128 sig_type=std_logic lab=cascode}
T {copy for the sinks, 1.25 uA} 360 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M28
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1300 0 0 {name=l129 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1300 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1330 0 0 {name=l132 sig_type=std_logic lab=src0}
T {0.31 uA unit in weak inversion,\nsaturated down to 0.19 V at ss and 125 C} 660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M29
l=2u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1300 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1300 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1270 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1330 0 0 {name=l136 sig_type=std_logic lab=src1}
T {two units} 960 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M30
l=2u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1300 0 0 {name=l137 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1300 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1270 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1330 0 0 {name=l140 sig_type=std_logic lab=src2}
T {four units} 1260 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M31
l=2u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1300 0 0 {name=l141 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1300 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1270 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1330 0 0 {name=l144 sig_type=std_logic lab=src3}
T {eight units} 1560 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M32
l=0.5u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1500 0 0 {name=l145 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 1500 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l147 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 1530 0 0 {name=l148 sig_type=std_logic lab=nbias}
T {cascode diode, holds the sink\nhalves at the diode's drain voltage} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M33
l=2u
w=0.3u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1500 0 0 {name=l149 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 1500 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1470 0 0 {name=l151 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 1530 0 0 {name=l152 sig_type=std_logic lab=vss}
T {diode, the copy over six units} 360 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M34
l=2u
w=0.3u
ng=1
m=11
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1500 0 0 {name=l153 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 1500 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1470 0 0 {name=l155 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 620 1530 0 0 {name=l156 sig_type=std_logic lab=vss}
T {half the full scale less 2 %,\nwhich the pmos units lose to\ntheir lower drain voltage} 660 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M35
l=2u
w=0.3u
ng=1
m=11
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1500 0 0 {name=l157 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 1500 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1470 0 0 {name=l159 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 920 1530 0 0 {name=l160 sig_type=std_logic lab=vss}
T {as M34} 960 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M36
l=0.5u
w=0.5u
ng=1
m=11
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1500 0 0 {name=l161 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 1500 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l163 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 1220 1530 0 0 {name=l164 sig_type=std_logic lab=sink_p}
T {cascode, sink set by M34 alone} 1260 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M37
l=0.5u
w=0.5u
ng=1
m=11
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1500 0 0 {name=l165 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 1500 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1470 0 0 {name=l167 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 1520 1530 0 0 {name=l168 sig_type=std_logic lab=sink_n}
T {as M36} 1560 1510 0 0 0.2 0.2 {}
C {rx_trim_steer.sym} 100 1700 0 0 {name=x1}
C {lab_pin.sym} 20 1670 0 0 {name=l169 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 1690 0 0 {name=l170 sig_type=std_logic lab=src0}
C {lab_pin.sym} 180 1670 0 1 {name=l171 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 180 1690 0 1 {name=l172 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 20 1730 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1740 0 0 {name=l174 sig_type=std_logic lab=vss}
C {rx_trim_steer.sym} 400 1700 0 0 {name=x2}
C {lab_pin.sym} 320 1670 0 0 {name=l175 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 1690 0 0 {name=l176 sig_type=std_logic lab=src1}
C {lab_pin.sym} 480 1670 0 1 {name=l177 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 480 1690 0 1 {name=l178 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 320 1730 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1740 0 0 {name=l180 sig_type=std_logic lab=vss}
C {rx_trim_steer.sym} 700 1700 0 0 {name=x3}
C {lab_pin.sym} 620 1670 0 0 {name=l181 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1690 0 0 {name=l182 sig_type=std_logic lab=src2}
C {lab_pin.sym} 780 1670 0 1 {name=l183 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 780 1690 0 1 {name=l184 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 620 1730 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1740 0 0 {name=l186 sig_type=std_logic lab=vss}
C {rx_trim_steer.sym} 1000 1700 0 0 {name=x4}
C {lab_pin.sym} 920 1670 0 0 {name=l187 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 920 1690 0 0 {name=l188 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1080 1670 0 1 {name=l189 sig_type=std_logic lab=auxp}
C {lab_pin.sym} 1080 1690 0 1 {name=l190 sig_type=std_logic lab=auxn}
C {lab_pin.sym} 920 1730 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1740 0 0 {name=l192 sig_type=std_logic lab=vss}
T {a high bit steers its units to auxp, which lowers the threshold} 0 1780 0 0 0.2 0.2 {}
