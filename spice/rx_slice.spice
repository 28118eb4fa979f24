.subckt rx_slice dp dn cp cn ibias enable data_bias_en term_en cal_en lp_mode boost0 boost1
+ offset0 offset1 offset2 offset3 offset4 trim_even0 trim_even1 trim_even2 trim_even3
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 delay_therm0 delay_therm1 delay_therm2 delay_therm3 delay_therm4
+ delay_therm5 delay_therm6 delay_therm7 delay_therm8 delay_therm9 delay_therm10 delay_therm11 delay_therm12
+ delay_therm13 delay_therm14 delay_therm15
+ data0 data1 data2 data3 data4 data5 data6 data7 clk_word lp_dp lp_dn vdd vss

xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd vdd vss
+ rx_bias

xdata dp dn clk clkb ib_in_data ib_ctle ib_trim_even ib_trim_odd data_bias_en term_en cal_en lp_mode boost0 boost1
+ offset0 offset1 offset2 offset3 offset4 trim_even0 trim_even1 trim_even2 trim_even3
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 data0 data1 data2 data3 data4 data5 data6 data7
+ clk_word lp_dp lp_dn vdd vss rx_data_lane

xclock cp cn clk clkb enable ib_in_clk ib_limiter ib_delay delay_therm0 delay_therm1 delay_therm2 delay_therm3
+ delay_therm4 delay_therm5 delay_therm6 delay_therm7 delay_therm8 delay_therm9 delay_therm10 delay_therm11 delay_therm12
+ delay_therm13 delay_therm14 delay_therm15 lp_mode vdd vss rx_clock_lane

* wire loads at 0.2 fF/um of routed metal
* clock drivers to the data lane, 300 um
xwire_clk clk vss cparasitic c=60f
xwire_clkb clkb vss cparasitic c=60f
* bias lines, 400 um each
xwire_ib_in_data ib_in_data vss cparasitic c=80f
xwire_ib_ctle ib_ctle vss cparasitic c=80f
xwire_ib_in_clk ib_in_clk vss cparasitic c=80f
xwire_ib_limiter ib_limiter vss cparasitic c=80f
xwire_ib_delay ib_delay vss cparasitic c=80f
xwire_ib_trim_even ib_trim_even vss cparasitic c=80f
xwire_ib_trim_odd ib_trim_odd vss cparasitic c=80f
.ends
