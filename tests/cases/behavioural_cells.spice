* behavioural stand-ins for the leaf cells, same ports, known-answer lane only
* Every block draws its nominal supply current from vdd, scaled by its bias, so the energy
* of a fixture lane is known: 13.55 mA in the burst state.

.func logic(x) {0.5*(1+tanh(40*(x-0.6)))}
.func sharp(x) {0.5*(1+tanh(x/1m))}
.func tail(x) {max(min(x/0.5, 1.5), 0)}

* edge-triggered flop
* The master is transparent below 0.4 V of clk and the slave above 0.8 V, so a fast edge cannot
* race through. The leaks set every flop to 0 at the operating point, which otherwise finds a
* divider at mid-rail.
.subckt fixture_flop d clk q vdd vss
bmaster d master i=v(d,master)*0.5m*(1-logic(v(clk,vss)+0.2))
cmaster master vss 10f
rleak_master master vss 1e9
bbuffer buffered vss v=v(master,vss)
bslave buffered slave i=v(buffered,slave)*0.5m*logic(v(clk,vss)-0.2)
cslave slave vss 10f
rleak_slave slave vss 1e9
bout out vss v=v(vdd,vss)*logic(v(slave,vss)*1.2/v(vdd,vss))
rout out q 1k
cout q vss 20f
.ends

.subckt rx_pad pad vdd vss
cpad pad vss 150f
.ends

.subckt rx_term inp inn term_en vss
blegp inp tap i=v(inp,tap)/47*(logic(v(term_en,vss))+1e-6)
blegn inn tap i=v(inn,tap)/47*(logic(v(term_en,vss))+1e-6)
ctap tap vss 20p
.ends

.subckt rx_lp_detect dp dn lp_dp lp_dn vdd vss
bp lp_dp vss v=v(vdd,vss)*0.5*(1+tanh(100*(v(dp,vss)-0.7)))
bn lp_dn vss v=v(vdd,vss)*0.5*(1+tanh(100*(v(dn,vss)-0.7)))
.ends

.subckt rx_bias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd vdd vss
rdiode ibias vss 5k
bdata ib_in_data vss i=50u*logic(v(enable,vss))*logic(v(data_bias_en,vss))*(1-0.5*logic(v(lp_mode,vss)))
bctle ib_ctle vss i=50u*logic(v(enable,vss))*logic(v(data_bias_en,vss))*(1-0.5*logic(v(lp_mode,vss)))
bclock ib_in_clk vss i=50u*logic(v(enable,vss))
blimiter ib_limiter vss i=50u*logic(v(enable,vss))
bdelay ib_delay vss i=50u*logic(v(enable,vss))
btrim_even ib_trim_even vss i=6.25u*logic(v(enable,vss))*logic(v(data_bias_en,vss))
btrim_odd ib_trim_odd vss i=6.25u*logic(v(enable,vss))*logic(v(data_bias_en,vss))
.ends

.subckt rx_input_stage inp inn outp outn ibias en vdd vss
rdiode vdd ibias 10k
bsupply vdd vss i=2m*tail(v(vdd,ibias))
bp drivep vss v=0.25+0.5*tail(v(vdd,ibias))*v(inp,inn)
bn driven vss v=0.25-0.5*tail(v(vdd,ibias))*v(inp,inn)
rp drivep outp 100
rn driven outn 100
cp outp vss 400f
cn outn vss 400f
.ends

* boost k = 1 + 1.5 code, zero at 1/(k tau), pole at 1/tau = 2.5 GHz, offset 5 mV a code
.subckt rx_ctle inp inn outp outn ibias cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss
rdiode vdd ibias 10k
bsupply vdd vss i=4.5m*tail(v(vdd,ibias))
bin input vss v=v(inp,inn)*(1-logic(v(cal_en,vss)))
rlow input low 1k
clow low vss 64f
bout drive vss v=tail(v(vdd,ibias))*(v(input,vss)+1.5*(logic(v(boost0,vss))+2*logic(v(boost1,vss)))*v(input,low))
+ +5m*(logic(v(offset0,vss))+2*logic(v(offset1,vss))+4*logic(v(offset2,vss))+8*logic(v(offset3,vss))+16*logic(v(offset4,vss))-15.5)
bp drivep vss v=0.8+0.5*v(drive,vss)
bn driven vss v=0.8-0.5*v(drive,vss)
rp drivep outp 100
rn driven outn 100
cp outp vss 200f
cn outn vss 200f
.ends

