* a netlist without capacitors, written for the net_caps tests
.subckt pair inp inn
R0 inp inn 1k
.ends pair
