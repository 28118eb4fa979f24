* pin capacitance of one pad at 0.2 V

vsupply vdd 0 {vdd}
vground vss 0 0
vpin pin 0 dc 0.2 ac 1

xpad pin vdd vss rx_pad

.control
set num_threads=1
ac lin 1 100e6 100e6
let pad_cap = -imag(i(vpin)) / (2 * pi * 100e6) * 1e15
echo "pad_cap_ff = $&pad_cap"
.endc

.end
