* the sampler's pairs with known totals, intp 10 % over intn, written for the net_caps tests
.subckt sampler inp inn clk outp outn vdd vss
C0 inp vss 10f
C1 inn vss 10f
C2 intp vss 22f
C3 intn vss 20f
C4 regp vdd 8f
C5 regn vdd 8.1f
C6 auxp vss 50f
C7 auxn vss 50f
C8 outp vdd 6f
C9 outn vdd 6f
C10 regp winp 1f
C11 regn winn 1f
.ends sampler
