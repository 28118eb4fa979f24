* generated from model/channel.py by build/venv/bin/python tools/gen_channel.py, do not edit

.subckt channel_flex ap an bp bn
rp1 ap p1 2.072500e-01
lp1 p1 mp 1.381667e-09
rn1 an n1 2.072500e-01
ln1 n1 mn 1.381667e-09
k1 lp1 ln1 0.125000
cpa ap 0 1.983618e-13
cna an 0 1.983618e-13
cma ap an 2.088019e-14
cpb bp 0 1.983618e-13
cnb bn 0 1.983618e-13
cmb bp bn 2.088019e-14
cpm mp 0 3.967236e-13
rploss0 mp ploss0 5.552390e+04
cploss0 ploss0 0 2.713715e-14
rploss1 mp ploss1 1.021394e+04
cploss1 ploss1 0 1.682810e-14
rploss2 mp ploss2 1.483463e+03
cploss2 ploss2 0 2.019957e-14
cnm mn 0 3.967236e-13
rnloss0 mn nloss0 5.552390e+04
cnloss0 nloss0 0 2.713715e-14
rnloss1 mn nloss1 1.021394e+04
cnloss1 nloss1 0 1.682810e-14
rnloss2 mn nloss2 1.483463e+03
cnloss2 nloss2 0 2.019957e-14
cmm mp mn 4.176038e-14
rmloss0 mp mloss0 5.274770e+05
cmloss0 mloss0 mn 2.856542e-15
rmloss1 mp mloss1 9.703241e+04
cmloss1 mloss1 mn 1.771379e-15
rmloss2 mp mloss2 1.409290e+04
cmloss2 mloss2 mn 2.126271e-15
rp2 mp p2 2.072500e-01
lp2 p2 p3 1.381667e-09
rpskin0 p3 pskin0 1.426738e-01
lpskin0 p3 pskin0 1.325143e-08
rpskin1 pskin0 pskin1 3.341844e-01
lpskin1 pskin0 pskin1 1.718434e-09
rpskin2 pskin1 pskin2 7.654722e-01
lpskin2 pskin1 pskin2 4.887834e-10
rpskin3 pskin2 pskin3 1.804111e+00
lpskin3 pskin2 pskin3 1.901408e-10
rpskin4 pskin3 bp 1.517166e+01
lpskin4 pskin3 bp 1.207322e-10
rn2 mn n2 2.072500e-01
ln2 n2 n3 1.381667e-09
rnskin0 n3 nskin0 1.426738e-01
lnskin0 n3 nskin0 1.325143e-08
rnskin1 nskin0 nskin1 3.341844e-01
lnskin1 nskin0 nskin1 1.718434e-09
rnskin2 nskin1 nskin2 7.654722e-01
lnskin2 nskin1 nskin2 4.887834e-10
rnskin3 nskin2 nskin3 1.804111e+00
lnskin3 nskin2 nskin3 1.901408e-10
rnskin4 nskin3 bn 1.517166e+01
lnskin4 nskin3 bn 1.207322e-10
k2 lp2 ln2 0.125000
.ends

