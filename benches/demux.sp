snapwakerx demultiplexer testbench

vsupply vdd 0 {vdd}
vdemux vdemux 0 {vdd}

* clock drivers, clk rises near 0.5 ns of every 1 ns period
vclock clkin 0 pulse({vdd} 0 0.45n 40p 40p 460p 1n)
xclock clkd clkin vdd 0 sg13g2_inv_4
xclockb clkb clkd vdd 0 sg13g2_inv_4
xclockdrive clk clkb vdd 0 sg13g2_inv_4

* prbs7 (xnor of taps 6 and 7) two bits a clock, released from reset at 2 ns
vreset reset 0 pwl(0 0 2n 0 2.05n {vdd})
xstate0 state0 clk state2 reset vdd 0 sg13g2_dfrbpq_1
xstate1 state1 clk state3 reset vdd 0 sg13g2_dfrbpq_1
xstate2 state2 clk state4 reset vdd 0 sg13g2_dfrbpq_1
xstate3 state3 clk state5 reset vdd 0 sg13g2_dfrbpq_1
xstate4 state4 clk state6 reset vdd 0 sg13g2_dfrbpq_1
xstate5 state5 clk next5 reset vdd 0 sg13g2_dfrbpq_1
xstate6 state6 clk next6 reset vdd 0 sg13g2_dfrbpq_1
xnext5 next5 state1 state0 vdd 0 sg13g2_xnor2_1
xnext6 next6 state2 state1 vdd 0 sg13g2_xnor2_1

* sampler-like outputs, odd half a period after even
xoddlaunch oddlaunch clkb state1 reset vdd 0 sg13g2_dfrbpq_1
xevendelay even state0 vdd 0 sg13g2_dlygate4sd1_1
xodddelay odd oddlaunch vdd 0 sg13g2_dlygate4sd1_1

xdut even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdemux 0 rx_demux

* gearbox flops on clk_word
xgear0 gear0 clk_word data0 vdd vdd 0 sg13g2_dfrbpq_1
xgear1 gear1 clk_word data1 vdd vdd 0 sg13g2_dfrbpq_1
xgear2 gear2 clk_word data2 vdd vdd 0 sg13g2_dfrbpq_1
xgear3 gear3 clk_word data3 vdd vdd 0 sg13g2_dfrbpq_1
xgear4 gear4 clk_word data4 vdd vdd 0 sg13g2_dfrbpq_1
xgear5 gear5 clk_word data5 vdd vdd 0 sg13g2_dfrbpq_1
xgear6 gear6 clk_word data6 vdd vdd 0 sg13g2_dfrbpq_1
xgear7 gear7 clk_word data7 vdd vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1
tran 20p 56n
meas tran demux_current avg i(vdemux) from=14n to=54n
let current = -1e6 * demux_current
echo "demux_current_ua = $&current"
linearize

* data transitions and word clock edges on the uniform grid
let half = v(vdd)[0] / 2
let points = length(time)
let stamp = time[1, points - 1]
let word = v(clk_word) gt half
let edge = word[1, points - 1] ne word[0, points - 2]
let change = 0 * stamp
let bit = 0
while bit < 8
  let level = v(data$&bit) gt half
  let change = change + (level[1, points - 1] ne level[0, points - 2])
  let bit = bit + 1
end
let moved = change gt 0

* read a word on every clk_word edge after the pattern has reached the outputs
let stream = vector(256)
let count = 0
let setup = 1
let hold = 1
let last = 14e-9
let finish = time[points - 1] - 3e-9
while last < finish
  let ahead = edge * (stamp gt last)
  let next = vecmin(stamp * ahead + (1 - ahead))
  if next >= finish
    break
  end
  let before = moved * (stamp lt next)
  let after = moved * (stamp gt next)
  let margin = next - vecmax(stamp * before)
  if margin < setup
    let setup = margin
  end
  let margin = vecmin(stamp * after + (1 - after)) - next
  if margin < hold
    let hold = margin
  end
  let index = floor((next - time[0]) / (time[1] - time[0]) + 0.5)
  let bit = 0
  while bit < 8
    let stream[count] = v(data$&bit)[index] gt half
    let count = count + 1
    let bit = bit + 1
  end
  let last = next
end

* prbs7 check, each bit against the xnor of the bits 6 and 7 before it
let received = stream[0, count - 1]
let newest = received[7, count - 1]
let expected = 1 - abs(received[1, count - 7] - received[0, count - 8])
let errors = length(newest) * mean(abs(newest - expected))
let bits = length(newest)
let setup_ns = 1e9 * setup
let hold_ns = 1e9 * hold
echo "errors = $&errors"
echo "bits = $&bits"
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
.endc

.end
