Design review
=============

The plan was reviewed before design work began. Each finding below gives the failing case, its severity, the change made to the plan and the run that covers it. The last column says whether that run exists in this tree. A finding whose run does not exist yet is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CTLE offset DAC at 4 mV a step reaches only 55 mV at ff, because its unit current comes from the bench while the loads are rppd and run 10 % low.
     - serious
     - 5 mV a step at tt, so the reach is at least 65 mV at ff.
     - ``offset`` bench on nominal devices at every corner, codes 0, 15, 16 and 31 at -40, 25 and 125 C (row ``ctle_dac_range``). Built.
   * - 2
     - A 4-bit trim at 4 mV a step reaches exactly 30 mV, so any corner with a smaller input-referred step fails the trim range.
     - serious
     - 5 mV a step at tt and at least 4.2 mV at the weakest corner.
     - ``offset`` bench at every corner, trims 0 and 15 at -40, 25 and 125 C (row ``trim_range``), and the ``sampler`` bench at -40 C (rows ``sampler_step_cold`` and ``sampler_resolve_cold``). Built. The reach at ss and -40 C, short with the varactor trim, is met with the auxiliary-pair trim of finding 29.
   * - 3
     - A CTLE search on the sum of both samplers has no gradient between two sampler thresholds of opposite sign, so it stops at an edge and sets cal_fail on a good part.
     - serious
     - The CTLE is nulled on each sampler in turn with both trims at mid code, the mean code is kept, and then each sampler is trimmed. The retune follows the same rule.
     - ``logic`` bench cases ``opposed_offsets`` (four sign pairs) and the Icarus spread cases of ``make rtl-check``. Built and passing. The ``offset`` bench prints each seed's even-odd spread. The planted fault ``offset_loop_sign`` (the loop steps away from the flip) fails 21 of the 40 logic bench cases, and 24 of 43 with the delay retune and the new search cases (a copy of the tree with the patch, ``benches/logic.py``, 2026-12-22).
   * - 4
     - Calibration shorts the CTLE inputs, so the input stage's offset is never trimmed and a 2-sigma draw pushes the residual over 8 mV.
     - serious
     - Residual offset is measured in the burst state. The input pair is sized for sigma under 1.5 mV with gain to the sampler of at most one.
     - ``offset`` bench, residual in the burst state with mismatch in every block, ten seeds at every corner (rows ``offset_trimmed`` and ``offset_frozen``), and the ``input_offset`` deck on the stage's own offset over 30 samples at every corner (row ``input_offset``). Built.
   * - 5
     - The clock path's extra latency moves by about half its value between ss and ff, so at some corner no delay code passes.
     - serious
     - Current-starved delay cells from the bench current, a short CMOS clock path, and a latency rule (one UI at mid code at tt).
     - ``clock_delay`` bench over the 32 settings of the coarse and fine line (finding 17). Built. The model carries the sampling phase of every setting, and the logic's delay search runs on it in the ``lane`` and ``model`` benches.
   * - 6
     - The eye at tt is wider than the delay range, so every code passes and the search returns the mid code wherever the eye lies.
     - serious
     - Each code is tried with both sampler thresholds moved by +k and -k steps and passes only if both pass. One full step is booked in the budget.
     - ``logic`` bench cases ``wide_eye_shifted`` (ten positions) and ``window_edges_between_settings``. Built and passing.
   * - 7
     - In lp_mode the clock path latency is unchanged, so the sample lands on a bit boundary at 1 Gb/s.
     - serious
     - lp_mode switches in a coarse delay of half a 1 Gb/s UI ahead of the 3-bit line.
     - ``clock_delay`` bench in lp_mode at every corner (rows ``sampling_centre_lp``, ``sampling_centre_lp_cold`` and ``sampling_centre_lp_hot``), and the ``logic`` bench's search at 1 Gb/s (``low_power_eye_shifted``, all ten positions within one step on the segmented line since the search rejects runs at the line's ends), and the ``lane_lp`` bench, the transistor lane at 1 Gb/s in lp_mode at tt with the codes trained on the model (row ``prbs_low_power``). Built. The trained 1 Gb/s lane samples 199 ps early, because the search's passing run ends at setting 31 (see ``signoff/pending``).
   * - 8
     - In lp_mode, code 0 with halved tails gives about 1 dB of boost at 500 MHz, so the 1 Gb/s eye misses 0.6 UI.
     - serious
     - lp_mode doubles the degeneration resistance as it halves the tails.
     - ``ctle_ac`` prints the lp_mode code 0 boost at 500 MHz at every corner, and the ``model`` bench prints ``eye_width_1g`` at every corner. The planted fault ``data_lane_wire_units`` types the wire loads between the input stage and the CTLE in pF, so the front end that the model is built from loses its bandwidth and ``eye_width_1g`` must catch the closed 1 Gb/s eye. Built. A slip in the drawn CTLE cannot reach the model, because its extraction refuses a layout that does not match the schematic, and ``signoff/ctle.toml`` holds those faults.
   * - 9
     - A switched delay load that closes while its node is high makes a runt pulse that fires the samplers and slips the dividers.
     - serious
     - The delay code is retimed inside ``rx_clock_delay`` so that each load switches while its node is low.
     - The ``delay_change`` bench steps all 62 single changes at seven clock phases through pins and channel, with the samplers and demux as loads, and checks the least high and low time of clk and clkb, the phase of clk_word and runts (rows ``change_*``). Built. The line misses those rows, because the code reaches its stages on different clock edges, and at ss the carry from 15 to 16 slips clk_word (see the design notes and ``signoff/pending``).
   * - 10
     - Resistor loads at 0.25 V output CM with low gain force a low gm/Id, which leaves the input-stage tail in triode at ss, 1.14 V and -40 C.
     - serious
     - Pairs near gm/Id of 10, gain set by a shunt resistor or split-tail degeneration, n-wells on sources.
     - ``op`` bench at ss, -40 and 125 C, held by the project row ``tail_headroom`` (at least 150 mV). Built.
   * - 11
     - A 100 mVppd sine clock with 4 mV of offset ahead of the converter moves each edge by 13 ps, over the odd-phase budget.
     - serious
     - AC-coupled, self-biased CMOS conversion.
     - ``clock_lane`` bench, ten seeds at every corner (row ``clock_phase``). Built.
   * - 12
     - The planned runs cost more CPU time than a 30-minute CI on 8 cores allows.
     - serious
     - A CPU budget for every bench, all three temperatures of the offset bench in one run, and faults aimed at short benches.
     - Each command bench prints its own CPU time (``cpu_s``), ``.ci/run`` lists them after the sign-off run, and the datasheet sets them against the budget. The deck benches print none. The termination, logic and input-pair faults run on short benches (the input pair on the ``input_offset`` deck), while the wire-load fault reruns the model bench. The whole run is over the budget (see ``signoff/pending``).
   * - 13
     - Bits in flight are never compared, so 254 bits sent give fewer than 254 compared.
     - serious
     - At least 286 bits are sent after settling and the run lasts until the last compared word has left the demux.
     - ``lane`` prints ``lane.bits``, and the comparator test with a known latency of 20 bits checks the exact count. Built.
   * - 14
     - The rppd legs rise 12 % at ss and the switches' resistance about 50 %, so 45 ohm legs with 5 ohm switches exceed 115 ohm.
     - minor
     - Legs of about 47 ohm and switches under 3 ohm at tt.
     - ``term`` bench at every corner (row ``termination``), and the planted fault ``term_switch_width`` (switches with 1 um fingers, 127 to 180 ohm), which the row must catch. Built.
   * - 15
     - An LP-01 during the end-of-burst retune has no exit, so a burst after a short LP-11 gap is missed.
     - minor
     - LP-01 aborts the retune and keeps the last completed codes.
     - ``logic`` bench case ``lp_gap_during_retune`` and the 1 ns sweep of the gap in ``make rtl-check``. Built and passing.
   * - 16
     - By the budget's own lines the 2 Gb/s eye is about 0.49 UI, under the 0.5 UI stretch row, and the 1.25 GHz clock arrives near 72 mVppd.
     - minor
     - The CTLE should beat the ISI line at tt, and the limiter is sized for 60 mVppd at 1.25 GHz.
     - ``model`` bench prints ``eye_width_2g`` at every corner, and the ``lane_fast`` bench runs the transistor lane at 2.5 Gb/s at tt with its clock path measured at 1.25 GHz (stretch row ``prbs_2g5``). Built. ``clock_lane`` at 1.25 GHz is not.


