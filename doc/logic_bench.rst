Logic bench
===========

The logic bench runs the real ``rx_logic`` in Icarus 13 under cocotb 2.1, with a bit-level form of the slice model in place of the analog slice. The offset loop and the delay search close around the model, so the codes that the RTL finds are those that the same model and the same corner predict. The training entry points of ``benches/train.py`` use the same bench, and the transistor benches apply the codes they return.

Bit-level model
---------------

``model/bitlevel.py`` takes ``SliceParameters`` and produces, for each half of ``clk_word``, the eight demux lanes and the two LP levels. Sample n of the stream (even sampler for even n) is taken at

.. math::

   t_n = n\,UI + t_c + \varphi(T, s) + [n \text{ odd}]\,\delta_{odd} + j_n

where t_c is the mean zero crossing of the CTLE output on PRBS7 (modulo one UI), φ(T, s) the sampling phase of delay setting s, linear in temperature between the temperatures given, δ_odd the odd phase error and j_n Gaussian jitter of ``jitter_ps_rms``. With φ near half a UI, sample n decides bit n. The sampler decides 1 when

.. math::

   y(t_n) + o_s(T) + e_n > 0, \qquad y(t) = \sum_k b_k\,p(t - k\,UI)

with b_k = ±1 for HS bits and 0 at LP levels, where the keeper holds the input. The offset o_s is the sum given in the docstring of ``SliceParameters``, with the step temperature coefficient and the drift of each sampler, and e_n is Gaussian noise of ``noise_mv_rms``. With ``cal_en`` high, y and the input-stage offset are zero. Until ``settle_ns`` after ``data_bias_en`` rises, and while it is low, every decision is random. The demux and capture flops hold a half-word for four half-words, and word alignment is left to the logic.

The model checks its parameters before a run, and a missing, non-finite or non-monotonic entry is refused. It also refuses HS data while ``boost`` or ``lp_mode`` differ from the parameters, because the pulse response holds for one boost code and one mode only.

Testbench
---------

One coroutine drives ``clk_word`` and the slice. Every half-word it reads the codes from the RTL a quarter period after the clock edge, and drives ``data``, ``lp_dp`` and ``lp_dn`` from the model, so data never changes near an edge. Register writes are driven on falling edges. The bench transmitter follows the interface timing: LP-11 at rest, a burst of LP-01 for 60 ns, LP-00 for 60 ns, HS-zero for 400 ns, the sync byte 0xB8 (LSB first), PRBS7 from seed 0x7F, and LP-11 again.

