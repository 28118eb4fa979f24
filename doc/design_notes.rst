Design notes
============

Each entry is a design failure met while building the slice, with its cause and the fix taken.

Bias
----

Bias mirror read 6.5 % high
   A plain NMOS mirror gave 53.2 uA against 50 uA because its output sits at 0.67 V while the diode sits at 0.44 V. A longer channel barely helped, because the output conductance of sg13_lv devices hardly falls with length. The mirror is now a self-cascode (32u/0.5u in weak inversion over 4u/2u), and the error is under 1.6 % at every corner.

False 400 ns turn-on in the bias bench
   Trapezoidal integration made the sense-source currents ring by 4 uA from one step to the next, so the settling criterion was never met. The bias bench runs with ``method=gear``.

Bias line kicked by the gating switches
   Each output's source floated up to 0.45 V while off and kicked the shared gate line when it closed, moving the clock-lane tail by 26 %. The switches now sit between the two halves of the self-cascode, where the node is near 0.2 V, and the gate line carries a 1.4 pF cap_cmim. The clock tail moves at most 2.5 %.

Slow tail turn-off
   Once the mirror stopped sinking, the block's PMOS diode drifted up in subthreshold and its tail took about 100 ns to stop. Each output now has a PMOS pull-up to vdd, and the tails stop within 6 ns.

LP detector
-----------

Schmitt falling trip too low
   The usual six-transistor Schmitt trigger with PMOS feedback tripped falling at 0.41 V at ss and -40 C, below the 0.55 V bound. The PMOS feedback was dropped in favour of a single 2u/0.3u PMOS, whose threshold is lower than at minimum length. The falling trip is now at least 0.63 V.

Input stage
-----------

Keeper pushed the tail into triode
   The first keeper (60u at 0.3u, reference at a third of vdd) raised the tail node to 1.08 V at LP-11, so the tail left saturation and the output CM fell to 0.18 V. The keeper is now 80u at 0.2u with its reference at 0.3 vdd, and the tail is 600u wide. In a burst the keeper takes 4 % of the tail current at tt and 8 % at ss and 125 C, in common mode only.

Bandwidth too low with the real CTLE load
   A 240u/0.3u pair, a 240u keeper and a 170u/0.2u CTLE pair gave 2.25 GHz. The pair is now 160u/0.2u, the keeper 80u and the CTLE pair 110u/0.13u, giving 3.9 GHz at ss. The input-referred offset sigma stays near 0.8 mV over 40 mismatch seeds.

CTLE
----

Output common mode at 0.65 V
   The load current was too high and the narrow (5u) sink reference over-delivered. The reference is now 10u at 100 uA, the loads 400 ohm and the sink ratio 20 fingers, which gives 0.80 V at tt.

Output common mode 60 mV high in lp_mode
   Channel-length modulation of the sinks at the lower fold voltage. A cascode in the sink reference now copies the fold voltage.

Codes trained in one mode invalid in the other
   Halving the tails in lp_mode alone would move the output CM, the gain and the DAC step. lp_mode also switches a second load resistor into each side, so CM, gain and DAC step hold at half current.

ngspice AC with two points
   ngspice 45 returns a single point for ``ac lin 2``, so ``ctle_ac`` uses three points.

Channel
-------

Lumped cells add loss
   A chain of 25 ps cells loses (beta d)^2/8 more than the line it stands for, about 0.7 dB at 3 GHz. The fitted R and G are aimed low by 1 + (omega tau)^2/8.

Loss traded against delay
   Fitting the ladder to the sections' propagation constant gave 0.1 dB on magnitude, but the ladder arrived 50 ps early because G and L were off. The branches are fitted to the line's own R, L, G and C, each error weighted by its effect on loss in dB or on phase.

Ripple from a fixed branch grid
   Skin and dielectric branches one per decade gave 5 to 8 % ripple. Their corner frequencies are now set by a bounded least-squares fit.

