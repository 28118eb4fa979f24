snapwakerx sampler testbench

* common mode and trim current of the lane at this corner, which benches/sampler.py finds on the front end
.param input_cm=0.8 trim_current=6.25u

vsupply vdd 0 {vdd}
vsampler vsampler 0 {vdd}
vlevel level_cm 0 {input_cm}

* clock drivers, clk rises near 0.5 ns of every 1 ns period
vclock clkin 0 pulse({vdd} 0 0.45n 40p 40p 460p 1n)
xclock clkd clkin vdd 0 sg13g2_inv_4
xclockb clkb clkd vdd 0 sg13g2_inv_4
xclockdrive clkdrv clkb vdd 0 sg13g2_inv_4
vclocksense clkdrv clk 0

* ctle output through rppd, with the lane's 20 fF of wire on each input, the route from the CTLE
vcommonp cmp 0 {input_cm} ac 0
vcommonn cmn 0 {input_cm}
vpatternp srcp cmp pulse(-25m 0 1.2n 20p 20p 10n 20n)
vpatternn cmn srcn pulse(-25m 0 1.2n 20p 20p 10n 20n)
xsourcep srcp inp 0 rppd w=1u l=1.2u m=1 b=0
xsourcen srcn inn 0 rppd w=1u l=1.2u m=1 b=0
xwirep inp 0 cparasitic c=20f
xwiren inn 0 cparasitic c=20f
vinputsense inp inpd 0

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
voddtrim oddtrim 0 {vdd}

* the odd sampler shares the ctle output and adds its own kickback; each trim sinks what rx_bias gives it
xdut inpd inn clk outp outn trim0 trim1 trim2 trim3 bias_even vsampler 0 rx_sampler
xodd inp inn clkb oddp oddn oddtrim oddtrim oddtrim 0 bias_odd vdd 0 rx_sampler
itrim_even bias_even 0 {trim_current}
itrim_odd bias_odd 0 {trim_current}

* demux capture flops, four on each sampler output, clocks held low, and the lane's wire
xloadp0 evenq0 0 outp vdd vdd 0 sg13g2_dfrbpq_1
xloadp1 evenq1 0 outp vdd vdd 0 sg13g2_dfrbpq_1
xloadp2 evenq2 0 outp vdd vdd 0 sg13g2_dfrbpq_1
xloadp3 evenq3 0 outp vdd vdd 0 sg13g2_dfrbpq_1
xloado0 oddq0 0 oddp vdd vdd 0 sg13g2_dfrbpq_1
xloado1 oddq1 0 oddp vdd vdd 0 sg13g2_dfrbpq_1
xloado2 oddq2 0 oddp vdd vdd 0 sg13g2_dfrbpq_1
xloado3 oddq3 0 oddp vdd vdd 0 sg13g2_dfrbpq_1
xwire_even outp 0 cparasitic c=10f
xwire_even_n outn 0 cparasitic c=2f
xwire_odd oddp 0 cparasitic c=10f
xwire_odd_n oddn 0 cparasitic c=2f

.control
set num_threads=1
* every search step is a transient with its own operating point; gmin stepping at once (noopiter)
* gave the same figures at ss and -40 C for less CPU (design notes, CI run time)
option noopiter
op
let supply = v(vdd)
set supplyv = $&supply
let level = v(level_cm)
set levelv = $&level
setplot const
destroy all
let supply = $supplyv
let half = supply / 2
let cm = $levelv
echo "input_cm_v = $&cm"

