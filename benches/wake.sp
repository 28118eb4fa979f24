* data path wake from idle through lp-01 and lp-00 into a 0101 burst

.param rsource=50
* idle from the operating point until wake, 20 ns, as 100 ns gave the same settle time at tt
.param wake=20n
.param burst=120n

vsupply vdd 0 {vdd}
vground vss 0 0

* transmitter legs: lp levels, then 0 and 0.4 V open circuit with 100 ps edges
* the n leg steps to 0.4 V as its data source steps to -0.4 V, so it stays low for the first bit
vstate_p state_p 0 pwl(0 {vdd} {wake} {vdd} {wake + 1n} 0)
vdata_p tx_p state_p pulse(0 0.4 {burst} 125p 125p 375p 1n)
vstate_n state_n 0 pwl(0 {vdd} {wake + 50n} {vdd} {wake + 51n} 0 {burst} 0 {burst + 125p} 0.4)
vdata_n tx_n state_n pulse(0 -0.4 {burst} 125p 125p 375p 1n)
rsourcep tx_p pin_p {rsource}
rsourcen tx_n pin_n {rsource}

xpadp pin_p vdd vss rx_pad
xpadn pin_n vdd vss rx_pad
vterm term_en 0 pwl(0 0 {burst} 0 {burst + 100p} {vdd})
xterm pin_p pin_n term_en vss rx_term

* bias from the bench current, data tails enabled at the lp-01 edge
ibench vdd ibias 100u
venable enable 0 {vdd}
vdata_bias data_bias_en 0 pwl(0 0 {wake} 0 {wake + 100p} {vdd})
vlp lp_mode 0 0
xbias ibias enable data_bias_en lp_mode bias_input bias_ctle bias_clock bias_limiter bias_delay bias_trim_even
+ bias_trim_odd vdd vss rx_bias
xclock_diode bias_clock bias_clock vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xlimiter_diode bias_limiter bias_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xdelay_diode bias_delay bias_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd vss rx_input_stage

vcal cal_en 0 0
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}

* codes held through idle unless the run names others: the mid offset code, and the trims at either
* end, where each sampler's trim gates carry their largest differential (7.5 steps)
.param offset_code=16 trim_even_code=0 trim_odd_code=15
.csparam wake_time={wake}
.csparam even_code={trim_even_code}
.csparam odd_code={trim_odd_code}
voffset0 offset0 0 {vdd * (floor(offset_code / 1) - 2 * floor(offset_code / 2))}
voffset1 offset1 0 {vdd * (floor(offset_code / 2) - 2 * floor(offset_code / 4))}
voffset2 offset2 0 {vdd * (floor(offset_code / 4) - 2 * floor(offset_code / 8))}
voffset3 offset3 0 {vdd * (floor(offset_code / 8) - 2 * floor(offset_code / 16))}
voffset4 offset4 0 {vdd * (floor(offset_code / 16) - 2 * floor(offset_code / 32))}
xctle mid_p mid_n out_p out_n bias_ctle cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss rx_ctle

* even and odd samplers
* Both clocks are held high, the phase that loads the ctle most. A 1 GHz clock through stdcell
* drivers gives the same settle time at every corner for up to twice the CPU time.
vsample_clock sample_clock 0 {vdd}
vtrim_even0 trim_even0 0 {vdd * (floor(trim_even_code / 1) - 2 * floor(trim_even_code / 2))}
vtrim_even1 trim_even1 0 {vdd * (floor(trim_even_code / 2) - 2 * floor(trim_even_code / 4))}
vtrim_even2 trim_even2 0 {vdd * (floor(trim_even_code / 4) - 2 * floor(trim_even_code / 8))}
vtrim_even3 trim_even3 0 {vdd * (floor(trim_even_code / 8) - 2 * floor(trim_even_code / 16))}
vtrim_odd0 trim_odd0 0 {vdd * (floor(trim_odd_code / 1) - 2 * floor(trim_odd_code / 2))}
vtrim_odd1 trim_odd1 0 {vdd * (floor(trim_odd_code / 2) - 2 * floor(trim_odd_code / 4))}
vtrim_odd2 trim_odd2 0 {vdd * (floor(trim_odd_code / 4) - 2 * floor(trim_odd_code / 8))}
vtrim_odd3 trim_odd3 0 {vdd * (floor(trim_odd_code / 8) - 2 * floor(trim_odd_code / 16))}
xeven out_p out_n sample_clock even even_n trim_even0 trim_even1 trim_even2 trim_even3 bias_trim_even vdd vss
+ rx_sampler
xodd out_p out_n sample_clock odd odd_n trim_odd0 trim_odd1 trim_odd2 trim_odd3 bias_trim_odd vdd vss rx_sampler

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
* 200 ns of burst, whose last 20 windows give the final common mode, swing and trim differentials
tran 25p 320n 0 25p
linearize v(out_p) v(out_n) v(xeven.auxp) v(xeven.auxn) v(xodd.auxp) v(xodd.auxn)

