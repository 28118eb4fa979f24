* an area that is no number
.subckt pair inp out tail vdd vss
X0 out inp tail vdd sg13_lv_pmos ad=one pd=4u as=3p ps=8u w=10u l=0.13u
.ends
