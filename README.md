# snapwakerx

snapwakerx is a receive slice in the style of MIPI D-PHY for the camera input of a vision SoC, in IHP SG13G2 1.2 V CMOS. One data lane runs at 2 Gb/s NRZ and is sampled at half rate by a forwarded 1 GHz DDR clock lane. The slice terminates and amplifies each lane, equalises the data with a folded-cascode CTLE, samples it with two StrongARM latches on both clock edges and demultiplexes it to eight lanes at 250 MHz with a 125 MHz word clock. Every block of the data and clock paths is a transistor-level xschem schematic on the kit's devices.

```
 dp/dn --[rx_pad x2]--+--[rx_term]--[rx_input_stage]--[rx_ctle]--+--[rx_sampler even]--[rx_demux]--> data[7:0], clk_word
                      |                                          +--[rx_sampler odd ]----^
                      +--[rx_lp_detect]--> lp_dp, lp_dn                       ^    ^
 cp/cn --[rx_pad x2]--[rx_term]--[rx_input_stage]--[rx_cml_limiter]--[rx_cml2cmos]--[rx_clock_delay]--> clk, clkb
 ibias 100 uA --[rx_bias]--> tails of every stage, gated by enable and data_bias_en, halved in lp_mode
```

## Results

All figures below are from the schematic (ngspice on the xschem netlists with the kit's models), made by `signoff run signoff/snapwakerx.toml` in `.ci/run` on a clean clone on 2026-12-20. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| prbs_tt | lane errors at 2 Gb/s, PRBS7 | 0 | 0 | | |
| prbs_corners | lane errors at 2 Gb/s, every corner | 0 | 0 | 0 | 0 |
| prbs_bits | bits compared in the lane | at least 254 | 271 | 272 | 274 |
| ctle_eye | inner eye height at the CTLE output (mVppd) | at least 50 at ss | | 158.3 | |
| energy | whole slice with clock lane (pJ/bit) | at most 16 at tt | 7.04 | | |
| ctle_boost | boost at 1 GHz over DC, code 3 (dB) | at least 6 at ss | | 12.08 (-40 C), 11.58 (125 C) | |
| termination | differential termination (ohm) | 85 to 115 | 98.7 | 109.1 | 90.0 |
| delay_step | largest clock delay step (ps) | at most 40 at ss | | 36.0 | |
| delay_range | clock delay range (ps) | at least 200 at ss | | 219.5 | |
| delay_monotonic | smallest clock delay step (ps) | at least 1 | 21.1 | 27.9 | 15.4 |
| tail_headroom | least tail source-drain voltage (mV) | at least 150 at ss | | 228.7 (-40 C), 279.6 (125 C) | |
| wake_settle | data path settled after data_bias_en rises (ns) | at most 1000 | 107 | 104 | 108 |
| sampler_step | smallest sampler trim step (mV) | at least 4.2 | 5.05 | 4.48 | 5.70 |
| sampler_resolve | time to resolve 5 mV (ps) | at most 400 | 278 | 370 | 217 |
| sampler_kickback | kickback at the CTLE output (mV) | at most 10 | 1.39 | 0.93 | 2.01 |
| demux_errors | demultiplexer errors over 73 bits | 0 | 0 | 0 | 0 |
| pad_capacitance | pad and ESD capacitance of one pin at 0.2 V (fF) | 140 to 160 at tt | 149.9 | | |
| lp_trip_rise | highest rising trip of the LP detector (V) | at most 0.88 | 0.764 | 0.730 | 0.800 |
| lp_trip_fall | lowest falling trip of the LP detector (V) | at least 0.55 | 0.661 | 0.636 | 0.697 |
| bias_off | data path tails off after data_bias_en falls (ns) | at most 100 | 4.3 | 5.7 | 3.3 |

In the last CI run each lane took 275 to 327 CPU seconds for 339 simulated bits, and the `clock_delay` bench 268 to 292 CPU seconds a corner (up to 533 and 279 in earlier runs on a busier machine). The whole CI run took 9 to 13 minutes on 8 cores.

The lane used boost 3, CTLE offset 16, trims 8 and delay code 0 at tt, 6 at ss and 3 at ff. These are fixed values in `benches/lane.py` until the logic trains them, and each delay code is the one whose sampling edge the `clock_delay` bench, driven through the channel, places nearest the eye centre. The CTLE eye at tt is 147.3 mVppd and at ff 133.4 mVppd in the same run (the row ctle_eye binds at ss only). Read off the saved lane waveforms of that run, the sampling edge falls 334 ps after the mean CTLE crossing at tt, 248 ps at ss and 250 ps at ff, against an eye centre at 250 ps.

These rows are open and listed in `signoff/pending`: model_agreement, wake, eye_width_1g and eye_width_2g (no model yet), prbs_low_power and prbs_2g5 (no 1 Gb/s or 2.5 Gb/s lane bench yet), offset_trimmed, offset_frozen, ctle_dac_range and trim_range (no offset bench yet), clock_phase (no clock_lane bench yet), and the logic's bench, reset and flow rows (no logic yet). The specification holds prbs_corners, ctle_eye and ctle_boost on the extracted CTLE, which is not drawn yet, so those three are met on the schematic only. The latency of the clock path moves over corners by more than the delay range, so at tt the best code still samples 87 ps past the eye centre, and in lp_mode at ss no code reaches the centre. This is listed as open.

No block is drawn yet, so no figure is extracted. The transistor lane is a short run: it proves the bits it compares and no error rate. Every row not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Running

Two commands do all set-up on a fresh machine (system packages, a Python venv in `build/venv`, the netlists) and then run:

| command | what it does |
|---|---|
| `bash tools/setup.sh && make lane` | the whole transistor lane at the typical corner, printing errors, bits compared, CTLE eye height, energy per bit and the codes used |
| `bash tools/setup.sh && make test` | the project's tests (channel against scikit-rf, transmitter, bit comparison, eye and energy measurement, clock-delay measurement) |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`. A single bench at one corner runs with `signoff sim signoff/snapwakerx.toml BENCH --corner tt`.

The project needs the `signoff` command of this machine, which judges every row of the specification from the benches. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The kit (ihp-sg13g2 under `$PDK_ROOT`), xschem and ngspice 45 come with the machine image.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each (the demultiplexer is SPICE over sg13g2_stdcell cells) |
| `spice/` | hand-written levels above the leaves with their wire loads, and the generated channel ladder |
| `benches/` | ngspice testbenches and the command benches `lane` and `clock_delay` with their measurement code |
| `model/` | the channel's physical parameters and its scikit-rf line |
| `tools/` | set-up, the channel generator and plot scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, their cases and fixtures |

## Blocks

| block | design | figure at tt (schematic) |
|---|---|---|
| `rx_pad` | kit ESD diodes (diodevdd_2kv, diodevss_2kv) and 97 fF of cparasitic for the bond pad, because the kit's bondpad model is empty | 150 fF per pin at 0.2 V |
| `rx_term` | two 47 ohm rppd legs, NMOS switches beside the centre tap, centre tap to cap_cmim | 98.7 ohm differential, switch 2.1 ohm |
| `rx_lp_detect` | CMOS Schmitt trigger on each data pin | trips at 0.76 V rising and 0.66 V falling |
| `rx_bias` | self-cascode NMOS mirror from the 100 uA bench current, gated by enable and data_bias_en, halved for lp_mode | 50.5 uA per output, tails off within 6 ns |
| `rx_input_stage` | resistor-loaded PMOS pair with a differential shunt rppd, n-wells on sources, common-mode keeper | 2.3 dB at -40 C and 0.2 dB at 125 C, 4.1 GHz, output CM 0.25 V, 2.0 mA |
| `rx_ctle` | folded cascode with RC source degeneration (2-bit boost), NMOS cascodes, rppd loads, 5-bit current DAC on each load, calibration transmission gate | boost at 1 GHz 8.4 to 8.6 dB at code 0 and 11.5 to 11.9 dB at code 3 (-40 to 125 C), output CM 0.80 V, 4.45 mA, DAC 5.0 mV a step |
| `rx_sampler` | StrongARM latch, output buffers with keeper, 4-bit varactor trim on the integrating nodes | trim 5.05 mV a step and 38 mV reach, resolves 5 mV in 278 ps |
| `rx_demux` | sg13g2_stdcell flops, 2-bit phase counter on clkb, 1:4 capture per sampler and an 8-bit word register | eight lanes at 250 MHz, clk_word at 125 MHz, 283 uA |
| `rx_cml_limiter` | three PMOS CML stages with rppd loads to vss | 80 mVppd at 1 GHz gives 316 mVppd, 2.0 mA |
| `rx_cml2cmos` | 100 fF cap_cmim coupling into inverters self-biased by a 26 kohm rppd | rail-to-rail |
| `rx_clock_delay` | two current-starved stages per side from the bench current, 3-bit switched cap_cmim loads retimed by the opposite chain, 500 ps coarse delay in lp_mode, clk and clkb drivers | step 21 to 26 ps, range 160 ps, skew 2.0 ps |

The levels above the leaves (`spice/rx_data_lane.spice`, `spice/rx_clock_lane.spice`, `spice/rx_slice.spice`) are hand-written SPICE. They hold the estimated wire loads as kit cparasitic capacitors at 0.2 fF/um of routed metal, so that a drawn leaf later keeps its own netlist clean.

The block figures above come from the benches of the sign-off configuration where one exists (`term`, `pad`, `lp_detect`, `bias`, `ctle_ac` at -40 and 125 C, `op`, `sampler`, `demux`, `clock_delay`) and otherwise from design runs of the block alone, which are not part of CI: the limiter gain, the converter, the DAC step and the supply currents of the input stage and the CTLE.

## Ports of the slice

| port | direction | function |
|---|---|---|
| `dp`, `dn` | in | data lane pins |
| `cp`, `cn` | in | clock lane pins, 1 GHz DDR |
| `ibias` | in | 100 uA bias current from the bench, flowing into the pin |
| `enable` | in | bias block and clock lane on |
| `data_bias_en` | in | data path tails on, low in idle |
| `term_en` | in | data lane termination switched in |
| `cal_en` | in | CTLE inputs shorted for calibration |
| `lp_mode` | in | 1 Gb/s mode: data tails halved, CTLE degeneration doubled, coarse clock delay in |
| `boost[1:0]` | in | CTLE degeneration setting, 3 is the largest boost |
| `offset[4:0]` | in | CTLE offset DAC, code c on the p side and 31-c on the n side, 15 and 16 straddle zero |
| `trim_even[3:0]`, `trim_odd[3:0]` | in | offset-binary sampler trims, 7 and 8 straddle zero |
| `delay[2:0]` | in | clock delay code, rising with the code |
| `data[7:0]` | out | received bits at 250 MHz, `data0` the earliest, stable around both edges of `clk_word` |
| `clk_word` | out | 125 MHz word clock |
| `lp_dp`, `lp_dn` | out | LP levels of the data pins |
| `vdd`, `vss` | supply | 1.2 V |

## Channel and transmitter

The channel is 0.41 m of flex followed by 0.30 m of FR-4 microstrip, 14.0 dB of differential loss at 1 GHz. `model/channel.py` holds its physical parameters and builds the scikit-rf line. `tools/gen_channel.py` writes the coupled RLGC ladder in `spice/channel.spice` from the same parameters, with skin-effect and dielectric branches. The ladder lies within 0.16 dB of scikit-rf from 10 MHz to 3 GHz (`tests/test_channel.py`).

![channel loss](doc/img/channel_loss.png)

The bench transmitter has 50 ohm per leg, open-circuit leg levels of 0 and 0.4 V, 100 ps 10-90 % edges and a seeded PRBS7. The 1 GHz clock lane is centre-aligned to the data and crosses its own copy of the channel. No compliance with a standard is claimed, and the channels are the project's own models.