Node count of the ladder
   Skin and dielectric networks in every cell cost about 5800 unknowns. Sharing them between two cells brings the ladder to about 3450 for 0.04 dB more error.

False peak shift in the pulse test
   Taking the peak time from the maximum of a flat top gave a false 10 ps shift. The test measures delay at the half-height rise and samples both waveforms at the model's cursor instants.

scikit-rf import
   scikit-rf 1.3.0 imports ``typing_extensions`` without declaring it, so ``requirements.txt`` names it.

Clock path
----------

xschem refused overlapping pins
   xschem exited with code 10 when two device pins shared a coordinate, and when stdcell flip-flop symbols left nodes it took as undriven. Each label is placed once, and the retiming flip-flops of the delay line are built from transistors.

Delay line limited by its inverters
   A first line of eight starved stages with 1u inverters gave 800 ps at code 0 and 60 ps steps, because the inverters rather than the starving sources set the current. The line now has two starved stages per side with 4u/2u inverters.

Uneven step from bit 1
   Loads on the second stage weighed about 1.2 times those on the first, so bit 1 gave a 48 ps step, and each bit's capacitor was sized on its own. With two inverters after every starved stage the loads weigh about the same on both stages, and every unit is now one 2.61 um cap_cmim.

Two-stage limiter gain
   With a 0.25 V output CM each PMOS CML stage gains about (gm/Id) x 0.25, and two stages gave only 1.55 at 1 GHz. The limiter has three stages.

Cross-coupled load removed from the limiter
   A cross-coupled PMOS pair raised the ss swing to 508 to 641 mVppd, but added 80 to 140 ps of large-signal latency and up to 0.8 mV of hysteresis at ff and -40 C. It was removed because the clock-path latency matters more to the lane.

Shorter converter and driver reverted
   A single-inverter converter saved about 10 ps but lost full swing at ss. A single inverting driver saved 45 ps but broke the bit 1 step and gave 24 ps of skew. Both were reverted.

Latency spread over corners
   The clock-minus-data latency at delay code 0 first ran from 364 ps at ff to 641 ps at ss, and through the channel from 449 ps at ff to 806 ps at ss, while the 3-bit line spanned 118 ps at ff and 220 ps at ss. At tt the best code sampled 87 ps late, and in lp_mode at ss no code came within 418 ps of the centre. A 2-bit coarse delay now extends the line to 32 settings whose span exceeds one 2 Gb/s UI at every corner, so some setting lies within half a step of the eye centre whatever the latency.

Coarse loads on unbuffered stages
   The first coarse delay put two and four units on each of four more starved stages, each driven by the previous starved node. In a run of the delay cell alone, driven by CMOS edges, the taps came out 180, 167 and 142 ps apart at tt against a 140 ps fine range, the last carry was -1.4 ps, and at ss clk lost pulses from setting 23 on, because a heavily loaded node ramps too slowly for the stage after it. Every starved stage is now followed by two inverters, so the next stage sees a sharp edge and the delays add.

Duty cycle with a non-inverting stage pair
   With a single inverter after each starved stage, every starved node saw the same edge direction for a given clock edge, so the rise and fall mismatch of the starving sources added up over the line. At ff the high time of clk grew from 506 to 681 ps over the settings and the skew reached 163 ps. Two inverters after each starved stage make the starved nodes alternate and the errors cancel, and the high time stays within 4 ps of 500 ps.

Coarse bits stacked on one node
   Spreading both coarse bits over six stages (4/3 and 8/3 units each) left the last carry at -22 ps at ss, because a node that carries both bits ramps over most of a half period and the second bit adds less. Coarse bit 0 now loads stages 3 and 4 and coarse bit 1 stages 5 to 8, four units each, so no node carries two bits and the taps of the cell alone at ss lie 272, 269 and 270 ps apart. In the clock_delay bench at tt (2026-12-20) the carries from fine code 7 to the next tap are 26.8, 26.6 and 27.8 ps against fine steps of 19.8 to 27.4 ps.