.subckt channel_board ap an bp bn
rp1 ap p1 2.083333e-02
lp1 p1 mp 1.416667e-09
rn1 an n1 2.083333e-02
ln1 n1 mn 1.416667e-09
k1 lp1 ln1 0.117647
cpa ap 0 2.007678e-13
cna an 0 2.007678e-13
cma ap an 2.007678e-14
cpb bp 0 2.007678e-13
cnb bn 0 2.007678e-13
cmb bp bn 2.007678e-14
cpm mp 0 4.015357e-13
rploss0 mp ploss0 4.933612e+04
cploss0 ploss0 0 3.062816e-14
rploss1 mp ploss1 9.080489e+03
cploss1 ploss1 0 1.898876e-14
rploss2 mp ploss2 1.326901e+03
cploss2 ploss2 0 2.272844e-14
cnm mn 0 4.015357e-13
rnloss0 mn nloss0 4.933612e+04
cnloss0 nloss0 0 3.062816e-14
rnloss1 mn nloss1 9.080489e+03
cnloss1 nloss1 0 1.898876e-14
rnloss2 mn nloss2 1.326901e+03
cnloss2 nloss2 0 2.272844e-14
cmm mp mn 4.015357e-14
rmloss0 mp mloss0 4.933612e+05
cmloss0 mloss0 mn 3.062816e-15
rmloss1 mp mloss1 9.080489e+04
cmloss1 mloss1 mn 1.898876e-15
rmloss2 mp mloss2 1.326901e+04
cmloss2 mloss2 mn 2.272844e-15
rp2 mp p2 2.083333e-02
lp2 p2 p3 1.416667e-09
rpskin0 p3 pskin0 7.326573e-02
lpskin0 p3 pskin0 6.769475e-09
rpskin1 pskin0 pskin1 1.719554e-01
lpskin1 pskin0 pskin1 8.764940e-10
rpskin2 pskin1 pskin2 3.939261e-01
lpskin2 pskin1 pskin2 2.489457e-10
rpskin3 pskin2 pskin3 9.273143e-01
lpskin3 pskin2 pskin3 9.677710e-11
rpskin4 pskin3 bp 7.750950e+00
lpskin4 pskin3 bp 6.168010e-11
rn2 mn n2 2.083333e-02
ln2 n2 n3 1.416667e-09
rnskin0 n3 nskin0 7.326573e-02
lnskin0 n3 nskin0 6.769475e-09
rnskin1 nskin0 nskin1 1.719554e-01
lnskin1 nskin0 nskin1 8.764940e-10
rnskin2 nskin1 nskin2 3.939261e-01
lnskin2 nskin1 nskin2 2.489457e-10
rnskin3 nskin2 nskin3 9.273143e-01
lnskin3 nskin2 nskin3 9.677710e-11
rnskin4 nskin3 bn 7.750950e+00
lnskin4 nskin3 bn 6.168010e-11
k2 lp2 ln2 0.117647
.ends