Second round
------------

The first transistor lane and the revised plan were reviewed in the same way. The numbering follows the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Through the channel the clock path's latency over the data path moves by 357 ps between ff and ss, while a 3-bit line spans 118 to 220 ps, so at tt the best code sampled 87 ps late and in lp_mode at ss 418 ps off the centre.
     - serious
     - A 2-bit coarse delay ahead of the fine line, so that the 32 settings form one monotonic delay longer than one 2 Gb/s UI.
     - ``clock_delay`` bench at each corner's own temperature and at -40 and 125 C, both modes (rows ``sampling_centre``, ``sampling_centre_cold``, ``sampling_centre_hot``, ``sampling_centre_lp``, ``sampling_centre_lp_cold``, ``sampling_centre_lp_hot``), with every setting held static on copies of the delay cell and the best setting confirmed through the channel. Built.
   * - 18
     - The data path's delay depends on the boost code, so a bench run at another boost than the lane's predicts the wrong sampling phase.
     - serious
     - Every bench uses the lane's codes for its rate, the boost default of that rate and mid offsets.
     - ``clock_delay`` and ``model`` take the default from ``model/defaults.py``, and the ``lane`` prints ``sampling_error_ps`` of the setting the logic chose. ``model/defaults.py`` holds a default for each lane rate, 2.5 Gb/s included, which ``tests/test_lane.py`` checks. Built.
   * - 19
     - At ss and -40 C the sampler's trim step fell to 3.4 mV and its 5 mV resolve time rose to 420 ps.
     - serious
     - The trim must keep its capacitance through the integration, and the reach and step rows are the least over three temperatures.
     - ``sampler`` bench at -40 C (rows ``sampler_step_cold`` and ``sampler_resolve_cold``) and the ``offset`` bench at -40, 25 and 125 C. Built. Resolve is met after the sampler was resized, and the step at ss and -40 C is still short after six recorded designs (see the design notes and ``signoff/pending``).
   * - 20
     - Thresholds taken with the pins driven would let the trained codes cancel the input stage's offset, which silicon's calibration cannot see.
     - serious
     - Flip points in code units with cal_en high at LP-11, the mV per code from the burst state, residual in the burst state.
     - ``offset`` bench, ten seeds at every corner, and the planted fault ``input_pair_area``, the input pair typed with the CTLE pair's size (w=110u l=0.13u). It takes ``offset_trimmed`` to 12.66 mV at ff on seed 3 in a patched copy, and the ``input_offset`` deck, the stage's own input-referred offset over 30 samples at every corner (row ``input_offset``, sigma at most 1.5 mV), must catch it. Built. A pair cut to a tenth of its width alone is not caught, because its gain falls with it and its offset at the samplers does not grow.
   * - 21
     - The offset bench's CPU line was not backed by a measured threshold cost.
     - serious
     - Code-unit calibration, reach and step on nominal devices only, and the budget line set from the measured cost of one threshold.
     - One threshold costs about 11 CPU seconds on the data path without the demux (one decision 1.9 s), measured at tt before the bench was written. The ``offset`` bench prints ``cpu_s``, and CI prints every command bench's.
   * - 22
     - The settle wait of 256 ns ends later than the sync byte of a transmitter near minimum D-PHY timing.
     - minor
     - The bench transmitter's LP timing is stated (LP-01 and LP-00 of 60 ns, HS-zero of 400 ns).
     - ``logic`` bench case ``wake_from_idle`` and the ``model`` bench's ``wake_ns``. Built.
   * - 23
     - A boost chosen per corner needs the slice to know its corner.
     - minor
     - One boost default per rate from a model sweep over the corners.
     - ``make boost-sweep``, recorded in ``doc/boost_sweep.rst``: code 0 at 2, 1 and 2.5 Gb/s (2026-12-21). Built.
   * - 24
     - A delay decrease of several settings removes up to 125 ps from one clock phase at ss.
     - minor
     - The logic moves the delay by one setting per word.
     - A monitor in every ``logic`` bench case checks that the setting never moves by more than one a word, and the ``delay_change`` bench steps every single change on the transistors. Built. The carries between 15 and 16 still shorten one clock phase to 292 ps at tt and 255 ps at ss (see the design notes).
   * - 25
     - The input stage's keeper reference divider is not gated and draws 20 uA in idle.
     - minor
     - The divider is gated with data_bias_en, and its turn-on is part of the wake settle.
     - ``bias`` bench prints the data lane's idle current (row ``data_idle``), and the ``wake`` bench holds the settle time to half the settle wait (row ``wake_settle``, at most 128 ns). Built.
   * - 26
     - Nothing budgets the drift of a delay setting trained once and then held while the temperature moves.
     - minor
     - A line of 60 ps in the timing budget.
     - ``logic`` bench case ``temperature_ramp`` from -40 to 125 C over eight bursts with the delay retune disabled and the setting held, and ``temperature_ramp_retune`` with the setting retuned inside the bursts. Built and passing.
   * - 27
     - At boost 3 and tt the long runs settle about a third below the first bit, so the CTLE over-equalises this channel.
     - minor
     - Boost default from the model's sweep.
     - The same sweep: the noise-free inner eye at tt is 170.4 mV at code 0 against 145.8 mV at code 3. Built.