Stdcell flip-flops made the line slow to simulate
   24 retiming flip-flops from sg13g2_dfrbp_1 made the delay cell alone eight times slower to simulate than without them. The cell now uses its own 16-transistor rx_retime_flop, clocked by the stage's own node and its complement from the other side, so it needs no clock inverters. A load on a stage and a load of the same bit on the other side's next stage are both low after that next stage falls, so they share one flop, and 12 flops serve both sides.

Operating point of the longer line
   With eight starved stages a side, every stage sits near mid-rail at the operating point, because the AC-coupled converter holds both its outputs at its own trip point. Gmin and source stepping then failed in the clock_delay bench at tt at 25 C and -40 C, in the clock lane alone and even with the flip-flops removed. The clock_delay bench sets ``rshunt=1e8``, which lets gmin stepping converge in 37 s and draws at most 12 nA from any node. Two of three mismatch samples of the clock_lane bench still failed with it, so that bench sets ``rshunt=1e7`` (120 nA at most).

lp_mode load dropped
   The first line switched 100 fF onto each starved node in lp_mode, a coarse delay of half a 1 Gb/s UI. With 32 settings the line spans 786 to 792 ps at tt and 598 ps at ff in lp_mode, and the sampling edge at setting 0 lies 790 to 799 ps after the mean CTLE crossing at tt, so the eye centre 1500 ps after the crossing is reached without it. The best 1 Gb/s setting came within 1.2 to 11.5 ps of the centre at tt (-40, 25 and 125 C) and 10.5 ps at ff (-40 C) in the clock_delay bench (2026-12-20). The load was dropped, and lp_mode stays on the cell's port list unconnected. The lp run at ss was not reached, because the 2 Gb/s run failed first.

Short clock phase at a coarse carry (open)
   A step from setting 15 to 16 removes seven fine units and coarse bit 0 near the start of the line and adds coarse bit 1 near its end. Each load changes when its own node falls, so one edge can pass the early stages with their loads already gone and the late stages before theirs arrive. In the clock_delay bench at tt (2026-12-20), which then stepped from 15 to 16 directly as the logic does, clkb held one phase for 333 ps at 125 C and 348 ps at 25 C against 500 ps (shortest_pulse_ps). Delaying the removal of upstream loads until the downstream loads have switched would bound the shortening to one fine step, and has not been built.

Lost clock edges at a coarse carry at ss (open)
   At ss the same carry loses clock edges. In a run of the clock_delay deck that holds setting 15 and then steps to 16 (ss, 125 C, 2026-12-20) the clock period grew to 1147 and 1357 ps after the step, and clk then had no rising edge for the last 1.4 ns of the run. In the full bench, which stepped in rising order, the gap reached 2531 ps at 125 C, and at -40 C clk also had no rising edge in the measured period of setting 16. Setting 16 held from the start runs clean at ss (periods within 1 ps of 1000 ps at 125 C and -40 C), so the retiming flop shared by stage 5 and the other side's stage 6 switches in time once the code is still, and the fault lies in the carry itself. The logic steps through 15 to 16 during training, so the line can drop a clk edge at ss while the delay search runs. The fix proposed for the short phase above applies here too.

   Stepping the taps in Gray order (0, 1, 3, 2) so that no step changed a fine and a coarse bit together did not help, because large removals of load fail too. In that bench run at ss (2026-12-20) the step from 31 to 23, which removes coarse bit 0, left a 2726 ps gap between clk rising edges at 125 C. The step from 15 to 8, which removes seven fine units, gave one period of 562 ps at 125 C and 700 ps at -40 C, and after the step from 23 to 16 at -40 C clk had no rising edge in the measured period of setting 16. Steps that only add load passed at both temperatures (7 to 15, 8 to 24, 24 to 31), and so did the single fine steps from 0 to 7. The clock_delay bench therefore measures in three runs, (0 to 7, 15, 31), (8, 24) and (16, 23), each of which starts settled at its first setting and only adds load.

