* lp detector trip levels and input capacitance at the pins

vsupply vdd 0 {vdd}
vground vss 0 0

* slow ramps through the transmitter's 50 ohm, dn the mirror image of dp
vdrivep tx_p 0 dc 0.2 ac 1 pwl(0 0 1u {vdd} 2u 0)
vdriven tx_n 0 pwl(0 {vdd} 1u 0 2u {vdd})
rsourcep tx_p dp 50
rsourcen tx_n dn 50
xpadp dp vdd vss rx_pad
xpadn dn vdd vss rx_pad

vsense dp detect_p 0
xdetect detect_p dn lp_dp lp_dn vdd vss rx_lp_detect

* synchroniser input as the load
xloadp_p load_p lp_dp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadp_n load_p lp_dp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xloadn_p load_n lp_dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadn_n load_n lp_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1

tran 1n 2u
let half = v(vdd)[0] / 2
meas tran rise_p find v(dp) when v(lp_dp)=half rise=1
meas tran fall_p find v(dp) when v(lp_dp)=half fall=1
meas tran fall_n find v(dn) when v(lp_dn)=half fall=1
meas tran rise_n find v(dn) when v(lp_dn)=half rise=1
let trip_rise = (rise_p + rise_n + abs(rise_p - rise_n)) / 2
let trip_fall = (fall_p + fall_n - abs(fall_p - fall_n)) / 2
let hysteresis = ((rise_p - fall_p) + (rise_n - fall_n) - abs((rise_p - fall_p) - (rise_n - fall_n))) / 2 * 1000
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
echo "hysteresis_mv = $&hysteresis"

* hs levels must read 0, lp high must read 1
let supply_level = v(vdd)[0]
set supply = "$&supply_level"
alter vdrivep pwl = [ 0 0.4 1u 0.4 ]
alter vdriven pwl = [ 0 $supply 1u $supply ]
tran 1n 1u
let hs_high = v(lp_dp)[length(time) - 1]
let lp_high = v(lp_dn)[length(time) - 1]
echo "out_at_hs_v = $&hs_high"
echo "out_at_lp_v = $&lp_high"

* input capacitance of one detector input at the hs common mode
ac lin 1 100e6 100e6
let input_cap = abs(imag(i(vsense))) / (2 * pi * 100e6) * 1e15
echo "input_cap_ff = $&input_cap"
.endc

.end
