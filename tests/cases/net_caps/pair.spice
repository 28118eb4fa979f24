* two differential pairs with known couplings, written for the net_caps tests
.subckt pair inp inn vdd vss
X0 src_p inp fold_n src_p sg13_lv_pmos w=10u l=0.13u
X1 src_n inn fold_p src_n sg13_lv_pmos w=10u l=0.13u
C0 inp inn 10f
C1 inp vss 4f
C2 inn vss 2f
C3 inp src_n 1f
C4 src_p vdd 1.5e-14
C5 src_n vdd
+ 0.015p
C6 src_p src_n 3f
C7 src_p src_p 5f
.ends pair