Slow settling after a tap step at ss (open)
   With the three runs that only add load, the clock_delay deck ran through every setting at ss (2026-12-20). The first run of each mode and the later runs were made by separate invocations of the bench code, so these figures did not come from one signoff run.

   ============================  ============  ============  ============
   Figure                        ss, 125 C     ss, -40 C     ss, 125 C lp
   ============================  ============  ============  ============
   step_max_ps                   39.07         36.80
   range_ps                      240.93        243.55        259.70
   step_min_ps                   0.91          27.63         33.55
   carry1, 2, 3 (ps)             35.2, 31.3,   35.7, 32.5,   37.2, 37.8,
                                 0.9           27.6          33.6
   centre_error_ps               5.19          2.50          2.21
   best setting                  17            18            5
   drift_ps                      268.91        244.49        116.42
   shortest_pulse_ps             468.36        486.81        995.80
   ============================  ============  ============  ============

   The carry from 23 to 24 at 125 C (0.9 ps) fails delay_monotonic, but it is not trusted. After the steps from 8 to 24 and from 16 to 23 the loads take effect only in the third or fourth period, so setting 23 is read on the first edge after the jump and setting 24 on an edge still 8.6 ps (125 C) and 16.9 ps (-40 C) off a steady period. Holding the large steps longer, and checking the reading against one more period, has not been tried.

Fine step tracks the process corner (open)
   In the delay cell alone the fine step is 19.4 ps at ff and 37 ps at ss, a ratio of 1.9 that sharp stage inputs did not change, so the line cannot hold a step under 40 ps at ss and a range of 175 ps at ff together. In the clock_delay bench the fine range is 134.1 ps at ff (-40 C) and 240.9 ps at ss (125 C) with a largest step of 39.1 ps, so the step and range rows at ss are met only just. The cause has not been found. The mirror ratio and the cmim and supply corners account for about 1.1 of it.

Sampler
-------

Trim steps not binary
   The 7 to 8 step was 0.07 mV because the source-drain node of the weight-8 varactor bounced behind a minimum-size inverter. The trim inverters are scaled with their bit's weight, and the steps are even.

Hysteresis and slow output
   A NAND latch on the regeneration nodes loaded them differently depending on the held state, and a NOR latch rose through two gates (450 ps at ss). Equal buffers, direct output drivers and a weak long-channel keeper give 362 ps with no state-dependent load.

Threshold search not monotonic
   The threshold moves about 0.5 mV with the previous decisions of both samplers. The sampler bench holds the input 50 mV low until both have decided once.

Trim weak at ss and -40 C (open)
   At ss and -40 C the trim step falls to 3.4 mV, the reach to 25.7 mV and the resolve time rises to 420 ps, because the varactors leave inversion earlier as the integrating node falls. Wider varactors did not help. Switched cap_cmim loads or a trim that keeps its capacitance through the integration are the candidates, and neither has been tried.

Demultiplexer
-------------

Power and clock balance
   A first version with 1 GHz shift registers drew 457 uA and put nine flop clocks on clk against two on clkb. Capturing phases at 250 MHz draws 283 uA with two flop clocks on each of clk and clkb.

Bench time
   A 5 ps time step took 6 CPU minutes. A 20 ps step over 56 ns takes under 2 minutes.

Lane bench
----------

Channel ladder slowed the lane
   With the real channel the behavioural lane took 650 CPU seconds at 10 ps steps, because every Newton iteration refactors the ladder's nodes. Steps capped at 25 ps, 32 settling bits, a 0 to 31 bit latency window and 20 ps time constants in the behavioural cells brought the behavioural lane to 55 s and the transistor lane to about 500 s.

Time step against eye accuracy
   On its own the channel's eye comes out 14 % low at 25 ps steps against 5 ps. In the whole lane, 12 ps against 25 ps moved the tt CTLE eye only from 147.9 to 147.4 mV while costing 808 CPU seconds against 504, so the lane keeps 25 ps.

