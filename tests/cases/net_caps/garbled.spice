* a capacitor without a readable value, written for the net_caps tests
.subckt pair inp inn
C0 inp inn ten
.ends pair