.subckt rx_sampler inp inn clk outp outn trim0 trim1 trim2 trim3 ibias vdd vss
rdiode vdd ibias 100k
bsupply vdd vss i=0.1m
bdecide decision vss v=v(vdd,vss)*sharp(v(inp,inn)
+ +5m*(logic(v(trim0,vss))+2*logic(v(trim1,vss))+4*logic(v(trim2,vss))+8*logic(v(trim3,vss))-7.5))
xflop decision clk outp vdd vss fixture_flop
bn outn vss v=v(vdd,outp)
.ends

* even and odd 1:4 shift registers, a two-bit counter on clk and the word clock two cycles after each load
.subckt rx_demux even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd vss
bsupply vdd vss i=0.5m
xeven1 even clk even1 vdd vss fixture_flop
xeven2 even1 clk even2 vdd vss fixture_flop
xeven3 even2 clk even3 vdd vss fixture_flop
xeven4 even3 clk even4 vdd vss fixture_flop
xodd1 odd clkb odd1 vdd vss fixture_flop
xodd2 odd1 clkb odd2 vdd vss fixture_flop
xodd3 odd2 clkb odd3 vdd vss fixture_flop
xodd4 odd3 clkb odd4 vdd vss fixture_flop
bcount0 next0 vss v=v(vdd,vss)*(1-logic(v(count0,vss)))
bcount1 next1 vss v=v(vdd,vss)*abs(logic(v(count1,vss))-logic(v(count0,vss)))
xcount0 next0 clk count0 vdd vss fixture_flop
xcount1 next1 clk count1 vdd vss fixture_flop
bload load vss v=logic(v(count0,vss))*logic(v(count1,vss))
bword nextword vss v=v(vdd,vss)*abs(logic(v(clk_word,vss))-logic(v(count0,vss))*(1-logic(v(count1,vss))))
xword nextword clk clk_word vdd vss fixture_flop
bnext0 next_data0 vss v=v(load,vss)*v(even4,vss)+(1-v(load,vss))*v(data0,vss)
bnext1 next_data1 vss v=v(load,vss)*v(odd4,vss)+(1-v(load,vss))*v(data1,vss)
bnext2 next_data2 vss v=v(load,vss)*v(even3,vss)+(1-v(load,vss))*v(data2,vss)
bnext3 next_data3 vss v=v(load,vss)*v(odd3,vss)+(1-v(load,vss))*v(data3,vss)
bnext4 next_data4 vss v=v(load,vss)*v(even2,vss)+(1-v(load,vss))*v(data4,vss)
bnext5 next_data5 vss v=v(load,vss)*v(odd2,vss)+(1-v(load,vss))*v(data5,vss)
bnext6 next_data6 vss v=v(load,vss)*v(even1,vss)+(1-v(load,vss))*v(data6,vss)
bnext7 next_data7 vss v=v(load,vss)*v(odd1,vss)+(1-v(load,vss))*v(data7,vss)
xdata0 next_data0 clk data0 vdd vss fixture_flop
xdata1 next_data1 clk data1 vdd vss fixture_flop
xdata2 next_data2 clk data2 vdd vss fixture_flop
xdata3 next_data3 clk data3 vdd vss fixture_flop
xdata4 next_data4 clk data4 vdd vss fixture_flop
xdata5 next_data5 clk data5 vdd vss fixture_flop
xdata6 next_data6 clk data6 vdd vss fixture_flop
xdata7 next_data7 clk data7 vdd vss fixture_flop
.ends

