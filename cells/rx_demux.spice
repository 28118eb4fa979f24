.subckt rx_demux even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd vss

xtie high vdd vss sg13g2_tiehi

* four phases of 250 MHz, one clock apart
* The two-bit johnson counter has no unused state, so it needs no reset. It runs on clkb, which
* places each even capture half a period after the even sample.
xcount1 count1 count1n clkb count2n high vdd vss sg13g2_dfrbp_1
xcount2 count2 count2n clkb count1 high vdd vss sg13g2_dfrbp_1
xload load count1 vdd vss sg13g2_buf_2

* the same phases half a period later for the odd captures
xretime1 late1 late1n clk count1 high vdd vss sg13g2_dfrbp_1
xretime2 late2 late2n clk count2 high vdd vss sg13g2_dfrbp_1

* even captures
* even0 shares the buffered load clock with the word register to avoid a hold race.
xeven0 even0 load even high vdd vss sg13g2_dfrbpq_1
xeven1 even1 count2 even high vdd vss sg13g2_dfrbpq_1
xeven2 even2 count1n even high vdd vss sg13g2_dfrbpq_1
xeven3 even3 count2n even high vdd vss sg13g2_dfrbpq_1

* odd captures
xodd0 odd0 late1 odd high vdd vss sg13g2_dfrbpq_1
xodd1 odd1 late2 odd high vdd vss sg13g2_dfrbpq_1
xodd2 odd2 late1n odd high vdd vss sg13g2_dfrbpq_1
xodd3 odd3 late2n odd high vdd vss sg13g2_dfrbpq_1

* word register
* Bits land in time order: data0 = even0, data1 = odd0, data2 = even1, data3 = odd1, data4 = even2,
* data5 = odd2, data6 = even3, data7 = odd3. Even bits sit on data0, 2, 4 and 6, and each odd bit was
* sampled half a period after the even bit below it.
xdata0 data0 load even0 high vdd vss sg13g2_dfrbpq_1
xdata1 data1 load odd0 high vdd vss sg13g2_dfrbpq_1
xdata2 data2 load even1 high vdd vss sg13g2_dfrbpq_1
xdata3 data3 load odd1 high vdd vss sg13g2_dfrbpq_1
xdata4 data4 load even2 high vdd vss sg13g2_dfrbpq_1
xdata5 data5 load odd2 high vdd vss sg13g2_dfrbpq_1
xdata6 data6 load even3 high vdd vss sg13g2_dfrbpq_1
xdata7 data7 load odd3 high vdd vss sg13g2_dfrbpq_1

* word clock, toggled two clocks after each load
xdivide8 divide8 divide8n count1n divide8n high vdd vss sg13g2_dfrbp_1
xword clk_word divide8 vdd vss sg13g2_buf_4

.ends
