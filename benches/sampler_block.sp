* sampler resolve time at trim code 7, the drawn sampler with the lane's loads

* the CTLE's output common mode at the low end of its 0.80 to 0.85 V band, where the input pair is
* slowest, and rx_bias's trim current
.param input_cm=0.8 trim_current=6.25u

vsupply vdd 0 {vdd}
vsampler vsampler 0 {vdd}
vlevel level_cm 0 {input_cm}

* clock drivers, clk rises near 0.5 ns of every 1 ns period
vclock clkin 0 pulse({vdd} 0 0.45n 40p 40p 460p 1n)
xclock clkd clkin vdd 0 sg13g2_inv_4
xclockb clkb clkd vdd 0 sg13g2_inv_4
xclockdrive clk clkb vdd 0 sg13g2_inv_4

* ctle output through rppd, with the route from the CTLE to both samplers
vcommonp cmp 0 {input_cm}
vcommonn cmn 0 {input_cm}
vpatternp srcp cmp pulse(-25m 0 1.2n 20p 20p 10n 20n)
vpatternn cmn srcn pulse(-25m 0 1.2n 20p 20p 10n 20n)
xsourcep srcp inp 0 rppd w=1u l=1.2u m=1 b=0
xsourcen srcn inn 0 rppd w=1u l=1.2u m=1 b=0
xwirep inp 0 cparasitic c=20f
xwiren inn 0 cparasitic c=20f

* code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
voddtrim oddtrim 0 {vdd}

* the odd sampler adds its kickback; each trim sinks rx_bias's current
xdut inp inn clk outp outn trim0 trim1 trim2 trim3 bias_even vsampler 0 rx_sampler
xodd inp inn clkb oddp oddn oddtrim oddtrim oddtrim 0 bias_odd vdd 0 rx_sampler
itrim_even bias_even 0 {trim_current}
itrim_odd bias_odd 0 {trim_current}

* demux capture flops and the route to them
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

* threshold at code 7, bisected to 0.1 mV; the input is held 50 mV low until both samplers have
* decided once
let low = -0.1
let spacing = 0.2 / 2048
let below = 0
let above = 2048
while above - below > 1
  let probe = floor((below + above) / 2)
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
  if $decisionv > 0
    let above = probe
  else
    let below = probe
  end
end
let trip = low + (below + 0.5) * spacing
let tripmv = 1000 * trip
echo "trip_code7_mv = $&tripmv"

* 5 mV either side of that threshold, alternating every cycle
let level = cm + trip / 2
alter vcommonp dc = $&level
let level = cm - trip / 2
alter vcommonn dc = $&level
alter @vpatternp[pulse] = [ -2.5m 2.5m 1n 20p 20p 980p 2n ]
alter @vpatternn[pulse] = [ -2.5m 2.5m 1n 20p 20p 980p 2n ]
tran 10p 5.2n
meas tran resolve_rise trig v(clk) val=$&half rise=1 td=3.2n targ v(outp) val=$&half rise=1 td=3.2n
meas tran resolve_fall trig v(clk) val=$&half rise=1 td=4.2n targ v(outp) val=$&half fall=1 td=4.2n
let resolve = 1e12 * resolve_rise
if resolve_fall > resolve_rise
  let resolve = 1e12 * resolve_fall
end
echo "resolve_ps = $&resolve"
.endc

.end