* headroom of the trim sources and sinks at both ends of the code range, least drain voltage over
* saturation voltage
let margin = 1
let code = 0
while code < 16
  let level = supply * (code / 15)
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  op
  let least = 1
  let over = @n.xdut.xm27.nsg13_lv_pmos[vds] - @n.xdut.xm27.nsg13_lv_pmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm28.nsg13_lv_pmos[vds] - @n.xdut.xm28.nsg13_lv_pmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm29.nsg13_lv_pmos[vds] - @n.xdut.xm29.nsg13_lv_pmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm30.nsg13_lv_pmos[vds] - @n.xdut.xm30.nsg13_lv_pmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm31.nsg13_lv_pmos[vds] - @n.xdut.xm31.nsg13_lv_pmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm34.nsg13_lv_nmos[vds] - @n.xdut.xm34.nsg13_lv_nmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm35.nsg13_lv_nmos[vds] - @n.xdut.xm35.nsg13_lv_nmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm36.nsg13_lv_nmos[vds] - @n.xdut.xm36.nsg13_lv_nmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  let over = @n.xdut.xm37.nsg13_lv_nmos[vds] - @n.xdut.xm37.nsg13_lv_nmos[vdss]
  let least = (least + over - abs(least - over)) / 2
  set leastv = $&least
  setplot const
  destroy all
  let margin = (margin + $leastv - abs(margin - $leastv)) / 2
  let code = code + 15
end
let margin = 1000 * margin
echo "dac_margin_mv = $&margin"

let trips = vector(16)

* threshold of each trim code
* The input is held 50 mV low until both samplers have decided once, because the threshold moves by a
* fraction of a millivolt with the previous decisions.
* From code 2 on, the search starts where the nearest codes found so far place this one if each bit
* moves the threshold by its own amount: code 13 is code 12 moved by bit 0 as from 10 to 11, and code 10
* is code 8 moved by bit 1 as from 4 to 6. A code that carries into bit 2 or 3 continues the last step.
* The trim's steps shrink towards mid code by up to 8 % at ss and 0.70 V, which the nearest codes follow
* and bit weights taken from code 0 do not. It walks out in doubling strides until the decision flips
* and then bisects, so on a monotonic decision it ends in the same 0.094 mV cell as a bisection of the
* whole window, mostly after two transients in place of seven.
let runs = 0
let code = 0
while code < 16
  let level = supply * (code - 2 * floor(code / 2))
  alter vtrim0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vtrim1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vtrim2 dc = $&level
  let level = supply * floor(code / 8)
  alter vtrim3 dc = $&level

  if code = 0
    let low = -0.1
    let cells = 2048
    let spacing = 0.2 / cells
  else
    let low = trips[code - 1] + 0.001 - 0.012
    let cells = 128
    let spacing = 0.012 / cells
  end
  let below = 0
  let above = cells
  let probe = cells / 2
  let stride = 0
  if code > 1
    let unit = 1
    while code - 2 * unit * floor(code / (2 * unit)) < unit
      let unit = 2 * unit
    end
    let guess = 2 * trips[code - 1] - trips[code - 2]
    if (code ge 3 * unit) * (unit lt 4) > 0
      let guess = trips[code - unit] + trips[code - 2 * unit] - trips[code - 3 * unit]
    end
    let probe = ceil((guess - low) / spacing)
    let stride = 1
    let outside = (probe lt 1) + (probe gt (cells - 1))
    if outside > 0
      let probe = cells / 2
      let stride = 0
    end
  end

  while above - below > 1
    let middle = low + probe * spacing
    let level = cm + middle / 2
    alter vcommonp dc = $&level
    let level = cm - middle / 2
    alter vcommonn dc = $&level
    tran 10p 2n
    let decision = v(xdut.regn)[length(time) - 1] - v(xdut.regp)[length(time) - 1]
    set decisionv = $&decision
    setplot const
    destroy all
    let runs = runs + 1
    if $decisionv > 0
      let above = probe
      let probe = probe - stride
    else
      let below = probe
      let probe = probe + stride
    end
    let stride = 2 * stride
    let outside = (probe le below) + (probe ge above)
    if outside > 0
      let stride = 0
      let probe = floor((below + above) / 2)
    end
  end
  let trips[code] = low + (below + 0.5) * spacing
  let trip = 1000 * trips[code]
  echo "trip_code$&code = $&trip"
  let code = code + 1
end
echo "threshold_runs = $&runs"

* the threshold falls as the code rises, reach is taken from the mid-code threshold
let stepsizes = 1000 * (trips[0,14] - trips[1,15])
let code = 0
while code < 15
  let step = stepsizes[code]
  echo "step_code$&code = $&step"
  let code = code + 1
