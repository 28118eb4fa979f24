* The clock lane is always in HS while enable is high, so its termination follows enable.
.subckt rx_clock_lane cp cn clk clkb enable ib_in ib_limiter ib_delay delay_therm0 delay_therm1 delay_therm2
+ delay_therm3 delay_therm4 delay_therm5 delay_therm6 delay_therm7 delay_therm8 delay_therm9 delay_therm10 delay_therm11
+ delay_therm12 delay_therm13 delay_therm14 delay_therm15 lp_mode vdd vss

* pins
xpadp cp vdd vss rx_pad
xpadn cn vdd vss rx_pad
xterm cp cn enable vss rx_term

* clock path
xinput cp cn stage_p stage_n ib_in enable vdd vss rx_input_stage
xlimiter stage_p stage_n limit_p limit_n ib_limiter vdd vss rx_cml_limiter
xconvert limit_p limit_n cmos_p cmos_n vdd vss rx_cml2cmos
xdelay cmos_p cmos_n clk clkb delay_therm0 delay_therm1 delay_therm2 delay_therm3 delay_therm4 delay_therm5 delay_therm6
+ delay_therm7 delay_therm8 delay_therm9 delay_therm10 delay_therm11 delay_therm12 delay_therm13 delay_therm14 delay_therm15
+ lp_mode ib_delay vdd vss rx_clock_delay

* wire loads at 0.2 fF/um of routed metal
* pad to termination and input pair, 150 um
xwire_cp cp vss cparasitic c=30f
xwire_cn cn vss cparasitic c=30f
* stage to stage, 50 um
xwire_stage_p stage_p vss cparasitic c=10f
xwire_stage_n stage_n vss cparasitic c=10f
xwire_limit_p limit_p vss cparasitic c=10f
xwire_limit_n limit_n vss cparasitic c=10f
xwire_cmos_p cmos_p vss cparasitic c=10f
xwire_cmos_n cmos_n vss cparasitic c=10f
.ends
