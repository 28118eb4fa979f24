* ctle boost and data path gain from the pins, small signal

.param rsource=50
.param code=0 lp=0

vsupply vdd 0 {vdd}
vground vss 0 0
vlp lp_mode 0 {vdd * lp}

* transmitter, 50 ohm per leg at 0.2 V common mode
vcm cm 0 0.2
vsignal drive 0 dc 0 ac 1
esignalp tx_p cm drive 0 0.5
esignaln tx_n cm drive 0 -0.5
rsourcep tx_p pin_p {rsource}
rsourcen tx_n pin_n {rsource}

xpadp pin_p vdd vss rx_pad
xpadn pin_n vdd vss rx_pad
vterm term_en 0 {vdd}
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

xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd vss rx_input_stage

vcal cal_en 0 0
vboost0 boost0 0 {vdd * (code - 2 * floor(code / 2))}
vboost1 boost1 0 {vdd * floor(code / 2)}
voffset0 offset0 0 0
voffset1 offset1 0 0
voffset2 offset2 0 0
voffset3 offset3 0 0
voffset4 offset4 0 {vdd}
xctle mid_p mid_n out_p out_n bias_ctle cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss rx_ctle

* even and odd samplers, trims at mid code
* Both clocks are held high. A settled latch then pulls the drains of each input pair to ground, so
* the pairs sit in triode and load the ctle with their whole gate capacitance, more than in reset.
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

* gain of the ctle alone at 1 MHz and 1 GHz for each boost code
* lin 3 is used because lin 2 returns a single point in ngspice 45
ac lin 3 1e6 1e9
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
echo "boost0_db = $&boost"
* pins to ctle output at code 0, where the dc gain is highest
let pins_gain = db((v(out_p) - v(out_n)) / (v(pin_p) - v(pin_n)))
let dc_gain = pins_gain[0]
echo "dc_gain_db = $&dc_gain"

alterparam code=1
reset
ac lin 3 1e6 1e9
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
echo "boost1_db = $&boost"

alterparam code=2
reset
ac lin 3 1e6 1e9
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
echo "boost2_db = $&boost"

alterparam code=3
reset
ac lin 3 1e6 1e9
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
let ctle_dc = ctle_gain[0]
echo "boost_db = $&boost"
echo "ctle_dc_gain_db = $&ctle_dc"

* input stage bandwidth
ac dec 50 1e7 2e10
let stage_gain = db((v(mid_p) - v(mid_n)) / (v(pin_p) - v(pin_n)))
let stage_dc = stage_gain[0]
let stage_edge = stage_dc - 3
meas ac stage_bw when stage_gain = stage_edge fall=1
let stage_bw_ghz = stage_bw / 1e9
echo "input_gain_db = $&stage_dc"
echo "input_bw_ghz = $&stage_bw_ghz"

* lp_mode at code 0, tails halved by rx_bias
alterparam code=0
alterparam lp=1
reset
ac lin 3 1e6 5e8
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
echo "lp_boost0_500m_db = $&boost"
.endc

.end
