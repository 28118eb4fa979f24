* bias mirror currents, gating and wake timing

vsupply vdd 0 {vdd}
vground vss 0 0
ibench vdd ibias 100u
ven enable 0 {vdd}
vlp lp_mode 0 0
vdata data_bias_en 0 dc {vdd} pulse({vdd} 0 100n 100p 100p 300n 1u)

xbias ibias enable data_bias_en lp_mode out_in_data out_ctle out_in_clk out_limiter out_delay out_trim_even out_trim_odd
+ vdd vss rx_bias

* each block holds a diode-connected pmos at its ibias pin and mirrors it into its tail
vsense_in_data load_in_data out_in_data 0
vsense_ctle load_ctle out_ctle 0
vsense_in_clk load_in_clk out_in_clk 0
vsense_limiter load_limiter out_limiter 0
vsense_delay load_delay out_delay 0
vsense_trim_even load_trim_even out_trim_even 0
vsense_trim_odd load_trim_odd out_trim_odd 0
xdiode_in_data load_in_data load_in_data vdd vdd sg13_lv_pmos w=15u l=0.3u ng=1 m=1
xdiode_ctle load_ctle load_ctle vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1
xdiode_in_clk load_in_clk load_in_clk vdd vdd sg13_lv_pmos w=15u l=0.3u ng=1 m=1
xdiode_limiter load_limiter load_limiter vdd vdd sg13_lv_pmos w=15u l=0.3u ng=1 m=1
xdiode_delay load_delay load_delay vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8
* the sampler's trim diode
xdiode_trim_even load_trim_even load_trim_even vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=20
xdiode_trim_odd load_trim_odd load_trim_odd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=20

* tails with the gate area of the blocks, all mirrors of the ctle lumped into one
xtail_in_data tail_in_data load_in_data vdd vdd sg13_lv_pmos w=600u l=0.3u ng=40 m=1
xtail_ctle tail_ctle load_ctle vdd vdd sg13_lv_pmos w=970u l=0.5u ng=60 m=1
xtail_in_clk tail_in_clk load_in_clk vdd vdd sg13_lv_pmos w=600u l=0.3u ng=40 m=1
xtail_limiter tail_limiter load_limiter vdd vdd sg13_lv_pmos w=600u l=0.3u ng=40 m=1
xtail_delay tail_delay load_delay vdd vdd sg13_lv_pmos w=300u l=0.3u ng=20 m=1
vtail_in_data tail_in_data vss 0.6
vtail_ctle tail_ctle vss 0.6
vtail_in_clk tail_in_clk vss 0.6
vtail_limiter tail_limiter vss 0.6
vtail_delay tail_delay vss 0.6

* data lane in idle on its own supply: bias gated off, pins at lp-11, termination off, clocks low
vdata_supply vdd_data 0 {vdd}
vidle_data idle_data_en 0 0
vlp11 lp11 0 1.2
ibench_idle vdd idle_ibias 100u
xidle_bias idle_ibias enable idle_data_en lp_mode idle_in_data idle_ctle idle_in_clk idle_limiter idle_delay idle_trim_even
+ idle_trim_odd vdd vss rx_bias
xidle_clock idle_in_clk idle_in_clk vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xidle_limiter idle_limiter idle_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xidle_delay idle_delay idle_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xidle_input lp11 lp11 idle_mid_p idle_mid_n idle_in_data idle_data_en vdd_data vss rx_input_stage
xidle_ctle idle_mid_p idle_mid_n idle_out_p idle_out_n idle_ctle vss lp_mode vdd_data vdd_data vss vss vss vss vdd_data
+ vdd_data vss rx_ctle
xidle_even idle_out_p idle_out_n vss idle_even idle_even_n vss vss vss vdd_data idle_trim_even vdd_data vss rx_sampler
xidle_odd idle_out_p idle_out_n vss idle_odd idle_odd_n vss vss vss vdd_data idle_trim_odd vdd_data vss rx_sampler
xidle_lp lp11 lp11 idle_lp_dp idle_lp_dn vdd_data vss rx_lp_detect
* An operating point leaves the samplers' output latches at their balance point, where they draw
* 8 uA each. A short transient from resolved latches gives the current they draw in use.
.ic v(idle_even)=0 v(idle_odd)=0