.subckt channel inp inn outp outn
xflex1 inp inn flex_p1 flex_n1 channel_flex
xflex2 flex_p1 flex_n1 flex_p2 flex_n2 channel_flex
xflex3 flex_p2 flex_n2 flex_p3 flex_n3 channel_flex
xflex4 flex_p3 flex_n3 flex_p4 flex_n4 channel_flex
xflex5 flex_p4 flex_n4 flex_p5 flex_n5 channel_flex
xflex6 flex_p5 flex_n5 flex_p6 flex_n6 channel_flex
xflex7 flex_p6 flex_n6 flex_p7 flex_n7 channel_flex
xflex8 flex_p7 flex_n7 flex_p8 flex_n8 channel_flex
xflex9 flex_p8 flex_n8 flex_p9 flex_n9 channel_flex
xflex10 flex_p9 flex_n9 flex_p10 flex_n10 channel_flex
xflex11 flex_p10 flex_n10 flex_p11 flex_n11 channel_flex
xflex12 flex_p11 flex_n11 flex_p12 flex_n12 channel_flex
xflex13 flex_p12 flex_n12 flex_p13 flex_n13 channel_flex
xflex14 flex_p13 flex_n13 flex_p14 flex_n14 channel_flex
xflex15 flex_p14 flex_n14 flex_p15 flex_n15 channel_flex
xflex16 flex_p15 flex_n15 flex_p16 flex_n16 channel_flex
xflex17 flex_p16 flex_n16 flex_p17 flex_n17 channel_flex
xflex18 flex_p17 flex_n17 flex_p18 flex_n18 channel_flex
xflex19 flex_p18 flex_n18 flex_p19 flex_n19 channel_flex
xflex20 flex_p19 flex_n19 flex_p20 flex_n20 channel_flex
xflex21 flex_p20 flex_n20 flex_p21 flex_n21 channel_flex
xflex22 flex_p21 flex_n21 flex_p22 flex_n22 channel_flex
xflex23 flex_p22 flex_n22 flex_p23 flex_n23 channel_flex
xflex24 flex_p23 flex_n23 flex_p24 flex_n24 channel_flex
xflex25 flex_p24 flex_n24 flex_p25 flex_n25 channel_flex
xflex26 flex_p25 flex_n25 flex_p26 flex_n26 channel_flex
xflex27 flex_p26 flex_n26 flex_p27 flex_n27 channel_flex
xflex28 flex_p27 flex_n27 flex_p28 flex_n28 channel_flex
xflex29 flex_p28 flex_n28 flex_p29 flex_n29 channel_flex
xflex30 flex_p29 flex_n29 flex_p30 flex_n30 channel_flex
xflex31 flex_p30 flex_n30 flex_p31 flex_n31 channel_flex
xflex32 flex_p31 flex_n31 flex_p32 flex_n32 channel_flex
xflex33 flex_p32 flex_n32 flex_p33 flex_n33 channel_flex
xflex34 flex_p33 flex_n33 flex_p34 flex_n34 channel_flex
xflex35 flex_p34 flex_n34 flex_p35 flex_n35 channel_flex
xflex36 flex_p35 flex_n35 flex_p36 flex_n36 channel_flex
xflex37 flex_p36 flex_n36 flex_p37 flex_n37 channel_flex
xflex38 flex_p37 flex_n37 flex_p38 flex_n38 channel_flex
xflex39 flex_p38 flex_n38 flex_p39 flex_n39 channel_flex
xflex40 flex_p39 flex_n39 flex_p40 flex_n40 channel_flex
xflex41 flex_p40 flex_n40 flex_p41 flex_n41 channel_flex
xflex42 flex_p41 flex_n41 flex_p42 flex_n42 channel_flex
xflex43 flex_p42 flex_n42 flex_p43 flex_n43 channel_flex
xflex44 flex_p43 flex_n43 flex_p44 flex_n44 channel_flex
xflex45 flex_p44 flex_n44 flex_p45 flex_n45 channel_flex
xflex46 flex_p45 flex_n45 flex_p46 flex_n46 channel_flex
xflex47 flex_p46 flex_n46 flex_p47 flex_n47 channel_flex
xflex48 flex_p47 flex_n47 flex_endp flex_endn channel_flex
xboard1 flex_endp flex_endn board_p1 board_n1 channel_board
xboard2 board_p1 board_n1 board_p2 board_n2 channel_board
xboard3 board_p2 board_n2 board_p3 board_n3 channel_board
xboard4 board_p3 board_n3 board_p4 board_n4 channel_board
xboard5 board_p4 board_n4 board_p5 board_n5 channel_board
xboard6 board_p5 board_n5 board_p6 board_n6 channel_board
xboard7 board_p6 board_n6 board_p7 board_n7 channel_board
xboard8 board_p7 board_n7 board_p8 board_n8 channel_board
xboard9 board_p8 board_n8 board_p9 board_n9 channel_board
xboard10 board_p9 board_n9 board_p10 board_n10 channel_board
xboard11 board_p10 board_n10 board_p11 board_n11 channel_board
xboard12 board_p11 board_n11 board_p12 board_n12 channel_board
xboard13 board_p12 board_n12 board_p13 board_n13 channel_board
xboard14 board_p13 board_n13 board_p14 board_n14 channel_board
xboard15 board_p14 board_n14 board_p15 board_n15 channel_board
xboard16 board_p15 board_n15 board_p16 board_n16 channel_board
xboard17 board_p16 board_n16 board_p17 board_n17 channel_board
xboard18 board_p17 board_n17 board_p18 board_n18 channel_board
xboard19 board_p18 board_n18 board_p19 board_n19 channel_board
xboard20 board_p19 board_n19 board_p20 board_n20 channel_board
xboard21 board_p20 board_n20 board_p21 board_n21 channel_board
xboard22 board_p21 board_n21 board_p22 board_n22 channel_board
xboard23 board_p22 board_n22 board_p23 board_n23 channel_board
xboard24 board_p23 board_n23 board_p24 board_n24 channel_board
xboard25 board_p24 board_n24 board_p25 board_n25 channel_board
xboard26 board_p25 board_n25 board_p26 board_n26 channel_board
xboard27 board_p26 board_n26 board_p27 board_n27 channel_board
xboard28 board_p27 board_n27 board_p28 board_n28 channel_board
xboard29 board_p28 board_n28 board_p29 board_n29 channel_board
xboard30 board_p29 board_n29 board_p30 board_n30 channel_board
xboard31 board_p30 board_n30 board_p31 board_n31 channel_board
xboard32 board_p31 board_n31 board_p32 board_n32 channel_board
xboard33 board_p32 board_n32 board_p33 board_n33 channel_board
xboard34 board_p33 board_n33 board_p34 board_n34 channel_board
xboard35 board_p34 board_n34 board_p35 board_n35 channel_board
xboard36 board_p35 board_n35 outp outn channel_board
.ends channel
