* termination resistance through the pads at 0.2 V common mode

.param rsource=50

vsupply vdd 0 {vdd}
vground vss 0 0
ven term_en 0 {vdd}

* transmitter legs around the common mode
vcm cm 0 0.2
vdrivep tx_p cm 0.01
vdriven cm tx_n 0.01
rsourcep tx_p inp {rsource}
rsourcen tx_n inn {rsource}

xpadp inp vdd vss rx_pad
xpadn inn vdd vss rx_pad
xterm inp inn term_en vss rx_term

.control
set num_threads=1

* two differential points, whose slope removes the diode leakage
op
let vdiff = v(inp) - v(inn)
let current = -i(vdrivep)
let switch_drop = v(xterm.leg_p) - v(xterm.centre_tap)
alter vdrivep dc = -0.01
alter vdriven dc = -0.01
op
let vdiff = v(inp) - v(inn)
let current = -i(vdrivep)
let switch_drop = v(xterm.leg_p) - v(xterm.centre_tap)
let r_on = (op1.vdiff - op2.vdiff) / (op1.current - op2.current)
let r_switch = (op1.switch_drop - op2.switch_drop) / (op1.current - op2.current)
echo "r_diff_ohm = $&r_on"
echo "r_switch_ohm = $&r_switch"

* switch off, same two points
alter ven dc = 0
op
let vdiff = v(inp) - v(inn)
let current = -i(vdrivep)
alter vdrivep dc = 0.01
alter vdriven dc = 0.01
op
let vdiff = v(inp) - v(inn)
let current = -i(vdrivep)
let r_off = (op4.vdiff - op3.vdiff) / (op4.current - op3.current) / 1000
echo "r_off_kohm = $&r_off"
.endc

.end
