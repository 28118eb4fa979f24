# snapwakerx

snapwakerx is a receive slice in the style of MIPI D-PHY for the camera input of a vision SoC, in IHP SG13G2 1.2 V CMOS. One data lane runs at 2 Gb/s NRZ and is sampled at half rate by a forwarded 1 GHz DDR clock lane. The slice terminates and amplifies each lane, equalises the data with a folded-cascode CTLE, samples it with two StrongARM latches on both clock edges and demultiplexes it to eight lanes at 250 MHz with a 125 MHz word clock. Every block of the data and clock paths is a transistor-level xschem schematic on the kit's devices.

The slice trains itself. The receive logic in `rtl/` nulls the CTLE and both samplers with an offset loop and centres the sampling clock with a search over the 32 settings of a segmented delay line. In every bench run the logic trains on a model built from that corner's own block runs, and the transistor lane then runs with exactly the codes it found.

```
 dp/dn --[rx_pad x2]--+--[rx_term]--[rx_input_stage]--[rx_ctle]--+--[rx_sampler even]--[rx_demux]--> data[7:0], clk_word --[rx_logic]
                      |                                          +--[rx_sampler odd ]----^                                 |
                      +--[rx_lp_detect]--> lp_dp, lp_dn ---------------------------^----^---------------------------------->|
 cp/cn --[rx_pad x2]--[rx_term]--[rx_input_stage]--[rx_cml_limiter]--[rx_cml2cmos]--[rx_clock_delay]--> clk, clkb           |
                                                                            segmented delay_therm[15:0] <---- codes ----+
 ibias 100 uA --[rx_bias]--> tails of every stage, gated by enable and data_bias_en, halved in lp_mode; each sampler's trim current, not halved
```

## Results

Each figure is tagged with its kind. Extracted means that the CTLE ran as its extracted layout (capacitance only, from `layout/rx_ctle.tcl`, Magic's netlist with its parallel fingers merged by `tools/merge_fingers.py`) with every other block on its schematic. Schematic means ngspice on the xschem netlists with the kit's models and no CTLE in the bench, and model means the statistical or bit-level model built from that corner's block runs. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors). Every figure comes from the whole sign-off run in `.ci/run` on a clean clone of commit e8c80cb (2026-12-23, `signoff/ctle.toml` SIGNOFF PASS, `signoff/sampler.toml` SIGNOFF OPEN with the drawn sampler's resolve row at ss pending, `signoff/snapwakerx.toml` SIGNOFF OPEN with 66 of 67 spec items and 4 of 4 faults), and the runs of b79b801 and 7f8b0fe (2026-12-24), whose circuits and benches are the same and whose changes are to the documents and the datasheet's wording, gave every figure and verdict again; `tools/datasheet.py` built `doc/datasheet.md` from the results of the run of 7f8b0fe. Only SIGNOFF PASS is signed off.