end
let offset_step = vecmin(stepsizes)
let offset_step_max = vecmax(stepsizes)
let middle = (trips[7] + trips[8]) / 2
let reach_low = 1000 * (trips[0] - middle)
let reach_high = 1000 * (middle - trips[15])
let trim_range = reach_low
if reach_high < reach_low
  let trim_range = reach_high
end
echo "offset_step_mv = $&offset_step"
echo "offset_step_max_mv = $&offset_step_max"
echo "trim_range_mv = $&trim_range"

* 5 mV either side of the code 7 threshold, alternating every cycle
let level = supply
alter vtrim0 dc = $&level
alter vtrim1 dc = $&level
alter vtrim2 dc = $&level
alter vtrim3 dc = 0
let level = cm + trips[7] / 2
alter vcommonp dc = $&level
let level = cm - trips[7] / 2
alter vcommonn dc = $&level
alter @vpatternp[pulse] = [ -2.5m 2.5m 1n 20p 20p 980p 2n ]
alter @vpatternn[pulse] = [ -2.5m 2.5m 1n 20p 20p 980p 2n ]
* steps of 10 ps move the resolve time by under 0.5 ps against 2 ps, but the kickback run below keeps
* 2 ps, because its common-mode kick is a spike whose peak a coarser step misses by 1 mV
tran 10p 5.2n
meas tran resolve_rise trig v(clk) val=$&half rise=1 td=3.2n targ v(outp) val=$&half rise=1 td=3.2n
meas tran resolve_fall trig v(clk) val=$&half rise=1 td=4.2n targ v(outp) val=$&half fall=1 td=4.2n
meas tran sampler_current avg i(vsampler) from=1.2n to=5.2n
let current = -1e6 * sampler_current
set currentv = $&current
let resolve = 1e12 * resolve_rise
if resolve_fall > resolve_rise
  let resolve = 1e12 * resolve_fall
end
set resolvev = $&resolve
setplot const
destroy all
echo "resolve_ps = $resolvev"
echo "sampler_current_ua = $currentv"

* kickback and clock charge with a steady 5 mV input
alter @vpatternp[pulse] = [ 0 0 1n 20p 20p 980p 2n ]
alter @vpatternn[pulse] = [ 0 0 1n 20p 20p 980p 2n ]
let level = cm + (trips[7] + 0.005) / 2
alter vcommonp dc = $&level
let level = cm - (trips[7] + 0.005) / 2
alter vcommonn dc = $&level
tran 2p 5.2n
let kick = (time gt 2e-9) * abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let kickmax = 1000 * vecmax(kick)
let kickcm = (time gt 2e-9) * abs(v(inp) + v(inn) - v(srcp) - v(srcn)) / 2
let kickcmmax = 1000 * vecmax(kickcm)
meas tran clock_charge integ i(vclocksense) from=4.3n to=4.9n
let clockcap = 1e15 * clock_charge / v(vdd)[0]
set kickv = $&kickmax
set kickcmv = $&kickcmmax
set clockcapv = $&clockcap
setplot const
destroy all
echo "kickback_mv = $kickv"
echo "kickback_cm_mv = $kickcmv"
echo "clk_cap_ff = $clockcapv"

* input capacitance in precharge and after a decision
alter vcommonp ac = 1
ac lin 1 1g 1g
let precharge_cap = 1e15 * imag(i(vinputsense) / v(inpd)) / (2 * pi * 1e9)
set prechargev = $&precharge_cap
setplot const
destroy all
let level = cm + 0.025
alter vcommonp dc = $&level
alter @vclock[pulse] = [ 0 $&supply 0.45n 40p 40p 460p 1n ]
ac lin 1 1g 1g
let evaluate_cap = 1e15 * imag(i(vinputsense) / v(inpd)) / (2 * pi * 1e9)
set evaluatev = $&evaluate_cap
setplot const
destroy all
echo "input_cap_precharge_ff = $prechargev"
echo "input_cap_evaluate_ff = $evaluatev"
let input_cap = $prechargev
if $evaluatev > $prechargev
  let input_cap = $evaluatev
end
echo "input_cap_ff = $&input_cap"
.endc

.end