* gear, because trapezoidal integration rings in the branch currents once the mirrors settle
.option method=gear

.control
set num_threads=1

* data_bias_en falls at 100 ns and rises at 400 ns
tran 50p 800n 0 100p
let fall_mid = 100.05n
let rise_mid = 400.15n
let out_on = 0
foreach name vsense_in_data vsense_ctle
  let wave = abs(i($name))
  let final = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 0.01 * final) * (time gt rise_mid) * time
  let on_time = (vecmax(outside) - rise_mid) * 1e9
  let out_on = (out_on + on_time + abs(out_on - on_time)) / 2
end
let tail_off = 0
let tail_on = 0
foreach name vtail_in_data vtail_ctle
  let wave = abs(i($name))
  let final = wave[length(wave) - 1]
  let above = (wave gt 0.01 * final) * (time gt fall_mid) * (time lt rise_mid) * time
  let outside = (abs(wave - final) gt 0.01 * final) * (time gt rise_mid) * time
  let off_time = (vecmax(above) - fall_mid) * 1e9
  let on_time = (vecmax(outside) - rise_mid) * 1e9
  let tail_off = (tail_off + off_time + abs(tail_off - off_time)) / 2
  let tail_on = (tail_on + on_time + abs(tail_on - on_time)) / 2
end
let clock_tail = abs(i(vtail_in_clk))
let clock_disturb = vecmax(abs(clock_tail - clock_tail[0])) / clock_tail[0] * 100
echo "out_on_ns = $&out_on"
echo "tail_off_ns = $&tail_off"
echo "tail_on_ns = $&tail_on"
echo "clock_tail_disturb_pct = $&clock_disturb"

* all on
op
let in_data = i(vsense_in_data) * 1e6
let ctle = i(vsense_ctle) * 1e6
let in_clk = i(vsense_in_clk) * 1e6
let limiter = i(vsense_limiter) * 1e6
let delay = i(vsense_delay) * 1e6
let trim_even = i(vsense_trim_even) * 1e6
let trim_odd = i(vsense_trim_odd) * 1e6
let lowest = v(out_ctle)
echo "i_in_data_ua = $&in_data"
echo "i_ctle_ua = $&ctle"
echo "i_in_clk_ua = $&in_clk"
echo "i_limiter_ua = $&limiter"
echo "i_delay_ua = $&delay"
echo "i_trim_even_ua = $&trim_even"
echo "i_trim_odd_ua = $&trim_odd"
echo "out_low_v = $&lowest"

* lp_mode
set supply = "$&v(vdd)"
alter vlp dc = $supply
op
let in_data = i(vsense_in_data) * 1e6
let ctle = i(vsense_ctle) * 1e6
let trim_even = i(vsense_trim_even) * 1e6
echo "i_in_data_lp_ua = $&in_data"
echo "i_ctle_lp_ua = $&ctle"
echo "i_trim_even_lp_ua = $&trim_even"

* data_bias_en low
alter vlp dc = 0
alter vdata dc = 0
op
let in_data = abs(i(vsense_in_data)) * 1e9
let ctle = abs(i(vsense_ctle)) * 1e9
let trim_even = abs(i(vsense_trim_even)) * 1e9
let in_clk = i(vsense_in_clk) * 1e6
echo "i_in_data_idle_na = $&in_data"
echo "i_ctle_idle_na = $&ctle"
echo "i_trim_even_idle_na = $&trim_even"
echo "i_in_clk_idle_ua = $&in_clk"

* data lane in idle
tran 100p 20n
meas tran data_supply avg i(vdata_supply) from=10n to=20n
let data_idle = -data_supply * 1e6
echo "data_idle_ua = $&data_idle"

* enable low
alter vdata dc = $supply
alter ven dc = 0
op
let in_data = abs(i(vsense_in_data)) * 1e9
let in_clk = abs(i(vsense_in_clk)) * 1e9
let limiter = abs(i(vsense_limiter)) * 1e9
let delay = abs(i(vsense_delay)) * 1e9
echo "i_in_data_disabled_na = $&in_data"
echo "i_in_clk_disabled_na = $&in_clk"
echo "i_limiter_disabled_na = $&limiter"
echo "i_delay_disabled_na = $&delay"
.endc

.end
