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
     - Offset bench at every corner (codes 0, 15, 16, 31). Not built yet.
   * - 2
     - A 4-bit trim at 4 mV a step reaches exactly 30 mV, so any corner with a smaller input-referred step fails the trim range.
     - serious
     - 5 mV a step at tt and at least 4.2 mV at the weakest corner.
     - Offset bench at every corner (codes 0 and 15). Not built yet. The sampler's own bench prints the step and reach.
   * - 3
     - A CTLE search on the sum of both samplers has no gradient between two sampler thresholds of opposite sign, so it stops at an edge and sets cal_fail on a good part.
     - serious
     - The CTLE is nulled on each sampler in turn with both trims at mid code, the mean code is kept, and then each sampler is trimmed. The retune follows the same rule.
     - cocotb cases with sampler offsets of (+22, -22) and (-22, +22) mV. Not built yet (no logic).
   * - 4
     - Calibration shorts the CTLE inputs, so the input stage's offset is never trimmed and a 2-sigma draw pushes the residual over 8 mV.
     - serious
     - Residual offset is measured in the burst state. The input pair is sized for sigma under 1.5 mV with gain to the sampler of at most one.
     - Offset bench with mismatch in every block, ten seeds at every corner. Not built yet.
   * - 5
     - The clock path's extra latency moves by about half its value between ss and ff, so at some corner no delay code passes.
     - serious
     - Current-starved delay cells from the bench current, a short CMOS clock path, and a latency rule (one UI at mid code at tt).
     - ``clock_delay`` bench drives both lanes through the channel and prints the latency of every code, the data path latency and the sampling phase of every code at every corner. Built, and the lanes at ss and ff run with its codes. The spread is not fixed (see ``signoff/pending``), and the model's delay search is not built.
   * - 6
     - The eye at tt is wider than the delay range, so every code passes and the search returns the mid code wherever the eye lies.
     - serious
     - Each code is tried with both sampler thresholds moved by +k and -k steps and passes only if both pass. One full step is booked in the budget.
     - cocotb cases with a wide eye shifted early and late. Not built yet (no logic).
   * - 7
     - In lp_mode the clock path latency is unchanged, so the sample lands on a bit boundary at 1 Gb/s.
     - serious
     - lp_mode switches in a coarse delay of half a 1 Gb/s UI ahead of the 3-bit line.
     - ``clock_delay`` bench in lp_mode at every corner. Built. The cocotb search at 1 Gb/s and ``lane_lp`` are not.
   * - 8
     - In lp_mode, code 0 with halved tails gives about 1 dB of boost at 500 MHz, so the 1 Gb/s eye misses 0.6 UI.
     - serious
     - lp_mode doubles the degeneration resistance as it halves the tails.
     - ``ctle_ac`` prints the lp_mode code 0 boost at 500 MHz at every corner. Built. Model ``eye_width_1g`` not built.
   * - 9
     - A switched delay load that closes while its node is high makes a runt pulse that fires the samplers and slips the dividers.
     - serious
     - The delay code is retimed inside ``rx_clock_delay`` so that each load switches while its node is low.
     - Transient bench stepping all 56 code changes at several phases. Not built yet.
   * - 10
     - Resistor loads at 0.25 V output CM with low gain force a low gm/Id, which leaves the input-stage tail in triode at ss, 1.14 V and -40 C.
     - serious
     - Pairs near gm/Id of 10, gain set by a shunt resistor or split-tail degeneration, n-wells on sources.
     - ``op`` bench at ss, -40 and 125 C, held by the project row ``tail_headroom`` (at least 150 mV). Built.
   * - 11
     - A 100 mVppd sine clock with 4 mV of offset ahead of the converter moves each edge by 13 ps, over the odd-phase budget.
     - serious
     - AC-coupled, self-biased CMOS conversion.
     - ``clock_lane`` bench, ten seeds at every corner (row ``clock_phase``). Not built yet.
   * - 12
     - The planned runs cost more CPU time than a 30-minute CI on 8 cores allows.
     - serious
     - A CPU budget for every bench, all three temperatures of the offset bench in one run, and faults aimed at short benches.
     - Each command bench prints its own ngspice CPU time (``cpu_s``): 470 to 533 s a corner for the lane and 251 to 279 s for ``clock_delay`` in the CI run. The deck benches print none, and the offset bench and the faults are not built yet.
   * - 13
     - Bits in flight are never compared, so 254 bits sent give fewer than 254 compared.
     - serious
     - At least 286 bits are sent after settling and the run lasts until the last compared word has left the demux.
     - ``lane`` prints ``lane.bits``, and the comparator test with a known latency of 20 bits checks the exact count. Built.
   * - 14
     - The rppd legs rise 12 % at ss and the switches' resistance about 50 %, so 45 ohm legs with 5 ohm switches exceed 115 ohm.
     - minor
     - Legs of about 47 ohm and switches under 3 ohm at tt.
     - ``term`` bench at every corner (row ``termination``). Built.
   * - 15
     - An LP-01 during the end-of-burst retune has no exit, so a burst after a short LP-11 gap is missed.
     - minor
     - LP-01 aborts the retune and keeps the last completed codes.
     - cocotb case with a 150 ns LP-11 gap. Not built yet (no logic).
   * - 16
     - By the budget's own lines the 2 Gb/s eye is about 0.49 UI, under the 0.5 UI stretch row, and the 1.25 GHz clock arrives near 72 mVppd.
     - minor
     - The CTLE should beat the ISI line at tt, and the limiter is sized for 60 mVppd at 1.25 GHz.
     - Model ``eye_width_2g`` and ``clock_lane`` at 1.25 GHz. Not built yet.
   * - 17
     - The wake row passes without any measured turn-on time of the analog path, so a slow-settling CTLE at ss would sample the sync byte unsettled while the model reports good words.
     - serious
     - A transistor bench goes from idle through LP-01 and LP-00 into a burst and measures the settle time after ``data_bias_en`` rises. The logic's settle wait (1000 ns) must exceed it, and the model must take it.
     - ``wake`` bench at every corner, held by the project row ``wake_settle``. Built. Feeding it to the model and the logic's wait is not built yet.
