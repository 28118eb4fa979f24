* input stage offset in a burst, referred to the pins

.param rsource=50

vsupply vdd 0 {vdd}
vground vss 0 0
vlp lp_mode 0 0

* transmitter legs at 0.2 V, differential swept around zero
vcm cm 0 0.2
vsignal drive 0 dc 0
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
xbias ibias enable data_bias_en lp_mode bias_input bias_ctle bias_clock bias_limiter bias_delay vdd vdd vdd vss
+ rx_bias
xclock_diode bias_clock bias_clock vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xlimiter_diode bias_limiter bias_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xdelay_diode bias_delay bias_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd vss rx_input_stage

* ctle as the load, cal_en low, boost 0 and mid offset code as at 2 Gb/s
vcal cal_en 0 0
vboost0 boost0 0 0
vboost1 boost1 0 0
voffset0 offset0 0 0
voffset1 offset1 0 0
voffset2 offset2 0 0
voffset3 offset3 0 0
voffset4 offset4 0 {vdd}
xctle mid_p mid_n out_p out_n bias_ctle cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss rx_ctle

.control
set num_threads=1

* source differential of -10, 0 and +10 mV
dc vsignal -10m 10m 10m
let pins = v(pin_p) - v(pin_n)
let stage = v(mid_p) - v(mid_n)

* gain over the two outer points, offset at the middle one
let gain = (stage[2] - stage[0]) / (pins[2] - pins[0])
let offset = 1000 * stage[1] / gain
let pins_mv = 1000 * pins[1]
echo "gain = $&gain"
echo "offset_mv = $&offset"
echo "pins_mv = $&pins_mv"
.endc

.end
