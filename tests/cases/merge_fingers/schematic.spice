* schematic of the fingers case: the pair device drawn with its source on out, and the device on vss
.subckt pair inp out tail vdd vss
XM8 tail inp out vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XM9 out inp vss vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
.ends

.subckt other a b
XM1 a b a b sg13_lv_pmos w=10u l=0.5u ng=1 m=1
.ends
