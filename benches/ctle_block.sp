* ctle boost at code 3, the ctle between its own input stage and samplers

vsupply vdd 0 {vdd}
vground vss 0 0
vlp lp_mode 0 0

* transmitter, 50 ohm per leg at 0.2 V common mode
vcm cm 0 0.2
vsignal drive 0 dc 0 ac 1
esignalp tx_p cm drive 0 0.5
esignaln tx_n cm drive 0 -0.5
rsourcep tx_p pin_p 50
rsourcen tx_n pin_n 50

* bias, from the slice's bias block
ibench vdd ibias 100u
venable enable 0 {vdd}
vdata_bias data_bias_en 0 {vdd}
xbias ibias enable data_bias_en lp_mode bias_input bias_ctle bias_clock bias_limiter bias_delay bias_trim_even
+ bias_trim_odd vdd vss rx_bias
xclock_diode bias_clock bias_clock vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xlimiter_diode bias_limiter bias_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xdelay_diode bias_delay bias_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd vss rx_input_stage

* boost code 3, offset code 16
vcal cal_en 0 0
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}
voffset0 offset0 0 0
voffset1 offset1 0 0
voffset2 offset2 0 0
voffset3 offset3 0 0
voffset4 offset4 0 {vdd}
xctle mid_p mid_n out_p out_n bias_ctle cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss rx_ctle

* even and odd samplers with clocks held high, the phase that loads the ctle most
vsample_clock sample_clock 0 {vdd}
vtrim_high trim_high 0 {vdd}
xeven out_p out_n sample_clock even even_n vss vss vss trim_high bias_trim_even vdd vss rx_sampler
xodd out_p out_n sample_clock odd odd_n vss vss vss trim_high bias_trim_odd vdd vss rx_sampler

* inter-block wires of the data lane
xwire_mid_p mid_p vss cparasitic c=10f
xwire_mid_n mid_n vss cparasitic c=10f
xwire_out_p out_p vss cparasitic c=20f
xwire_out_n out_n vss cparasitic c=20f

.control
set num_threads=1

* lin 3 because lin 2 returns a single point in ngspice 45
ac lin 3 1e6 1e9
let ctle_gain = db((v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n)))
let boost = ctle_gain[2] - ctle_gain[0]
let ctle_dc = ctle_gain[0]
echo "boost_db = $&boost"
echo "dc_gain_db = $&ctle_dc"
.endc

.end
