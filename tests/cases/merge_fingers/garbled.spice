* a transistor card cut short
.subckt pair inp out tail vdd vss
X0 out inp sg13_lv_pmos ad=1p w=10u l=0.13u
.ends
