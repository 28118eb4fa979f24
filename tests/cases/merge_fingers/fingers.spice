* two fingers of one pair device, one of them reversed, a dummy and a finger on another net
.subckt pair inp out tail vdd vss
X0 out inp tail vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.13u pre_layout=0
X1 tail inp out vdd sg13_lv_pmos ad=2p pd=6u as=6p ps=12u
+ w=10u l=0.13u pre_layout=0
X2 out inp tail vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.5u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X4 out inp vss vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.13u pre_layout=0
X5 out vss vss rppd l=3.4u w=2u
Cw0 out vss 1.5e-15
.ends
