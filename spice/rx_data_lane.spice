.subckt rx_data_lane dp dn clk clkb ib_in ib_ctle ib_trim_even ib_trim_odd data_bias_en term_en cal_en lp_mode boost0 boost1
+ offset0 offset1 offset2 offset3 offset4 trim_even0 trim_even1 trim_even2 trim_even3
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 data0 data1 data2 data3 data4 data5 data6 data7
+ clk_word lp_dp lp_dn vdd vss

* pins
xpadp dp vdd vss rx_pad
xpadn dn vdd vss rx_pad
xterm dp dn term_en vss rx_term
xlp dp dn lp_dp lp_dn vdd vss rx_lp_detect

* analog path
xinput dp dn stage_p stage_n ib_in data_bias_en vdd vss rx_input_stage
xctle stage_p stage_n ctle_p ctle_n ib_ctle cal_en lp_mode boost0 boost1
+ offset0 offset1 offset2 offset3 offset4 vdd vss rx_ctle

* samplers, even on clk and odd on clkb
xeven ctle_p ctle_n clk even even_n trim_even0 trim_even1 trim_even2 trim_even3 ib_trim_even vdd vss rx_sampler
xodd ctle_p ctle_n clkb odd odd_n trim_odd0 trim_odd1 trim_odd2 trim_odd3 ib_trim_odd vdd vss rx_sampler

xdemux even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd vss rx_demux

* wire loads at 0.2 fF/um of routed metal, each a route between blocks; the wiring inside the drawn
* CTLE comes with its extracted netlist
* pad to termination, detector and input pair, 150 um
xwire_dp dp vss cparasitic c=30f
xwire_dn dn vss cparasitic c=30f
* input stage to CTLE, 50 um
xwire_stage_p stage_p vss cparasitic c=10f
xwire_stage_n stage_n vss cparasitic c=10f
* CTLE to both samplers, 100 um
xwire_ctle_p ctle_p vss cparasitic c=20f
xwire_ctle_n ctle_n vss cparasitic c=20f
* sampler outputs to the demux, 50 um
xwire_even even vss cparasitic c=10f
xwire_odd odd vss cparasitic c=10f
xwire_even_n even_n vss cparasitic c=2f
xwire_odd_n odd_n vss cparasitic c=2f
* clocks across both samplers and the demux, 150 um
xwire_clk clk vss cparasitic c=30f
xwire_clkb clkb vss cparasitic c=30f
.ends