| row | figure | limit | kind | tt | ss | ff | run |
|---|---|---|---|---|---|---|---|
| prbs_tt, prbs_corners | lane errors at 2 Gb/s, PRBS7, trained codes | 0 | extracted | 0 | 0 | 0 | CI |
| prbs_bits | bits compared in the lane | at least 254 | extracted | 269 | 269 | 274 | CI |
| prbs_ss_cold, prbs_ss_cold_bits | lane errors and bits compared at ss and -40 C, trained on that corner's model at -40 C | 0, at least 254 | extracted | | 0, 269 | | CI |
| (printed) | the lane at ss and -40 C: CTLE eye (mVppd), energy (pJ/bit), model error (%), sampling edge (ps) | | extracted | | 243.9, 6.97, 6.59, 14.2 | | CI |
| ctle_eye | inner eye height at the CTLE output (mVppd) | at least 50 at ss | extracted | 176.1 | 169.1 | 157.6 | CI |
| energy | whole slice with clock lane (pJ/bit) | at most 16 at tt | extracted | 7.93 | 7.04 | 9.36 | CI |
| model_agreement | model against transistors on the CTLE eye height (%) | at most 20 | model and extracted | 3.01 | 7.40 | 2.62 | CI |
| lane_centre, lane_centre_ss_cold | distance of the trained sampling edge from the eye centre in the lane, at the corner and at ss and -40 C (ps) | at most 25 | extracted | 8.5 (late) | 8.6 (early), 14.2 (late, -40 C) | 19.0 (early) | CI |
| prbs_low_power | lane errors at 1 Gb/s in lp_mode, PRBS7, trained codes, 269 bits | 0 | extracted | 0 | | | CI |
| (printed) | the 1 Gb/s lane's CTLE eye (mVppd), energy (pJ/bit), model error (%) and sampling edge against the eye centre (ps) | | extracted | 156.35, 10.78, 11.4, 5.8 | | | CI |
| prbs_2g5 (stretch) | lane errors at 2.5 Gb/s, PRBS7, trained codes, 268 bits | 0 | extracted | 0 | | | CI |
| (printed) | the 2.5 Gb/s lane's CTLE eye (mVppd), energy (pJ/bit), model error (%) and sampling edge (ps) | | extracted | 142.4, 6.67, 5.1, 10.3 | | | CI |
| ctle_boost | boost at 1 GHz over DC, code 3 (dB) | at least 6 at ss | extracted | | 11.01 (-40 C), 10.33 (125 C) | | CI |
| ctle_boost (`ctle.toml`) | the same between the CTLE's own input stage and samplers (dB) | at least 6 at ss | extracted | | 11.01 (-40 C), 10.33 (125 C) | | CI |
| ctle_cm, ctle_cm_ends | CTLE output common mode in a burst, at the corner and at -40 and 125 C (V) | 0.80 to 0.85 | extracted | 0.827 | 0.817 (-40 C), 0.830 (125 C) | 0.823 (-40 C), 0.830 (125 C) | CI |
| drc, lvs (`ctle.toml`) | DRC errors in the kit's deck, LVS of the drawn CTLE | 0, match | layout | 0, match | | | CI |
| (printed) | CTLE area and extracted wiring capacitance | | layout | 21543 um2, 1732 fF | | | CI |
| termination | differential termination (ohm) | 85 to 115 | schematic | 98.7 | 109.1 | 90.0 | CI |
| offset_trimmed | residual offset after trim, worst of ten seeds (mV) | at most 8 | extracted, trained on the model | 4.22 | 6.09 | 4.22 | CI |
| offset_trimmed_margin | the same, 2 mV inside the limit (mV) | at most 6 | extracted, trained on the model | 4.22 | **6.09, open** | 4.22 | CI |
| offset_frozen, offset_frozen_margin | residual at -40 and 125 C, codes trained at 25 C, worst of ten seeds (mV) | at most 15, at most 13 | extracted, trained on the model | 5.16 | 7.97 | 6.09 | CI |
| ctle_dac_range | CTLE DAC reach, least side and temperature (mV) | at least 60 | extracted | 76.7 | 80.9 | 72.0 | CI |
| trim_range | sampler trim reach at the sampler input, least side and temperature (mV) | at least 30 | extracted | 36.59 | 39.53 | 32.34 | CI |
| input_offset | input stage's input-referred offset, sigma of 30 seeds (mV) | at most 1.5 | extracted | 1.20 | 1.29 | 1.08 | CI |
| clock_phase | odd sampling instant against the even midpoint, worst of ten seeds (ps) | at most 25 | schematic | 15.63 | 18.13 | 10.71 | CI |
| delay_step | largest step of clk, composed from 12 of the 32 settings, which reads the steps that add a stage's first pair low (design notes, Composition of the segmented line) (ps) | at most 40 at ss | extracted | | 32.92 | | CI |
| delay_range | delay from setting 0 to setting 7, seven units (ps) | at least 200 at ss | extracted | | 211.3 | | CI |
| delay_monotonic | smallest step over the 32 settings (ps) | at least 1 | extracted | 20.34 | 28.71 | 15.87 | CI |
| sampling_centre | best setting's sampling edge against the eye centre at 2 Gb/s (ps) | at most 25 | extracted | 0.35 | 13.66 | 0.36 | CI |
| sampling_centre_cold, sampling_centre_hot | the same at -40 C and at 125 C (ps) | at most 25 | extracted | 5.85, 4.64 | 4.58 (-40 C) | 6.28 (125 C) | CI |
| sampling_centre_lp | the same at 1 Gb/s in lp_mode (ps) | at most 50 | extracted | 1.70 | 7.03 | 16.04 | CI |
| sampling_centre_lp_cold, sampling_centre_lp_hot | the same at -40 C and at 125 C (ps) | at most 50 | extracted | 14.06, 7.98 | 22.95 (-40 C) | 8.52 (125 C) | CI |
| wake | wake from idle to error-free words with held codes (ns) | at most 2000 | model | 579.5 | 579.5 | 579.5 | CI |
| eye_width_1g | eye width at 1 Gb/s, lp_mode, 1e-12 estimated (UI) | at least 0.6 | model | 0.881 | 0.860 | 0.895 | CI |
| eye_width_2g | eye width at 2 Gb/s, 1e-12 estimated, stretch (UI) | at least 0.5 | model | 0.761 | 0.754 | 0.766 | CI |
| logic_bench | failed cases of the cocotb bench around the bit-level model | 0 | model and RTL | 0 of 43, no listed misses | | | CI |
| logic_reset | output bits unknown after reset, Icarus | 0 | RTL | 0 | | | CI |
| tail_headroom | least tail source-drain voltage (mV) | at least 150 at ss | extracted | | 227.1 (-40 C) | | CI |
| wake_settle | CTLE output and both samplers' trim gates settled after data_bias_en rises, offset codes held at 0 and at 31 (ns) | at most 128 | extracted | 109.7, 109.8 | 105, 104 | 108, 108 | CI |
| data_idle | data lane supply current in idle (uA) | at most 5 | extracted | 0.066 | 1.28 | 0.048 | CI |
| sampler_step, sampler_step_cold, sampler_step_hot, sampler_step_room | smallest sampler trim step at -40, 25 and 125 C, at the corner's CTLE common mode with the lane's loads (mV) | at least 4.2 | extracted front end, schematic sampler | 5.05, 5.05, 5.05 | 5.42, 5.52, 5.52 | 4.58, 4.58, 4.67 | CI |
| sampler_step_max and its _cold, _hot and _room rows | largest sampler trim step at -40, 25 and 125 C (mV) | at most 6.0 | extracted front end, schematic sampler | 5.14, 5.23, 5.23 | 5.61, 5.61, 5.61 | 4.67, 4.77, 4.77 | CI |
| sampler_resolve, sampler_resolve_cold | time to resolve 5 mV at the corner and at -40 C, at the corner's CTLE common mode with the lane's loads (ps) | at most 400 | extracted front end, schematic sampler | 208, 219 | 302, 350 | 147 (-40 C) | CI |
| change_clk_high, change_clk_low | least high and low time of clk over the 62 single delay changes at seven phases (ps) | at least 400 | schematic | 468.4, 464.4 | 433.3, 432.5 | 481.3, 471.0 | CI |
| change_clkb_high, change_clkb_low | the same for clkb (ps) | at least 400 | schematic | 472.2, 458.7 | 444.1, 450.6 | 489.9, 470.4 | CI |
| change_word_slips, change_runts | clk_word periods that lost or gained a clock period, and runts on clk and clkb, over the same changes | 0 | schematic | 0, 0 | 0, 0 | 0, 0 | CI |
| setup_slack_slow, hold_slack_slow | worst slack of the routed logic at the slow corner, 5 % derate (ns) | at least 0 | routed logic | 1.016, 0.236 | | | CI |
| setup_slack_fast, hold_slack_fast | the same at the fast corner (ns) | at least 0 | routed logic | 1.766, 0.071 | | | CI |
| route_violations | detailed routing violations of the logic | 0 | routed logic | 0 | | | CI |