* settling criterion: the ctle output is settled from the first 1 ns window (one period
* of the 0101 pattern) after which every window has its mean common mode and its
* peak-to-peak differential within 10 mV of their mean over the last 20 windows
let common = (v(out_p) + v(out_n)) / 2
let differential = v(out_p) - v(out_n)
let step = time[1] - time[0]
let per_window = floor(1n / step + 0.5)
let windows = floor(length(time) / per_window)
let even_cm = (v(xeven.auxp) + v(xeven.auxn)) / 2
let odd_cm = (v(xodd.auxp) + v(xodd.auxn)) / 2
let window_cm = vector(windows)
let window_swing = vector(windows)
let window_even_gap = vector(windows)
let window_odd_gap = vector(windows)
let index = 0
while index < windows
  let first = index * per_window
  let last = first + per_window - 1
  let window_cm[index] = mean(common[first, last])
  let window_swing[index] = vecmax(differential[first, last]) - vecmin(differential[first, last])
  let window_even_gap[index] = mean(even_cm[first, last]) - window_cm[index]
  let window_odd_gap[index] = mean(odd_cm[first, last]) - window_cm[index]
  let index = index + 1
end
let final_cm = mean(window_cm[windows - 20, windows - 1])
let final_swing = mean(window_swing[windows - 20, windows - 1])
let outside = (abs(window_cm - final_cm) gt 0.01) + (abs(window_swing - final_swing) gt 0.01)
let window_end = (vector(windows) + 1) * 1e-9
let last_outside = vecmax((outside gt 0) * window_end)
let ctle_settle = (last_outside - wake_time) * 1e9

* Each sampler's trim gates are settled from the last sample at which auxp - auxn lies more than a
* tenth of a trim step from its mean over the same 20 windows. The gates carry (code - 7.5) steps, so
* a step is that mean over the held code's distance from mid scale, and it is positive unless the
* trim steers the wrong way.
let trim_even = v(xeven.auxp) - v(xeven.auxn)
let trim_odd = v(xodd.auxp) - v(xodd.auxn)
let final_start = time[length(time) - 20 * per_window]
let final_stop = time[length(time) - 1]
meas tran trim_even_final avg trim_even from=$&final_start to=$&final_stop
meas tran trim_odd_final avg trim_odd from=$&final_start to=$&final_stop
let trim_even_step = trim_even_final / (even_code - 7.5)
let trim_odd_step = trim_odd_final / (odd_code - 7.5)
let trim_even_outside = abs(trim_even - trim_even_final) gt trim_even_step / 10
let trim_odd_outside = abs(trim_odd - trim_odd_final) gt trim_odd_step / 10
let trim_even_settle = (vecmax(trim_even_outside * time) - wake_time) * 1e9
let trim_odd_settle = (vecmax(trim_odd_outside * time) - wake_time) * 1e9

* the data path is settled once the ctle output and both trims are
let trim_settle = (trim_even_settle + trim_odd_settle + abs(trim_even_settle - trim_odd_settle)) / 2
let settle = (ctle_settle + trim_settle + abs(ctle_settle - trim_settle)) / 2
let trim_even_step_mv = trim_even_step * 1000
let trim_odd_step_mv = trim_odd_step * 1000
echo "ctle_settle_ns = $&ctle_settle"
echo "trim_even_settle_ns = $&trim_even_settle"
echo "trim_odd_settle_ns = $&trim_odd_settle"
echo "trim_even_step_mv = $&trim_even_step_mv"
echo "trim_odd_step_mv = $&trim_odd_step_mv"
if (trim_even_step gt 0) * (trim_odd_step gt 0)
  echo "settle_ns = $&settle"
else
  echo "no settle time: a trim differential has the wrong sign for its held code"
end

* The gap between the trim gates' common mode and the ctle output's is printed apart from settle_ns.
* It moves the step by about 0.6 % a mV, so within 2 mV a full-scale code's threshold is within a
* tenth of a step.
let even_gap_outside = abs(window_even_gap - mean(window_even_gap[windows - 20, windows - 1])) gt 2m
let odd_gap_outside = abs(window_odd_gap - mean(window_odd_gap[windows - 20, windows - 1])) gt 2m
let even_gap_settle = (vecmax(even_gap_outside * window_end) - wake_time) * 1e9
let odd_gap_settle = (vecmax(odd_gap_outside * window_end) - wake_time) * 1e9
let trim_gap_settle = (even_gap_settle + odd_gap_settle + abs(even_gap_settle - odd_gap_settle)) / 2
echo "trim_gap_settle_ns = $&trim_gap_settle"

let final_cm_v = final_cm
let final_swing_mv = final_swing * 1000
echo "final_cm_v = $&final_cm_v"
echo "final_swing_mv = $&final_swing_mv"
.endc

.end