KLU stalls the lane
   With ``.options klu`` the lane stalled at 5.1 ns on a collapsing time step. The default sparse solver is kept.

Behavioural flop raced through
   With one clock threshold for master and slave, a fast transistor clock edge passed straight through a behavioural flop and clk_word slipped. The check on word spacing caught it. Master and slave now switch at 0.4 V and 0.8 V.

Singular operating point of the behavioural cells
   Switch-like current sources left nodes with no DC path, so the operating point failed. 1 Gohm leaks give every node a path and start every behavioural flop at 0.

Sampling instant off the eye centre
   With the delay codes first taken from the single-edge latencies, the clk rising edge fell 357 ps after the mean CTLE zero crossing at tt (107 ps after the eye centre), 61 ps after it at ss and 315 ps after it at ff. The lane had no errors at any corner because the eye is wide, but at ss the margin was small. The codes now come from the sampling phase that the clock_delay bench measures through the channel (see below).

Block benches
-------------

Clock later with the real demultiplexer
   With the real demultiplexer and 90 fF of clock wiring on the drivers, the clock arrives 19 to 35 ps later than with the 10 fF stand-in, and best_code at tt moved from 1 to 0. Clock minus data latency at code 0 is now 495 ps at tt, 677 ps at ss and 383 ps at ff. The lane takes its delay code from these figures.

clock_delay bench cost
   The real demultiplexer made the clock_delay bench about 2.8 times slower. The step cap was raised from 5 to 20 ps, which reads latencies 2 to 3 ps late against 5 ps and moves the step figures by under 0.5 ps.

clock_delay bench over 32 settings (open)
   With 16 starved stages, their buffers and 12 retiming flops the delay cell holds 355 transistors against 203 before. One bench run in rising order (14 stepped settings at 2 Gb/s, 8 at 1 Gb/s and a confirmation run for each mode's best setting) took 958 to 1113 CPU seconds at tt against a 4-minute budget. The three runs that only add load cost more, because each starts with its own 13 ns settling time. At ss (2026-12-20) the first 2 Gb/s run (53 ns) took 410 CPU seconds, and the first two 1 Gb/s runs together took 428.

   Holding each setting for fewer periods is not safe. In the bench runs of 2026-12-20 the clk edge of the third period after a code change still lay up to 20 ps from that of the fourth at tt (125 C), 14 ps at ss and 51 ps at ff (setting 31), because the loads take effect over the second and third periods. After the step from 7 to 15 at ss the edge moved 133 ps in the last period before the measured one, and the edge after the measured one came 993 ps later, so setting 15 is read about 7 ps late. The bench prints drift_ps, the largest move of the measured edge from the edge before it, so that an unsettled reading is seen. The 20 ps cap on the time step was not revisited.

Clock skew in lp_mode at ss
   With the square-wave clock at the pins the lp_mode clk to clkb skew was 18.9 ps at ss against the 10 ps that the plan allows. Driven through the channel, as in the lane, it is 7.2 ps.

Delay code chosen from a square-wave clock
   The clock_delay bench first drove both lanes' pins straight from the transmitter, so the limiter saw a 400 mVppd square wave, while in the lane it sees the attenuated sine that leaves the channel. The limiter and converter are slower on that sine, and the codes taken from the bench left the lane's sample 84 ps past the eye centre at tt and 194 ps before it at ss. Both lanes of the bench now run through their own copy of the channel with the lane's PRBS7, and the bench measures the sampling edge against the mean CTLE crossing directly, modulo one UI, in place of comparing two single-edge latencies. Its predicted sampling phase agrees with the lane's within 3 ps at every corner, and the delay codes became 0 at tt, 6 at ss and 3 at ff. With the channel-fed clock the lp_mode clk to clkb skew at ss fell from 18.9 ps to 7.2 ps. Why the square wave gave more skew was not investigated.