Every row is met in this run except offset_trimmed_margin at ss, where sample 10 reads 6.094 mV against the 6 mV that keep 2 mV inside offset_trimmed's limit (`signoff/pending`). The same run gave a pad capacitance of 149.9 fF, LP detector trips of 0.636 to 0.800 V, no demultiplexer errors over 73 bits, a bias turn-off of 3.4 to 5.9 ns and a sampler kickback under 2.4 mV. The CTLE's common-mode loop holds its output at 0.817 to 0.830 V at every corner and both temperature ends, and the lane at ss and -40 C, where the sampler is slowest, runs without errors. The sampler's auxiliary-pair trim keeps its step within 4.58 to 5.61 mV over the nine corner and temperature points.

The offset loop trains on a model that holds, for each sampler, its measured thresholds at the two trim codes next to its flip and, at mid code, the threshold that the CTLE search saw, so the loop ends on the nearer trim code and the CTLE code it keeps is the one at which the thresholds were measured (design notes, Block benches, Trim model carried from one pair). The worst trained residual is 4.22 mV at tt and ff and 6.09 mV at ss, where the calibration state and the burst state differ by up to about 4 mV on one sampler, which calibration cannot see.

The delay line moves in traffic: each of its 16 unit groups has a synchronising flop and a switching flop clocked by its own stage, so a load switches only while its node sits at the low rail, and a step of one setting adds or removes at most two units. Over all 62 single changes at seven clock phases no phase falls below 432.5 ps, no word slips and no runt appears at any corner. In lp_mode the line's current falls to a third, so its 32 settings span 1069 to 1605 ps, more than a 1 Gb/s UI at every point. The line's bias runs at 200 uA. The delay search takes the lower of the two middle settings of an even passing run and its retune holds either middle, so the trained 2 Gb/s setting samples 8.5 ps late at tt, 8.6 ps early at ss, 14.2 ps late at ss and -40 C and 19.0 ps early at ff (rows lane_centre and lane_centre_ss_cold), where it sampled up to 30.2 ps late before (design notes, Logic, Trained edge late at tt and ss). At tt and ff every passing run is still cut by an end of the line, because the line spans less than a UI and an eye.