Third round
-----------

The trained lane at every corner and the drawn CTLE were reviewed in the same way, from the netlists of the CTLE, sampler, delay line and retiming flop, the benches and the pending list, with operating-point runs of the op bench's circuit at ss. A second pass read the plan as revised by findings 28 to 35 against the built design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - At ss the CTLE output common mode sits at 0.708 V at -40 C and 0.698 V at 125 C, because the load current is the bench-derived sink current less the tail current while the rppd loads and the supply follow the corner. Below 0.80 V the ss sampler at -40 C resolves only after its capture edge, and offset_frozen reads 29.5 mV.
     - serious
     - Half of each fold sink on a gate net set by a small OTA, so that a replica leg under ten times the load rppd sits at 0.82 V. The new gate net is tied to the tail bias in idle.
     - ``op`` at tt and at both temperature ends of ss and ff (rows ``ctle_cm`` and ``ctle_cm_ends``, 0.80 to 0.85 V; 0.817 to 0.830 V on the extracted CTLE), ``ctle_ac`` at ss (row ``ctle_boost``), ``wake`` at every corner (row ``wake_settle``), and the CTLE layout's DRC, LVS and balance (``signoff/ctle.toml``, ``make balance``). Built. The ``offset`` bench at every corner and the lane at ss and -40 C (rows ``prbs_ss_cold``, ``prbs_ss_cold_bits``) ran with the loop in the CI run of 8f7ab39, and ``make crossed`` holds the loop at six crossed corners, where it leaves the band at two (``signoff/pending``, ``crossed_ctle_cm``).
   * - 29
     - The varactor trim step runs from 3.47 mV (ss, -40 C) to 7.47 mV (ff, 125 C), while the reach over seven steps and the residual limit with a loop that ends on either code next to the flip leave a band of about 4.2 to 6.0 mV.
     - serious
     - An auxiliary input pair on the integrating nodes, driven by a 4-bit current DAC from the bench current into rppd, so that the step is a ratio of like devices times a current times a resistor. The varactors and their inverters go.
     - ``sampler`` bench at every corner at -40, 25 and 125 C (rows ``sampler_step``, ``sampler_step_cold``, ``sampler_step_hot``, ``sampler_step_room`` and the largest-step rows ``sampler_step_max``, ``sampler_step_max_cold``, ``sampler_step_max_hot``, ``sampler_step_max_room``), and ``offset`` at tt and ss with ten samples and at ff on nominal devices (rows ``trim_range``, ``offset_trimmed``, ``offset_frozen``). Built. In the runs of 2026-12-22 every step lies within 4.578 and 5.891 mV, and the reach is 32.63 mV at ff (design notes, Sampler). The CI run of 8f7ab39 ran the offset bench with ten samples at every corner on the CTLE's loop and gave trim_range 34.53 mV at least and offset_trimmed 7.97 mV at ff, 0.03 mV inside its limit (finding 43).
   * - 30
     - A delay step that removes n load units can shorten a clock phase by up to n unit delays. The carry from 15 to 16 removes seven units and coarse bit 0 removes eight, so phases fall to 194 and 203 ps at ss and clk_word slips.
     - serious
     - A thermometer code over 31 unit loads, so that a single-setting step adds or removes one unit, held by the logic as a thermometer that moves one bit a word.
     - ``delay_change`` bench at every corner (rows ``change_*``), the logic bench's one-step check and ``clock_delay``. Built: a segmented code (a single unit and fifteen pairs, ``delay_therm[15:0]``), so a step adds or removes at most two units; every change row is met at tt, ss and ff with a least phase of 432.5 ps at ss (CI run of dd2c7d4 in the README).
   * - 31
     - In lp_mode the line spans 598 ps (ff) to 782 ps (tt) against a 1000 ps UI, so for most latencies the margined passing run touches an end of the line, and the 1 Gb/s lane samples 199 ps early.
     - moderate
     - Halve the delay line's bias in lp_mode so that its range is at least one UI at every corner, and reject a passing run that touches setting 0 or 31 by margining again on the CTLE DAC.
     - ``clock_delay`` in lp_mode (rows ``sampling_centre_lp``, ``sampling_centre_lp_cold``, ``sampling_centre_lp_hot``), the logic bench's 1 Gb/s cases and ``lane_lp``'s sampling error. Built: lp_mode switches a second mirror diode that cuts the line's current to a third, so the settings span 1069 to 1605 ps over the seven points, and the search margins again where every passing run touches an end. ``lane_lp`` at tt samples 5.8 ps late against a step of 42 ps, once the line's bias runs at 200 uA through diodes four times as wide, where it sampled 48.5 ps late at 50 uA (design notes, Clock path, Stiff bias for the delay line).
   * - 32
     - The sampler bench holds its input at 0.80 V common mode at every corner and loads its outputs with the capture flops only, while the CTLE gives 0.70 V at ss and the lane adds 10 fF of wire on each output, so the 389 ps resolve time at ss and -40 C is the bench's and not the lane's.
     - serious
     - The sampler bench takes its common mode from the corner's CTLE and the lane's wire loads.
     - ``sampler`` bench at every corner and at -40 C (rows ``sampler_resolve``, ``sampler_resolve_cold``), which takes its common mode and trim current from the front end's operating point and carries the lane's wire on its inputs and outputs. Built. The sampler resolved 5 mV in 386.2 ps at ss and -40 C on the CTLE's 0.708 V before the common-mode loop, and in 350 ps at the loop's 0.817 V in the CI run of 8f7ab39 (design notes, Sampler).
   * - 33
     - The clock_delay bench's channel run averaged the CTLE crossings from a fixed 4.3 ns flight to a fixed stop, which fits only the nominal channel. On a longer channel the phase table moved by about 260 ps and a lane trained on it sampled over 200 ps from the eye centre.
     - serious
     - The flight is derived from the channel model, only settled crossings are averaged, and the run fails when they have not settled.
     - ``clock_delay`` bench's channel runs, with tests of the settled-crossing check on a longer flight and on crossings that have not settled. Built.
   * - 34
     - The clock_delay cell run fed 13 of its 14 delay-line copies through ideal unit-gain voltage sources and copied their bias with a current-controlled source, so the delay rows were measured behind ideal elements.
     - serious
     - Every copy is driven through kit devices.
     - ``clock_delay`` bench: each measured setting runs as a whole clock lane from its own pins with its own bias block (rows ``delay_step``, ``delay_range``, ``delay_monotonic``). Built.
   * - 35
     - ``opening()`` in the statistical model interpolated the left edge of a passing run with the complement of the fraction it needs, so an eye width or height could be off by up to one grid step.
     - minor
     - The left edge is interpolated from the inside point.
     - Tests of ``opening()`` on runs whose edges fall between grid points, in both orders. Built.
   * - 36
     - A delay retune at the end of a burst has nothing to measure, because by LP-11 the pins sit at 1.2 V, the termination is off and the checker counts a held word as errors, so the setting never follows the temperature.
     - serious
     - The retune runs inside the HS data of a burst that carries PRBS7, every so many words after the search, with its words kept out of the error counter and LP-11 aborting it.
     - A cocotb temperature-ramp case whose bursts end in HS-trail and LP-11, showing the setting move. Built: ``logic`` bench case ``temperature_ramp_retune`` moves the setting from 20 to 16 over the ramp from -40 to 125 C with every retune within one step of the eye centre, and ``temperature_ramp`` holds it with the retune disabled (``doc/logic_bench.rst``).
   * - 37
     - The replica sink finger of the planned common-mode loop sits with its drain at 0.82 V while the real fingers sit at the fold node (0.35 to 0.42 V), so it carries 13 to 21 % more and the output lands at 0.857 to 0.882 V.
     - serious
     - A copy of the fold cascode over the replica finger and its lp_mode copy, and a budget for the OTA's offset and the half on the tail bias.
     - ``op`` at tt and at both temperature ends of ss and ff (rows ``ctle_cm`` and ``ctle_cm_ends``). Built. The replica cascode's source sits within 5 mV of the fold node, and the design notes (CTLE, Common-mode loop) give the budget of the OTA's offset and the half on the tail bias at every corner.
   * - 38
     - The built line cut a clock phase to 194 ps at ss at the step from 30 to 31, which adds a single unit, so counting units does not bound a phase. The loss comes from when a switch moves against its node.
     - serious
     - Each unit's switch changes only while its own node is static, from a code held a full period in that stage's domain, with at most two units removed a step and the clock-to-switch margin measured at ss in both modes.
     - ``delay_change`` over all 62 single steps at seven phases at every corner. Built: each unit group has a synchronising flop and a switching flop clocked by its stage's nodes, so each switch moves only while its own node is low; the clock-to-switch margin at ss and 125 C was measured in both modes in a deck outside the tree (89.9 ps to the node's rise at 2 Gb/s, 504.5 ps in lp_mode; design notes, Clock path), and every change row is met at every corner.
   * - 39
     - The plan's CPU lines (216 CPU minutes) were under half of what the runs cost (421), omitted ``delay_change`` and the deck benches, and a 31-flop thermometer line would grow the delay cell from 365 to about 1190 transistors in every deck that holds it.
     - serious
     - The budget is rebuilt from the measured runs for a CI of at most 60 minutes (250 CPU minutes of command benches), and the line's form is chosen with its cost measured.
     - ``.ci/run`` prints every command bench's CPU time, the datasheet sets each against the rebuilt budget, and the design notes (CI run time) keep the runs before and after each change. Built. The line was built as a 64-flop form (1251 transistors) and then as one synchronising and one switching flop a unit group (587 transistors), with the CPU of both measured (design notes, Clock path, CPU of the retimed line). The whole run is still over the budget (``signoff/pending``, ``ci_time``).
   * - 40
     - Halving the delay current in lp_mode doubles the units to 42 to 78 ps, so a placement of up to a full step misses 50 ps at ss, and a training time-out of 4096 words allows only two margining passes of about 1500 words.
     - moderate
     - The best setting stays within half a step of the eye centre, the 1 Gb/s placement is booked at one full step, and the training time-out allows three passes.
     - The logic bench's 1 Gb/s cases and ``lane_lp``'s sampling error. The search's end rule and its three passes within a 6144-word time-out are built, and the ten 1 Gb/s cases end within one step. ``lane_lp`` at tt samples 5.8 ps late, within its step of 42 ps (CI run of dd2c7d4), on the line's bias of 200 uA.
   * - 41
     - The auxiliary pair's trim step moves about 0.4 % per mV of common-mode gap between the two pairs, and a sourcing DAC into rppd leaves 0.11 V of headroom at 1.14 V.
     - moderate
     - The DAC's rppd returns to the sensed CTLE output common mode, the DAC sources and sinks with zero mean, and the rppd spread of -11 to +12 % is budgeted.
     - The same ``sampler`` runs as finding 29, and runs at ss and ff with the common mode forced to 0.80 and 0.85 V, which print the trim's least headroom (22 mV at ss, 125 C and 0.85 V). Built. The step moves 0.6 % per mV of gap, and the gates' common mode stays within 3.2 mV of the input's at 0.80 and 0.85 V (design notes, Sampler, Source and sink currents apart).
   * - 42
     - With data_bias_en low the tail bias sits at 12 mV, so a common-mode gate net tied to it starts from 0 V, and the OTA must slew about 0.5 V into 0.82 pF within the 20 ns left under the 128 ns settle row.
     - minor
     - The tie is held through the first part of the settle wait, after the tail bias has risen.
     - ``wake`` bench at both offset codes at every corner (row ``wake_settle``, 104 to 108 ns on the extracted CTLE). Built. A timer inside the CTLE holds the tie for 46 to 53 ns after data_bias_en rises, about 20 ns after the tail bias is up, so no port changed.
   * - 43
     - offset_trimmed at ff is 7.97 mV against 8 mV on ten seeds, because the loop ends on either code next to the flip, so the quantisation reaches one trim step (4.58 to 4.77 mV at ff) on top of up to three sigma of the input stage's offset, and an eleventh seed can fail.
     - serious
     - The loop ends on the code nearer the threshold from a measured fraction of a step: the offset bench measures each sampler's threshold at the two trim codes next to its flip, the model that the logic trains on places it there and decides with 1 mV of noise, and the bench's decisions run at reltol 1e-4. The 4-bit trim and its reach stay.
     - ``offset`` bench at every corner with ten seeds, rows ``offset_trimmed_margin`` (6 mV) and ``offset_frozen_margin`` (13 mV). Built. The worst residuals are 4.22, 4.22 and 5.16 mV at tt, ss and ff and the frozen ones 5.16, 7.03 and 7.03 mV (``signoff sim``, 2026-12-23; design notes, Sampler, offset_trimmed margin). A fraction can be wrong by about 2 mV (``signoff/pending``, ``offset_threshold_repeat``).
   * - 44
     - The lane trained at tt samples 38.0 ps after the eye centre (25.5 at ss, -24.4 at ff, 24.8 at ss and -40 C), while the best setting of the clock_delay bench lies within 3.7 ps at every corner, so the model's passing-window centre and the transistor eye centre part by up to a step and a half.
     - serious
     - The model eye read against the phase table shows three causes: at tt and ff every passing run is cut by an end of the line, because the line spans less than one UI and one eye width; the run at the search's margin leans late, because the channel's tail leaves the late side of the eye taller; and the search took the upper of two middle settings. The search now takes the lower middle of an even run and the delay retune holds either middle setting. A line that spans a UI and an eye is not built.
     - Rows ``lane_centre`` (tt, ss, ff) and ``lane_centre_ss_cold`` on the lane's ``sampling_distance_ps``, at most 25 ps, and the logic bench's 43 cases. Built. On the schematic sampler the lane samples 8.5 ps late at tt (setting 5) and 8.6 ps early at ss (setting 19), against 30.2 and 27.4 ps before (``signoff sim``, 2026-12-23; design notes, Logic, Trained edge late at tt and ss).
   * - 45
     - The same commit took 60.4 minutes and 383 CPU minutes of command benches on one 8-core machine and 27.9 minutes and 165 on another, with identical figures, so a CI that fits within 60 minutes on the faster machine reaches the limit on the slower.
     - serious for every later change
     - The CPU of every command bench is printed by ``.ci/run`` and set against the budget, and each change measures the runs it adds.
     - The CPU table of ``.ci/run`` and the design notes (CI run time). Open: on the faster machine the benches are near the 250 CPU minutes, so on the slower they are about twice over it (``signoff/pending``, ``cpu_budget`` and ``ci_time``).
   * - 46
     - The sampler trim's gates settle to a tenth of a step in 157 to 210 ns after data_bias_en rises, over the 128 ns that wake_settle allows, and the wake bench holds the CTLE alone.
     - minor
     - The wake bench holds both samplers' trims at codes 0 and 15 and its settle time is the later of the CTLE output and the two trim gate differentials.
     - ``wake`` bench at every corner (row ``wake_settle``, 104 to 109.8 ns with the trim in; 2026-12-23). Built. The gates' common mode settles in 153 to 189 ns, which leaves the 256 ns settle wait a factor of 1.35 to 1.67 rather than two on that criterion (``signoff/pending``, ``sampler_trim_gap``).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The wake row passes without any measured turn-on time of the analog path, so a slow-settling CTLE at ss would sample the sync byte unsettled while the model reports good words.
     - serious
     - A transistor bench goes from idle through LP-01 and LP-00 into a burst and measures the settle time after ``data_bias_en`` rises. The logic's settle wait must exceed it, and the model takes it.
     - ``wake`` bench at every corner (row ``wake_settle``), and the model's settle time (``settle_held_ns``) from the same deck at the same corner with the trained codes held. Built.
   * - B2
     - The delay search started only once the sync byte was found at the reset setting, so where that setting samples near the crossing every training burst was lost.
     - serious
     - A training burst with no sync byte 64 words into HS entry is searched on the raw stream, which the self-synchronising PRBS7 checker allows.
     - ``logic`` bench cases ``wide_eye_shifted`` at -250 and -200 ps. Built and passing.
   * - B3
     - At 1 Gb/s the eye is nearly as wide as the 32 settings, so the passing run ends at setting 0 or 31 and its centre misses the eye centre by up to 197 ps.
     - serious at 1 Gb/s
     - The segmented line spans more than one UI in lp_mode, and the search keeps only a run that touches neither end of the line, margining again on the CTLE DAC in up to three passes where every run touches one.
     - ``logic`` bench case ``low_power_eye_shifted``, all ten positions within one step (6 ps) of the eye centre on the model. Built. ``lane_lp`` on the segmented line samples 5.8 ps late at tt (CI run of dd2c7d4).
   * - B4
     - The offset loop ends on either code next to the flip, so its quantisation is up to a full trim step rather than the half step of the budget.
     - minor
     - None yet. Either the loop keeps the nearer code or the budget books a full step.
     - ``offset`` bench residuals (4.2 mV at tt, 6.1 mV at ff with two seeds). Open.
   * - B5
     - A delay line measured by stepping its code inside one run reads the code change, not the line. At ss the carry from 23 to 24 read 0.86 ps, where the same carry held static gives 28.7 ps.
     - serious for the bench
     - Every setting is measured with a static code, and the code change is left to the delay-change bench.
     - ``clock_delay`` bench (row ``delay_monotonic`` at every corner). Built.
   * - B6
     - A forwarded clock that starts with a full high phase leaves a net differential charge in the lossy channel, which drains over tens of ns and moves the clock phase by more than 1 ps after the bench has started measuring.
     - minor
     - The bench transmitter starts the clock with its first step in the middle of the first high phase, so the started clock carries no net charge.
     - ``clock_lane``, ``clock_delay`` and ``lane`` benches, and the transmitter test of the balanced start. Built.
   * - B7
     - The AC-coupled converter holds both outputs at its trip point at the operating point, which leaves the delay line's stages in a state that mismatch alone decides, and on one mismatch sample no stepping method converged.
     - minor
     - The ``clock_lane`` bench holds the converter outputs at opposite rails for the operating point only and releases them at time zero, 7.6 ns before the first clock edge.
     - ``clock_lane`` bench, ten mismatch samples at every corner (row ``clock_phase``). Built.
   * - B8
     - The CTLE output common mode follows the corner (0.70 V at ss), and at ss and -40 C the sampler then resolves 5 mV only after the clkb edge that starts its capture, while the offset bench reads the latch before regeneration there.
     - serious
     - The common-mode loop of findings 28, 37 and 42 holds the output at 0.817 to 0.831 V. Fold sinks of 17 fingers, tried first, met offset_frozen but left offset_trimmed at 8.9 mV at ff.
     - ``op`` (rows ``ctle_cm`` and ``ctle_cm_ends``), the ``sampler`` bench at each corner's CTLE common mode (rows ``sampler_resolve``, ``sampler_resolve_cold``) and the lane at ss and -40 C (rows ``prbs_ss_cold``, ``prbs_ss_cold_bits``). Built.
   * - B9
     - The first drawing of the CTLE loaded src_n 10 % more than src_p and inp 11 % more than inn, because the lp switch M14 bridges R5 only and the calibration gate and the input trunks were not mirrored. The imbalance moves the degeneration zero on one side and turns common mode into a differential signal.
     - minor
     - An always-off copy of M14 across R2 (M24), a mirrored calibration gate and trunks with equal ends bring every differential pair within 1.4 %.
     - ``make balance`` in CI (``tools/net_caps.py --check`` on the extracted CTLE, each pair within 3 %) and its tests. Built.
   * - B10
     - At the decks' 20 ps step cap the channel model's ladder delays the 1 GHz clock by about 10 ps and the data by 1.4 to 5.5 ps on average more than at a 1 ps cap, so every sampling phase that the clock_delay, clock_lane and lane decks measure carries the difference of the two lags, about 5 to 8 ps.
     - moderate
     - Not chosen. A finer cap on the channel sections alone, or a reference run of each deck at a fine step to bound the error, are the candidates.
     - Transmitter and both channels alone at 20 and 1 ps (design notes, CI run time, Step cap and the channel's delay). Not built on the whole decks (``signoff/pending``, ``channel_step_lag``).
   * - B11
     - A threshold of the offset bench's decisions moves by up to 0.75 mV with the other sampler's trim code at reltol 1e-4 (3.0 mV at the default reltol), and 8 of the 80 trim-pair thresholds at ff lay on the other side of zero than the integer search had placed them, so the fraction of a step that the model is given can be wrong by about 2 mV.
     - moderate
     - The decisions run at reltol 1e-4. Whether the spread belongs to the sampler or to deciding from an operating point in one clock period is not found.
     - ``offset`` bench at every corner with ten seeds (rows ``offset_trimmed_margin``, ``offset_frozen_margin``). Open (``signoff/pending``, ``offset_threshold_repeat``).
   * - B12
     - The model that the offset loop trained on took the difference of one trim pair as the trim step of every code, and one pair's step ran from 1.4 to 7.0 mV about a mean of 3.9 mV at ff and -40 C. Where the logic kept another CTLE code than the pairs were measured at, it carried that error over several trim codes, and offset_trimmed read 8.906 mV at ff.
     - serious
     - The trim model holds each code's offset: the measured pair, and at mid code the CTLE model's offset, so the CTLE search that the logic makes with both trims at mid ends on the code of the pairs.
     - ``offset`` bench at every corner with ten seeds (rows ``offset_trimmed``, ``offset_trimmed_margin``) and the model's tests in ``tests/test_offset.py``. Built; offset_trimmed_margin still misses at ss by 0.094 mV (``signoff/pending``).
   * - B13
     - The clock_delay channel run at tt and 125 C lost its operating point once the merged CTLE's devices were reordered, although the circuit has one, so a figure hung on the matrix order.
     - minor
     - A channel run whose transient operating point fails is repeated with gmin stepping from the start (``option noopiter``). Every other run keeps its numerics.
     - ``clock_delay`` bench at tt and 125 C (rows ``sampling_centre_hot``, ``sampling_centre_lp_hot``) and its tests of the repeat. Built.
   * - B14
     - At ss the drawn sampler keeps its last decision over a band of inputs several times the offset limit, so offset_trimmed fails there.
     - serious
     - Not chosen; the latch and precharge need sizing for the drawn wiring.
     - Open (``signoff/pending``, ``sampler_drawn_ss``).