The setting is read from ``delay_therm`` through ``benches/delay_code.setting_of``, which refuses a code that no setting gives, and such a code fails the case. Two monitors run in every case. The first fails the case if the delay setting moves by more than one in a word. The second records each change of the offset codes and the setting, which is the trace that ``train()`` returns.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Set-up and pass rule
   * - ``nominal_power_up``
     - Nominal slice. No cal_fail, residual offset at each sampler at most 8 mV, training ends within one step of the eye centre, and a following burst of 2400 bits is counted free of PRBS7 errors by the logic
   * - ``corner_training``
     - Slow slice at 125 C (eye of 0.59 UI, 1.3 mV of noise, 5 ps of jitter, 37 ps units at 125 C) and fast slice at -40 C (0.81 UI, 17 ps units at -40 C), each with its own offsets. No cal_fail, residual at most 8 mV before and after the burst, training within one step of the eye centre and an error-free burst after it
   * - ``opposed_offsets``
     - Sampler offsets of (+22, -22) and (-22, +22) mV, each with a CTLE offset of +10 and -10 mV (four cases). CTLE code within one step of the mean of the two sampler nulls, no cal_fail, residual at most 8 mV
   * - ``offset_beyond_reach``
     - Even sampler at +130 mV. cal_fail is set for the even CTLE null and the even trim, the trim stays at its rail, the sequencer reaches idle and a wake still reaches HS entry with the rail codes
   * - ``wide_eye_shifted``
     - Eye of 0.69 UI, with every setting's phase moved by -250 to +200 ps in 50 ps steps, so that the eye sits anywhere against the delay range. Training ends within one step of the eye centre
   * - ``low_power_eye_shifted``
     - The 1 Gb/s slice in lp_mode with boost 0 and an eye of 0.73 UI, moved by -500 to +400 ps in 100 ps steps. Training ends within one step of the eye centre, the placement booked at 1 Gb/s
   * - ``line_shorter_than_eye``
     - The nominal slice with 4 ps units, so that the whole line (124 ps) lies inside the eye and every pass that finds an open eye passes every setting. The search must run three passes, report the fall-back in ``at_end``, keep a run that touches an end and walk to its centre, and a following burst must be counted free of errors
   * - ``window_edges_between_settings``
     - The nominal eye moved by 0, 1/4, 1/2 and 3/4 of a step, so that the window edges fall on and between settings. Each ends within one step of the centre
   * - ``lp_gap_during_retune``
     - A burst follows the previous one after 150 ns of LP-11. The retune must be cut short by the LP-01, the codes must return to those held before it, and the second burst must deliver error-free words
   * - ``temperature_ramp``
     - Trained at 25 C, with the delay retune then disabled through 0xC. Eight bursts of 22,400 PRBS7 bits, each ending in 64 ns of HS-trail (the inverse of the last bit) and LP-11, with 1 us of LP-11 between them. The temperature ramps from -40 to 125 C over the first seven and stays at 125 C in the last. The setting must be held, no retune word and no completed retune seen, every burst free of errors as in ``temperature_ramp_retune``, and the residual at most 8 mV after each offset retune
   * - ``temperature_ramp_retune``
     - Trained at -40 C, then the bursts of ``temperature_ramp`` with the delay retune enabled. After each completed delay retune the sampling edge must lie within one step of the eye centre at the temperature of that moment, and every burst must hold a completed retune. In every burst the k-th aligned word must be payload word k wherever no retune runs, word_valid must have no gap, the logic must count no error and between 0 and 32 words fewer than lie outside the retunes (the last 16 to 31 are dropped at LP-11), and the setting after the burst must be that of the last completed retune. At least one burst must end inside a retune, which LP-11 aborts
   * - ``wake_from_idle``
     - After training and 1 us of idle with the data bias off, error-free words within 2 us of the LP-01, with the setting held
   * - ``timeout``
     - One case for each time-out (power-up, calibration, idle, wake, HS entry, retune, training, delay retune). Pins held at LP-00 or LP-01, an HS-zero without sync, or an internal done or checked signal forced low, for the delay retune once the first retune after a search has started. The status bit of that time-out alone is set, the sequencer ends in idle (in HS data for the training and delay retune time-outs), and the bit clears
   * - ``registers``
     - Reset value of every register (0xC reads 1, the retune enabled), the status flags of the search clear, ``delay_therm`` at setting 16's code, read-back of each writable field, the codes that reach the outputs, and for a written setting of 27 both the read-back and the ``delay_therm`` code of ``benches/delay_code.py``

The eye centre is taken from the noise-free model eye at zero threshold, and the phase error is wrapped to half a UI either side. One step is the larger of the two steps of the line next to the chosen setting at the present temperature.

Case files
----------

The slices of the cases are described in ``tests/cases/logic``: the pulse by its cursors, the offsets and noise, and the delay line. The line is the segmented one of ``benches/delay_code.py``, in which setting s loads s units, so the phase of setting s is ``base_ps`` + s ``unit_ps`` at each of -40, 25 and 125 C. The units are those that the line is designed for, rounded, as in the table below. In lp_mode the line's current is halved, which doubles the unit, so that its 32 settings span more than one 1 Gb/s UI. The base is a choice of the bench, because the shifted cases move the eye across the whole line.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Case file
     - Rate
     - Unit at -40, 25, 125 C (ps)
     - Span of the 32 settings (ps)
   * - ``nominal.json`` (tt)
     - 2 Gb/s
     - 22, 25, 28
     - 682, 775, 868
   * - ``slow.json`` (ss)
     - 2 Gb/s
     - 30, 33, 37
     - 930, 1023, 1147
   * - ``fast.json`` (ff)
     - 2 Gb/s
     - 17, 19, 22
     - 527, 589, 682
   * - ``low_power.json`` (tt, lp_mode)
     - 1 Gb/s
     - 44, 50, 56
     - 1364, 1550, 1736

Reset test
----------