The whole of `.ci/run` took 40.3 and 46.9 minutes in the runs of b79b801 and 7f8b0fe (2026-12-24), the same circuits and benches one after the other on one machine with eight cores of their own, within the 60-minute limit and over the 30-minute aim; on a machine 2.16 times slower they would take about 87 and 101 minutes. The command benches took 261 and 310 CPU minutes, over the plan's 250 (each bench's CPU in the design notes, CI run time, CPU of the trim model and the shared machine), where the run of 64ca567 took 36.1 minutes and 234 CPU minutes; most of the rise is the offset bench's trim-pair searches and reltol of 1e-4. The run of e8c80cb took 57.4 minutes and 266 CPU minutes on a machine shared with other work (`signoff/pending`, cpu_budget and ci_time; design notes, CI run time).

The lane trained itself at every corner. The boost is the 2 Gb/s default, code 0, from `make boost-sweep`. The other codes are those that `rx_logic` found in Icarus on the model built from the same corner's block runs, and the transistor lane ran with exactly these codes:

| corner | ctle_offset | trim_even | trim_odd | setting | cal_fail |
|---|---|---|---|---|---|
| tt | 15 | 8 | 8 | 5 | 0 |
| ss | 15 | 8 | 7 | 19 | 0 |
| ff | 15 | 8 | 8 | 25 | 0 |
| ss, -40 C | 15 | 8 | 9 | 21 | 0 |
| tt, 1 Gb/s, lp_mode | 15 | 8 | 7 | 11 | 0 |
| tt, 2.5 Gb/s | 15 | 8 | 8 | 10 | 0 |

Eight planted slips, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, are applied by the sign-off to a copy of the tree, which it rebuilds before it reruns one row or command. Two are in the drawn CTLE and run in `signoff/ctle.toml`: the layout loses one via of its outp riser, and its degeneration capacitor is typed at a tenth of its side, so its plates miss the sources. Two are in the drawn sampler and run in `signoff/sampler.toml`: the via that joins the intn riser to its trunk is erased, and the tail switch is drawn with 0.15 um gates. `make merged` extracts through `signoff extract`, which refuses a layout that does not match the schematic, so none of these four can reach a bench, and all are caught by that refusal. The wire loads between the input stage and the CTLE are typed in pF, which closes the model's eyes (row eye_width_1g). Both termination switches are typed with 1 um fingers (row termination). The offset loop steps away from the flip point (row logic_bench). The input pair is typed with the CTLE pair's size, short and with less than half its gate area, which its own offset bench holds (row input_offset). Every fault was caught in the same run: the four layout slips by the extraction, the wire loads at 0 to 0.250 UI, the switches at 127 to 180 ohm, the loop sign by 24 failed cases and the input pair at a sigma of 1.94 to 3.59 mV. The faults check of `signoff/snapwakerx.toml` took 80 s.

`doc/datasheet.md` holds the ports, registers, modes and every figure of one CI run with its corner and kind, generated by `make datasheet` from that run's results. Every row not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints. The transistor lane is a short run: it proves the bits it compares and no error rate. prbs_corners, ctle_eye and ctle_boost stand on the extracted CTLE, as the specification names them. The sampler is drawn too, but every bench except its own (`signoff/sampler.toml`) runs its schematic, because the drawn cell does not resolve at ss (`signoff/pending`, sampler_drawn_ss); with the drawn cell the offset row fails at ss.

## Running

Two commands do all set-up on a fresh machine (system packages, a Python venv in `build/venv` with cocotb, the netlists) and then run:

| command | what it does |
|---|---|
| `bash tools/setup.sh && make lane` | the whole lane at the typical corner: block runs, the model, training of the real logic on it in Icarus, then the transistor lane with the trained codes, printing errors, bits compared, CTLE eye height, energy per bit, model error, sampling error and the codes. It takes about 9 minutes of one CPU (twice that on a machine whose cores share their hardware) and prints each stage with its expected CPU time as it starts |
| `bash tools/setup.sh && make test` | the project's tests: synthesis of the logic, its Icarus self-checks and the pytest suite (channel against scikit-rf, transmitter, bit comparison, eye, energy, clock-delay, clock-lane, delay-change, offset and flow-report measurements, the lane's rate rules, the statistical and bit-level models, training, the datasheet) |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`. A single bench at one corner runs with `signoff sim signoff/snapwakerx.toml BENCH --corner tt`. Other targets:

| target | what it does |
|---|---|
| `make lane-cold` | the same lane at ss and -40 C, where the sampler is slowest, trained on the model of that corner at -40 C (about 9 CPU minutes) |
| `make logic` | the cocotb logic bench around the bit-level model and the Icarus reset test |
| `make rtl`, `make rtl-check` | Yosys synthesis onto sg13g2_stdcell with the cell count, and the Icarus self-checks of the logic |
| `make boost-sweep` | the model at tt, ss and ff for every boost code, which sets the boost defaults and writes `doc/boost_sweep.rst` (about 40 CPU minutes) |
| `make crossed` | the block benches at six corner crossings outside CI, eight runs at a time, written to `doc/crossed_corners.rst` (several CPU hours) |
| `make layout` | the GDS of the CTLE and the sampler from `layout/rx_ctle.tcl` and `layout/rx_sampler.tcl`, in `build/layout` |
| `make merged` | Magic's netlists of the CTLE and the sampler from `signoff extract` with their parallel fingers merged and named after the schematic (`tools/merge_fingers.py`), in `build/merged`; every configuration simulates the CTLE's, and only `signoff/sampler.toml` the sampler's, which is too slow at ss (`signoff/pending`, sampler_drawn_ss) |
| `make antenna`, `make balance` | the kit's antenna deck on both drawn blocks, and their differential nets' extracted capacitance (`tools/net_caps.py`) |
| `make layout-plot` | `doc/img/rx_ctle_layout.png` and `doc/img/rx_sampler_layout.png` from the GDS |
| `make flow`, `make flow-plot` | `rx_logic` through the stock OpenROAD flow for ihp-sg13g2 at the slow and fast corners into `build/flow` (about 15 minutes on two threads), and `doc/img/rx_logic_layout.png` from its GDS |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run in `build/signoff` |

The project needs the `signoff` command of this machine, which judges every row of the specification from the benches. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The kit (ihp-sg13g2 under `$PDK_ROOT`), xschem, ngspice 45, Icarus Verilog 13 and Yosys come with the machine image.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | leaf cells, one xschem schematic each (the demultiplexer is SPICE over sg13g2_stdcell cells) |
| `layout/` | the CTLE's Magic layout script |
| `spice/` | hand-written levels above the leaves with their wire loads, and the generated channel ladder |
| `benches/` | ngspice testbenches, the command benches (`lane`, `model`, `clock_delay`, `clock_lane`, `offset`, `logic`) with their measurement code, and the cocotb harness around `rx_logic` |
| `rtl/` | the receive logic, SystemVerilog, one module a file (`doc/logic.rst`) |
| `model/` | the channel, the statistical model built from each corner's block runs, and the bit-level model (`doc/model.rst`) |
| `flow/` | the Yosys synthesis script, and the configuration, constraints and hooks of the OpenROAD flow (`flow/run.sh`) |
| `sweeps/` | the crossed-corner configuration, which CI does not run |
| `tools/` | set-up, the channel generator, the generator of the delay line's schematics, the sweeps and plot scripts |
| `signoff/` | the sign-off configurations (the slice, and the drawn CTLE), the locked limits and the pending list |
| `doc/` | design review, design notes, logic and model references, sweep results and plots |
| `tests/` | pytest tests, the Icarus testbenches, their cases and fixtures |

## Ports

| port | direction | function |
|---|---|---|
| `dp`, `dn` | in | data lane pins |
| `cp`, `cn` | in | clock lane pins, 1 GHz DDR |
| `ibias` | in | 100 uA bias current from the bench, flowing into the pin |
| `enable` | in | bias block and clock lane on |
| `data_bias_en` | in | data path tails and the keeper's reference on, low in idle |
| `term_en` | in | data lane termination switched in |
| `cal_en` | in | CTLE inputs shorted for calibration |
| `lp_mode` | in | 1 Gb/s mode: data tails halved, CTLE degeneration doubled, delay line current cut to a third |
| `boost[1:0]` | in | CTLE degeneration setting, 3 is the largest boost |
| `offset[4:0]` | in | CTLE offset DAC, code c on the p side and 31-c on the n side, 15 and 16 straddle zero |
| `trim_even[3:0]`, `trim_odd[3:0]` | in | offset-binary sampler trims, 7 and 8 straddle zero |
| `delay_therm[15:0]` | in | segmented clock delay code: bit 0 a single unit load, bit j pair j; setting s holds bit 0 for odd s and pairs 1 to s/2, so a step of one setting removes at most two units. It replaces the former `delay[2:0]` and `delay_coarse[1:0]` |
| `data[7:0]` | out | received bits at 250 MHz, `data0` the earliest, stable around both edges of `clk_word` |
| `clk_word` | out | 125 MHz word clock |
| `lp_dp`, `lp_dn` | out | LP levels of the data pins |
| `vdd`, `vss` | supply | 1.2 V |

The logic `rx_logic` drives every code input of the slice from `clk_word` and takes `data`, `lp_dp` and `lp_dn`. Its register port is `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_write` and `reg_rdata[15:0]`, and it delivers aligned 16-bit words on `word` with `word_valid`. The registers are listed in `doc/logic.rst`, and register 0xC holds the enable of the delay retune, on by default.

## Blocks

| block | design | figure at tt (schematic) |
|---|---|---|
| `rx_pad` | kit ESD diodes (diodevdd_2kv, diodevss_2kv) and 97 fF of cparasitic for the bond pad, because the kit's bondpad model is empty | 150 fF per pin at 0.2 V |
| `rx_term` | two 47 ohm rppd legs, NMOS switches beside the centre tap, centre tap to cap_cmim | 98.7 ohm differential, switch 2.1 ohm |
| `rx_lp_detect` | CMOS Schmitt trigger on each data pin | trips at 0.76 V rising and 0.66 V falling |
| `rx_bias` | self-cascode NMOS mirror from the 100 uA bench current, gated by enable and data_bias_en, halved for lp_mode; a quarter-unit output of like devices for each sampler's trim, gated by data_bias_en alone | 50.5 uA per output and 200 uA for the delay line (196.5 uA into the line's diode at tt, 167.6 uA at ss), 6.35 uA per trim output, tails off within 6 ns |
| `rx_input_stage` | resistor-loaded PMOS pair with a differential shunt rppd, n-wells on sources, common-mode keeper whose reference divider is switched off with the stage's enable | output CM 0.25 V, 2.0 mA, data lane idle current 0.07 uA |
| `rx_ctle` | folded cascode with RC source degeneration (2-bit boost), NMOS cascodes, rppd loads, 5-bit current DAC on each load, calibration transmission gate, and a common-mode loop: half of each fold sink on a gate net that an OTA sets so that a replica leg sits at a reference made from the supply, the bench current and an NMOS diode, tied to the tail bias by a self-timed hold for the first 46 to 53 ns of a wake; drawn in Magic (see Layout) | boost at 1 GHz at code 3 10.5 to 11.2 dB at ss (-40 and 125 C), output CM 0.817 to 0.831 V at every corner and temperature, DAC 5.1 mV a step |
| `rx_sampler` | StrongARM latch with a 12 um tail and a 10 um input pair, 10 fF on each integrating node, output buffers with keeper; 4-bit trim by a 2 um auxiliary pair on the integrating nodes, whose gates sit on 37.9 kohm rppd returned to the input common mode sensed through 80 kohm a side, with binary PMOS units steered between the gates and a fixed cascoded NMOS sink on each | trim 5.05 to 5.23 mV a step, resolves 5 mV in 211 ps at the CTLE's 0.80 V with the lane's loads |
| `rx_demux` | sg13g2_stdcell flops, 2-bit phase counter on clkb, 1:4 capture per sampler and an 8-bit word register | eight lanes at 250 MHz, clk_word at 125 MHz |
| `rx_cml_limiter` | three PMOS CML stages with rppd loads to vss | 80 mVppd at 1 GHz gives 316 mVppd, 2.0 mA |
| `rx_cml2cmos` | two inverters a side in series, each AC-coupled through 100 fF cap_cmim and self-biased by a 26 kohm rppd, so no trip point sets the duty cycle, and a third inverter that restores full swing | rail-to-rail; worst odd clock phase of ten seeds 15.6 ps at tt (CI run of dd2c7d4) |
| `rx_clock_delay` | eight current-starved stages a side from the bench current, each followed by two inverters, 31 switched 2.42 um cap_cmim units a side on a segmented code (the single unit and pair 1 on stage 1, pairs 2k-2 and 2k-1 on stage k); each unit group, shared by both sides of its stage, has one `rx_retime_flop` that takes the code pin and one `rx_switch_flop` that moves each side's switch while that side's node is low, clocked by the stage's two first inverters (32 flops, 587 transistors); its diodes take 200 uA, four times the first line's, so that the switching stages hardly move their starving gates; a second mirror diode switched in by lp_mode cuts the stage current to a third; clk and clkb drivers; ports `delay_therm0` to `delay_therm15` | steps of 20.3 to 22.4 ps over 662.3 ps, 1269.5 ps in lp_mode; least clock phase 458.7 ps while the setting steps (tt, CI run of dd2c7d4) |
| `rx_retime_flop` | static flop of two transmission gates, each latch closed by two inverters and a gate, placed 16 times in `rx_clock_delay` as the synchronising flop of each unit group | a code that meets its clock edge settles at worst 790.7 ps after the node falls at ss and 2 Gb/s, 211.9 ps before the switching flop's master closes |
| `rx_switch_flop` | dynamic master and slave of transmission gates and inverters, 8 transistors, placed 16 times in `rx_clock_delay`: the master drives one side's switch, the slave the other's | switch settled at most 332.8 ps after its node falls at ss and 2 Gb/s, 89.9 ps before the node rises again |
| `rx_trim_steer` | inverter and two PMOS switches that steer one weight of the sampler trim to either gate, placed four times in `rx_sampler` | one leaf, no copies |

The levels above the leaves (`spice/rx_data_lane.spice`, `spice/rx_clock_lane.spice`, `spice/rx_slice.spice`) are hand-written SPICE. They hold the estimated wire loads as kit cparasitic capacitors at 0.2 fF/um of routed metal, so that a drawn leaf keeps its own netlist clean.

## Layout

`rx_ctle` with its offset DAC and calibration gate is drawn by `layout/rx_ctle.tcl`, a Magic script that places the kit's device generators and draws every wire at computed coordinates (`make layout`, 21543 um2). The tail sources, the input pair and the fold sinks are placed ABBA, the pair in n-wells on its own sources with dummies at the well ends and a substrate guard ring. The degeneration network and the MIM capacitor sit on the centre line, and the loads, lp switches, cascodes and DAC halves are mirrored about it. vdd runs on Metal5 and vss on TopMetal1. The lp switch M14 across R5 has an always-off copy (M24) across R2, so that both source nodes carry the same junction and wiring. The common-mode loop's reference divider sits at the left end of rows 3 to 5, and its replica, OTA and hold timer at the right end.

`signoff/ctle.toml` (kind analog) checks the CTLE for DRC in the kit's KLayout deck and for LVS, extracts its capacitance and holds its boost at code 3 on the extracted netlist, between its own input stage and samplers. Its layout fault erases one via of the outp riser, which LVS catches. Magic's extraction gives one transistor a finger (281 against the schematic's 49), so `make merged` merges the parallel fingers of each device into one with m (`tools/merge_fingers.py`, junction areas kept, the six dummies whose terminals share one net dropped), and both configurations name that netlist as the CTLE's extraction. LVS matches it against the schematic (59 devices), and its wiring capacitance is Magic's. The models configuration gives `rx_ctle` the same layout and netlist, so every bench of `signoff/snapwakerx.toml` simulates the extracted CTLE. Two checks of the project's own run in CI after the layout: the kit's antenna deck (`make antenna`), which the sign-off does not run, and the balance of the differential nets, each pair within 3 % in extracted capacitance (`make balance`).

The CTLE had no wire loads of its own, and its routing is now in the extracted netlist. The wire loads that remain in `spice/rx_data_lane.spice` and the bench decks are the wires between blocks: pads to termination and input stage (30 fF), input stage to CTLE (10 fF), CTLE to both samplers (20 fF), sampler outputs to the demultiplexer and the clocks across the samplers.

![rx_ctle layout](doc/img/rx_ctle_layout.png)

## Logic

`rx_logic` runs on `clk_word` with an asynchronous reset released through a synchroniser. It holds the gearbox, the sync aligner (0xB8), a self-synchronising PRBS7 checker with error and bit counters, the offset loop, the delay search with its delay retune inside HS data, the sequencer with a time-out in every state, the register block and two-flop synchronisers for lp_dp and lp_dn. It drives the delay line with the segmented code `delay_therm[15:0]` and synthesises to about 3100 sg13g2_stdcell cells. `doc/logic.rst` describes the sequences, and `doc/logic_bench.rst` the cocotb cases.

At power-up, and again at the end of every burst within 4 LSB, the offset loop nulls the CTLE on each sampler in turn with both trims at mid code, keeps the mean code and then trims each sampler on its own decisions. A search that ends at a rail sets its cal_fail bit and the sequence goes on with the rail code. A training request makes the next burst walk the 32 delay settings one setting a word, try each with both trims moved by +k and -k steps, and keep the centre of the longest passing run. A training burst must carry at least 1500 words (24,000 bits at 2 Gb/s) of PRBS7 after the sync byte.

The registers are listed in `doc/logic.rst` and in the datasheet.

`make flow` takes `rx_logic` through the stock OpenROAD flow of the machine (`$FLOW_HOME`) for ihp-sg13g2 at an 8 ns `clk_word` period. The flow repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together with a 5 % derate early and late, and its final report writes the worst setup and hold slack of each corner alone. The `flow` bench runs the whole flow in the sign-off run and reads those reports and the detailed router's violation count. The nets between the two flops of the reset, lp_dp and lp_dn synchronisers are kept untouched by repair, and the bench fails unless both flops of each synchroniser, the first driving the second, are in the synthesised and the routed netlist.

![routed rx_logic](doc/img/rx_logic_layout.png)

## Model

The statistical model (`model/`) takes the channel from scikit-rf, loaded by the receiver's input impedance from an ngspice AC run, and the front end (pads, termination, input stage and CTLE with the samplers as load) from AC runs at the corner being judged, for every boost code in both modes. It forms pulse responses, ISI distributions and the eye at an estimated 1e-12 with 1 mV rms input noise and 4 ps rms jitter. The CTLE DAC step and the sampler trim step come from short runs at the same corner, the wake settle time from the wake deck with the trained codes, and the sampling phase of every delay setting from the `clock_delay` measurement. The bit-level form of the same model stands in for the analog slice around `rx_logic` in the cocotb benches. The boost default of each rate is the code with the widest worst-corner model eye (`make boost-sweep` on 2026-12-21, `doc/boost_sweep.rst`: code 0 at 2, 1 and 2.5 Gb/s).

The `clock_delay` measurement holds every delay setting static. Each measured setting runs as a whole clock lane from its own pins, with its own bias block, and gives that setting's delay over setting 0. The bench measures 12 settings at each corner's own temperature, where the step rows judge the whole line (settings 0 to 3, 7 and the end of every stage), and 8 at the other end of the temperature range and in lp_mode, as the lane and model benches do. An even setting that is not measured lies on a line between measured ones, and an odd one adds the single unit to the even setting below it. One run of both lanes through their channels at a reference setting places the line against the mean crossing of the CTLE output, from the channel model's flight on and with a check that the crossings have settled. In the `clock_delay` bench the reference is the setting that was best at that corner, temperature and mode in an earlier CI run, and where it is still the best that run confirms it. Any other best setting is confirmed in a second channel run, which prints the gap between the composed and the confirmed phase (`compose_error_ps`). A code change while the clock runs is covered by the `delay_change` bench instead, which steps the setting through all 62 single changes at seven clock phases on the transistor clock lane, with the samplers and the demultiplexer as loads, and prints the least high and low time of clk and clkb, runts and clk_word slips. The setting register there is sixteen sg13g2_dfrbpq_1 flops, one a code pin.

## Channel and transmitter

The channel is 0.41 m of flex followed by 0.30 m of FR-4 microstrip, 14.0 dB of differential loss at 1 GHz. `model/channel.py` holds its physical parameters and builds the scikit-rf line. `tools/gen_channel.py` writes the coupled RLGC ladder in `spice/channel.spice` from the same parameters, with skin-effect and dielectric branches. The ladder lies within 0.16 dB of scikit-rf from 10 MHz to 3 GHz (`tests/test_channel.py`).

![channel loss](doc/img/channel_loss.png)

The bench transmitter has 50 ohm per leg, open-circuit leg levels of 0 and 0.4 V, 100 ps 10-90 % edges and a seeded PRBS7. Each leg is a behavioural source that evaluates the piecewise-linear waveform at every time point, because an independent PWL source sets a breakpoint at each of its corners, and the steps that ngspice takes after each breakpoint cost about a fifth of the lane deck's CPU at tt (`doc/design_notes.rst`, CI run time). The 1 GHz clock lane is centre-aligned to the data and crosses its own copy of the channel. In the bit-level model a burst is LP-01 and LP-00 for 60 ns each, HS-zero for 400 ns and the sync byte 0xB8 ahead of the PRBS7. No compliance with a standard is claimed, and the channels are the project's own models.

In the CI run of 53474dc, on a machine with eight cores of their own, each 2 Gb/s lane run cost 470 to 548 CPU seconds in all (lane_lp 768, lane_fast 451): block runs 28 to 35, the clock line's static-code runs 101 to 113, training 1, and the transistor lane the rest. `make lane` prints each stage with its expected CPU time as it starts.