.subckt rx_cml_limiter inp inn outp outn ibias vdd vss
rdiode vdd ibias 10k
bsupply vdd vss i=2m*tail(v(vdd,ibias))
bp drivep vss v=0.4+0.2*tail(v(vdd,ibias))*tanh(v(inp,inn)/50m)
bn driven vss v=0.4-0.2*tail(v(vdd,ibias))*tanh(v(inp,inn)/50m)
rp drivep outp 100
rn driven outn 100
cp outp vss 300f
cn outn vss 300f
.ends

.subckt rx_cml2cmos inp inn outp outn vdd vss
bsupply vdd vss i=1m
bp drivep vss v=v(vdd,vss)*sharp(v(inp,inn))
bn driven vss v=v(vdd,vss)*sharp(v(inn,inp))
rp drivep outp 200
rn driven outn 200
cp outp vss 150f
cn outn vss 150f
.ends

* lossless lines as delay segments, 400 ps fixed and 30 ps a unit. Only the single unit and the first
* two pairs are modelled, because each line segment costs the behavioural lane CPU time and its test
* holds setting 0.
.subckt rx_clock_delay inp inn clk clkb delay_therm0 delay_therm1 delay_therm2 delay_therm3 delay_therm4 delay_therm5 delay_therm6 delay_therm7 delay_therm8 delay_therm9 delay_therm10 delay_therm11 delay_therm12 delay_therm13 delay_therm14 delay_therm15
+ lp_mode ibias vdd vss
rdiode vdd ibias 10k
bsupply vdd vss i=1m*tail(v(vdd,ibias))
bin stage0 vss v=sharp(v(inp,inn))
xbase stage0 stage1 vss fixture_segment td=400p
xunit stage1 stage2 vss fixture_segment td=30p
bsel1 pick1 vss v=logic(v(delay_therm0,vss))*v(stage2,vss)+(1-logic(v(delay_therm0,vss)))*v(stage1,vss)
xpair1 pick1 stage3 vss fixture_segment td=60p
bsel2 pick2 vss v=logic(v(delay_therm1,vss))*v(stage3,vss)+(1-logic(v(delay_therm1,vss)))*v(pick1,vss)
xpair2 pick2 stage4 vss fixture_segment td=60p
bsel4 pick4 vss v=logic(v(delay_therm2,vss))*v(stage4,vss)+(1-logic(v(delay_therm2,vss)))*v(pick2,vss)
rtherm3 delay_therm3 vss 1g
rtherm4 delay_therm4 vss 1g
rtherm5 delay_therm5 vss 1g
rtherm6 delay_therm6 vss 1g
rtherm7 delay_therm7 vss 1g
rtherm8 delay_therm8 vss 1g
rtherm9 delay_therm9 vss 1g
rtherm10 delay_therm10 vss 1g
rtherm11 delay_therm11 vss 1g
rtherm12 delay_therm12 vss 1g
rtherm13 delay_therm13 vss 1g
rtherm14 delay_therm14 vss 1g
rtherm15 delay_therm15 vss 1g
bp drivep vss v=v(vdd,vss)*logic(1.2*v(pick4,vss))
bn driven vss v=v(vdd,vss)*(1-logic(1.2*v(pick4,vss)))
rp drivep clk 200
rn driven clkb 200
cp clk vss 150f
cn clkb vss 150f
.ends

* the stand-in line needs no retiming, so the flops pass their input through
.subckt rx_retime_flop d ck ckb q vdd vss
bq q vss v=v(d,vss)
rleak ck vss 1g
rleakb ckb vss 1g
.ends

.subckt rx_switch_flop d ck ckb master q vdd vss
bmaster master vss v=v(d,vss)
bq q vss v=v(d,vss)
rleak ck vss 1g
rleakb ckb vss 1g
.ends

.subckt fixture_segment in out vss td=100p
bdrive drive vss v=v(in,vss)
rsource drive line 50
tline line vss far vss z0=50 td={td} rel=10
rload far vss 50
bout out vss v=2*v(far,vss)
.ends