``benches/logic.py`` also elaborates ``rx_logic`` in Yosys to list every output port, builds a testbench that holds ``rst_n`` low for four clock cycles with every other input at a known level (LP pins at LP-11), and prints every output in binary while reset is held and four cycles after its release. Each X or Z bit counts towards ``reset_unknown_bits``. An output that is not printed, or a failed build or run, fails the bench.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``failures``
     - Failed cases, listed misses excluded
   * - ``listed_misses``
     - Failed cases kept in the bench as listed misses, each named in the log with its reason
   * - ``cases``
     - Cases run
   * - ``reset_unknown_bits``
     - X or Z output bits of the reset test
   * - ``cpu_s``
     - CPU seconds of the bench and its simulators

Results
-------

``signoff sim signoff/snapwakerx.toml logic --corner tt`` on 2026-12-22 ran 43 cases, and every case passed, so ``failures``, ``listed_misses`` and ``reset_unknown_bits`` are 0 and no case is listed as a miss. The bench took 96 CPU seconds, against 34 before the search's passes and the delay retune, mostly for the training bursts, which are now three times as long. The figures below come from that run. The run setting is the one after the training burst, in which the delay retune may already have run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - ``nominal_power_up``, ``wide_eye_shifted`` (ten positions)
     - One pass each. Every setting +1.5 ps from the eye centre against a 25 ps step
   * - ``window_edges_between_settings``
     - +1.5, +7.8, -11.0 and -4.8 ps against 25 ps
   * - ``corner_training``, slow at 125 C
     - One pass, +21.0 ps against 37 ps
   * - ``corner_training``, fast at -40 C
     - Two passes (every run of the first touched an end), -12.0 ps against 17 ps
   * - ``low_power_eye_shifted`` (ten positions)
     - Every setting +6.0 ps from the eye centre against 50 ps. Two passes at -100 ps, one at the others
   * - ``line_shorter_than_eye``
     - Three passes, ``at_end`` set, the second pass's run of settings 0 to 31 kept and setting 16 chosen, then an error-free burst
   * - ``temperature_ramp``
     - Setting 18 held from -40 to 125 C. Per burst 1400 payload words delivered as sent, 1376 counted, no error
   * - ``temperature_ramp_retune``
     - One completed and one aborted delay retune in each of the eight bursts. The setting went from 20 at -40 C to 16 at 125 C, and the largest error after a retune was +22.1 ps at 114 C against a 27.7 ps step. Per burst 1026 payload words outside the retunes delivered as sent, 1008 counted, no error, 374 words inside the retunes

The planted fault ``offset_loop_sign``, applied to a copy of the tree and run with ``benches/logic.py`` on 2026-12-22, failed 24 of the 43 cases. The ten 1 Gb/s cases, ``offset_beyond_reach``, ``registers`` and the time-out cases other than the delay retune's passed under it.

Training entry points
---------------------

Each entry point writes the parameters to JSON in its folder, runs one cocotb test with seed 1 by default and reads back the result. A failed run, a time-out bit or a missing result raises ``RuntimeError``. The run temperature is the only one that the parameters hold, or else the corner's own (25 C at tt, 125 C at ss, -40 C at ff), unless ``temperature`` is given.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Run and result
   * - ``train(parameters, folder, seed=1)``
     - Reset, power-up calibration, one burst of 76,000 PRBS7 bits with a training request, and the retune at its end. The burst carries three passes of the search, and after a shorter search the delay retune runs in the rest of it. Returns boost, ctle_offset, trim_even, trim_odd, setting, cal_fail (the four status bits, 0 when every search ended off its rail) and the trace of (time_ns, ctle_offset, trim_even, trim_odd, setting)
   * - ``train_offsets(parameters, folder, seed=1)``
     - Reset and power-up calibration only. Returns the offset codes, cal_fail and the trace
   * - ``wake(parameters, codes, folder, seed=1)``
     - Power-up, the given codes written in idle, 1 us of idle, then a burst. Returns the ns from the start of LP-01 to the first of four error-free PRBS7 words

``tools/plot_training.py`` runs ``train()`` on the nominal case and draws ``doc/img/training_trace.png``. The figure in the tree was drawn on 2026-12-23 and shows the one-pass search, the walk to setting 18, and four delay retunes in the rest of the training burst, each trying the edges of the run and returning to setting 18.
