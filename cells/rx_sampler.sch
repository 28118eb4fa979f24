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
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail, 5 mV in 400 ps at ss and -40 C} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=intp}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=tail}
T {input pair, gain against kickback} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=intn}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, gain against kickback} 660 10 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 640 0 0 {name=l93 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 920 640 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 610 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 670 0 0 {name=l96 sig_type=std_logic lab=trimb0}
T {holds varactor, scaled} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 640 0 0 {name=l97 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 640 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 610 0 0 {name=l99 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1220 670 0 0 {name=l100 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 800 0 0 {name=l101 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 20 800 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l104 sig_type=std_logic lab=trimt0}
T {holds varactor, scaled} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 800 0 0 {name=l105 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 320 800 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 770 0 0 {name=l107 sig_type=std_logic lab=trimt0}
C {lab_pin.sym} 320 830 0 0 {name=l108 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 360 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 800 0 0 {name=l109 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 800 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l112 sig_type=std_logic lab=trimb1}
T {holds varactor, scaled} 660 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 800 0 0 {name=l113 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 800 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 770 0 0 {name=l115 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 920 830 0 0 {name=l116 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 960 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 800 0 0 {name=l117 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1220 800 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 770 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l120 sig_type=std_logic lab=trimt1}
T {holds varactor, scaled} 1260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 960 0 0 {name=l121 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 20 960 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 0 {name=l123 sig_type=std_logic lab=trimt1}
C {lab_pin.sym} 20 990 0 0 {name=l124 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 960 0 0 {name=l125 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 320 960 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 930 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 990 0 0 {name=l128 sig_type=std_logic lab=trimb2}
T {holds varactor, scaled} 360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 960 0 0 {name=l129 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 960 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 930 0 0 {name=l131 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 620 990 0 0 {name=l132 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 960 0 0 {name=l133 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 920 960 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 930 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 990 0 0 {name=l136 sig_type=std_logic lab=trimt2}
T {holds varactor, scaled} 960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M35
l=0.13u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 960 0 0 {name=l137 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1220 960 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 930 0 0 {name=l139 sig_type=std_logic lab=trimt2}
C {lab_pin.sym} 1220 990 0 0 {name=l140 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 1260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1120 0 0 {name=l141 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1120 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1090 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1150 0 0 {name=l144 sig_type=std_logic lab=trimb3}
T {holds varactor, scaled} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1120 0 0 {name=l145 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 320 1120 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1090 0 0 {name=l147 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 320 1150 0 0 {name=l148 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1120 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1120 0 0 {name=l149 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 620 1120 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1090 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1150 0 0 {name=l152 sig_type=std_logic lab=trimt3}
T {holds varactor, scaled} 660 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=M39
l=0.13u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1120 0 0 {name=l153 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 920 1120 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1090 0 0 {name=l155 sig_type=std_logic lab=trimt3}
C {lab_pin.sym} 920 1150 0 0 {name=l156 sig_type=std_logic lab=vss}
T {holds varactor, scaled} 960 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M40
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1120 0 0 {name=l157 sig_type=std_logic lab=intn}
C {lab_pin.sym} 1220 1120 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1090 0 0 {name=l159 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1220 1150 0 0 {name=l160 sig_type=std_logic lab=trimb0}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 1260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M41
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1280 0 0 {name=l161 sig_type=std_logic lab=intp}
C {lab_pin.sym} 20 1280 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l163 sig_type=std_logic lab=trimt0}
C {lab_pin.sym} 20 1310 0 0 {name=l164 sig_type=std_logic lab=trimt0}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1280 0 0 {name=M42
l=0.13u
w=1.1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1280 0 0 {name=l165 sig_type=std_logic lab=intn}
C {lab_pin.sym} 320 1280 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1250 0 0 {name=l167 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 320 1310 0 0 {name=l168 sig_type=std_logic lab=trimb1}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 360 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=M43
l=0.13u
w=1.1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1280 0 0 {name=l169 sig_type=std_logic lab=intp}
C {lab_pin.sym} 620 1280 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1250 0 0 {name=l171 sig_type=std_logic lab=trimt1}
C {lab_pin.sym} 620 1310 0 0 {name=l172 sig_type=std_logic lab=trimt1}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=M44
l=0.13u
w=1.1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1280 0 0 {name=l173 sig_type=std_logic lab=intn}
C {lab_pin.sym} 920 1280 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1250 0 0 {name=l175 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 920 1310 0 0 {name=l176 sig_type=std_logic lab=trimb2}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 960 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=M45
l=0.13u
w=1.1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1280 0 0 {name=l177 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1220 1280 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 0 {name=l179 sig_type=std_logic lab=trimt2}
C {lab_pin.sym} 1220 1310 0 0 {name=l180 sig_type=std_logic lab=trimt2}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M46
l=0.13u
w=1.1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1440 0 0 {name=l181 sig_type=std_logic lab=intn}
C {lab_pin.sym} 20 1440 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1410 0 0 {name=l183 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 20 1470 0 0 {name=l184 sig_type=std_logic lab=trimb3}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=M47
l=0.13u
w=1.1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1440 0 0 {name=l185 sig_type=std_logic lab=intp}
C {lab_pin.sym} 320 1440 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1410 0 0 {name=l187 sig_type=std_logic lab=trimt3}
C {lab_pin.sym} 320 1470 0 0 {name=l188 sig_type=std_logic lab=trimt3}
T {5 mV a step at tt, wider adds\nload as fast as it adds step} 360 1450 0 0 0.2 0.2 {}
