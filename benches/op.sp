* data path operating point in a burst and in the calibration state

.param rsource=50
.param idle=0

vsupply vdd 0 {vdd}
vground vss 0 0
vlp lp_mode 0 0
vinput_supply vdd_input 0 {vdd}
vctle_supply vdd_ctle 0 {vdd}

* transmitter legs held equal, 0.2 V in a burst and 1.2 V at lp-11
vcm cm 0 {0.2 + idle}
rsourcep cm pin_p {rsource}
rsourcen cm pin_n {rsource}
xpadp pin_p vdd vss rx_pad
xpadn pin_n vdd vss rx_pad
vterm term_en 0 {vdd * (1 - idle)}
xterm pin_p pin_n term_en vss rx_term

* bias
ibench vdd ibias 100u
venable enable 0 {vdd}
vdata_bias data_bias_en 0 {vdd}
xbias ibias enable data_bias_en lp_mode bias_input bias_ctle bias_clock bias_limiter bias_delay bias_trim_even
+ bias_trim_odd vdd vss rx_bias
xclock_diode bias_clock bias_clock vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xlimiter_diode bias_limiter bias_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xdelay_diode bias_delay bias_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd_input vss rx_input_stage

vcal cal_en 0 {vdd * idle}
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}
voffset0 offset0 0 0
voffset1 offset1 0 0
voffset2 offset2 0 0
voffset3 offset3 0 0
voffset4 offset4 0 {vdd}
xctle mid_p mid_n out_p out_n bias_ctle cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd_ctle vss rx_ctle

* even and odd samplers, trims at mid code
* Both clocks are held high, the phase that loads the ctle most in the ac bench. The gates draw no dc
* current, so the operating point does not depend on the phase.
vsample_clock sample_clock 0 {vdd}
vtrim_high trim_high 0 {vdd}
xeven out_p out_n sample_clock even even_n vss vss vss trim_high bias_trim_even vdd vss rx_sampler
xodd out_p out_n sample_clock odd odd_n vss vss vss trim_high bias_trim_odd vdd vss rx_sampler

* wire loads as in the data lane, routes between blocks only
xwire_pin_p pin_p vss cparasitic c=30f
xwire_pin_n pin_n vss cparasitic c=30f
xwire_mid_p mid_p vss cparasitic c=10f
xwire_mid_n mid_n vss cparasitic c=10f
xwire_out_p out_p vss cparasitic c=20f
xwire_out_n out_n vss cparasitic c=20f
xwire_even even vss cparasitic c=10f
xwire_odd odd vss cparasitic c=10f
xwire_even_n even_n vss cparasitic c=2f
xwire_odd_n odd_n vss cparasitic c=2f

.control
set num_threads=1
op

* tail headroom
let input_vsd = v(vdd_input) - v(xinput.tail)
let ctle_vsd_p = v(vdd_ctle) - v(xctle.src_p)
let ctle_vsd_n = v(vdd_ctle) - v(xctle.src_n)
let ctle_vsd = (ctle_vsd_p + ctle_vsd_n - abs(ctle_vsd_p - ctle_vsd_n)) / 2
let vsd_min = (input_vsd + ctle_vsd - abs(input_vsd - ctle_vsd)) / 2 * 1000
echo "tail_vsd_min_mv = $&vsd_min"
let input_vsd_mv = input_vsd * 1000
let ctle_vsd_mv = ctle_vsd * 1000
echo "tail_vsd_input_mv = $&input_vsd_mv"
echo "tail_vsd_ctle_mv = $&ctle_vsd_mv"

* currents
* The drawn ctle's devices are renumbered by extraction, so its supply current stands for its tails.
let input_tail = abs(@n.xinput.xm4.nsg13_lv_pmos[ids]) * 1e6
echo "tail_current_in_ua = $&input_tail"
let input_supply = -i(vinput_supply) * 1000
let ctle_supply = -i(vctle_supply) * 1000
echo "supply_input_ma = $&input_supply"
echo "supply_ctle_ma = $&ctle_supply"

* common modes
let pins_cm = (v(pin_p) + v(pin_n)) / 2
let input_cm = (v(mid_p) + v(mid_n)) / 2
let ctle_cm = (v(out_p) + v(out_n)) / 2
echo "cm_pins_v = $&pins_cm"
echo "cm_input_stage_v = $&input_cm"
echo "cm_ctle_v = $&ctle_cm"
set burst_cm = "$&input_cm"

* calibration state: pins at lp-11, termination off, inputs of the ctle shorted
alterparam idle=1
reset
op
let idle_cm = (v(mid_p) + v(mid_n)) / 2
let keeper_shift = (idle_cm - $burst_cm) * 1000
let idle_ctle_cm = (v(out_p) + v(out_n)) / 2
echo "cm_input_stage_lp11_v = $&idle_cm"
echo "keeper_cm_shift_mv = $&keeper_shift"
echo "cm_ctle_lp11_v = $&idle_ctle_cm"
.endc

.end
