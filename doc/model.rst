Statistical model
=================

The statistical model gives the eye of the data path at an estimated error ratio of 1e-12 from runs of the slice's own blocks at the corner being judged. It is built by ``model/build.py``, and the ``model`` bench (``benches/model_bench.py``) prints its figures. The same parameters drive the bit-level model on which the logic trains.

Link
----

The bench transmitter drives each leg from 50 ohm with open-circuit levels of 0 and 0.4 V and 100 ps edges, so a bit b = +1 or -1 is a differential step of 0.4 V either side of zero, with its edges centred on the bit boundaries. The channel is the scikit-rf line of ``model/channel.py`` in its odd mode. Its far end is loaded with half the receiver's differential input impedance Z_in(f) on each leg, which gives the pin voltage over the open-circuit source voltage as

    H_pins = Z_L / (A Z_L + B + C Z_S Z_L + D Z_S),  Z_L = Z_in / 2,  Z_S = 50 ohm,

where A, B, C and D are the channel's chain parameters. The front end from the pins to the CTLE output is H_fe(f), so the pulse at the sampler inputs is

    p(t) = IFFT[ S(f) H_pins(f) H_fe(f) ],

with S(f) the spectrum of one +1 bit. The FFT runs over 200 ns at 1 ps, because the skin and dielectric loss leave a tail that falls only as about 1/t. The pulse is kept from the first to the last sample above 0.1 % of its peak (about 20 ns at 2 Gb/s). Keeping it down to 0.01 % (85 ns) narrowed the 2 Gb/s eye at tt and boost 0 by 0.004 UI and lowered the noise-free inner eye by 9 mV, for about four times the CPU time, in a design run on the front-end tables of 2026-12-20. Above 20 GHz the channel has removed the signal (91 dB of loss), and H_fe is taken as zero there. The CTLE output is

    y(t) = sum_k b_k p(t - k UI),

which ``waveform()`` returns for a given bit list with t counted from the launch of the first bit.

Front end
---------

Z_in(f) and H_fe(f) come from one ngspice AC run at the corner (``front_end`` folder of a model run). It holds the pads, the termination, the LP detector, the input stage, the CTLE and both samplers of ``spice/rx_data_lane.spice`` with its wire loads, fed from rx_bias and the 100 uA bench current. The demux is left out, because its flops do not load the CTLE. The even sampler's clock is held high and the odd one's low, because at every instant of a burst one sampler evaluates while the other resets. The run covers every boost code in both modes, full tails and lp_mode (halved tails, doubled degeneration), from 1 MHz to 20 GHz at 40 points a decade. The CTLE offset sits at code 16 and both trims at code 8.

Gain is interpolated as log-magnitude against log-frequency and phase linear in frequency. Below 1 MHz the gain is taken as flat and real. A missing, short, garbled or non-finite AC table fails the build.

Noise, jitter and the error ratio
---------------------------------

The 1 mV rms pin noise is taken as white from DC to the Nyquist frequency, so at the sampler it is 1 mV times the front end's rms gain over that band. Sampling jitter is Gaussian with 4 ps rms.

At a sampling phase t from the centre of the pulse's main lobe (the midpoint of its half-height crossings) the sample is

    x = b_0 c_0(t) + sum_{k != 0} b_k c_k(t) + n,   c_k(t) = p(t_centre + t + k UI).

The ISI distribution of sum b_k c_k over equiprobable bits is built on a 0.1 mV grid, each cursor splitting its weight between neighbouring grid points so that the mean stays exact. Convolved with the Gaussian noise it gives the error ratio at a threshold v,

    BER(t, v) = 1/2 P(c_0 + X < v) + 1/2 P(-c_0 + X > v).

Jitter moves the instant at which the same bit is decided, so BER is averaged over t + d with d Gaussian. The phases run past both ends of the UI by ten sigma for that purpose, because a sample pulled over the edge of the UI still decides the same bit.

Eye width is the widest run of phases with BER(t, 0) at most 1e-12, in UI, with both ends placed by interpolating log10 BER. With no ISI a main cursor of 7.03 sigma of the noise gives exactly 1e-12 at the centre (Q = 7.03). Eye height is the widest run of thresholds with BER at most 1e-12 at any phase. The inner eye is the noise-free worst case 2 (c_0 - sum |c_k|) at the best phase, which is the figure that compares with the lane's inner eye on PRBS7.

Block runs at the corner
------------------------

``measure_corner()`` in ``model/build.py`` makes these runs through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, one ngspice process at a time with one thread each. ``build()`` adds the clock path's sampling phases from ``sampling_phases()`` of ``benches/clock_delay.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Run
     - Deck
     - Parameters
   * - front end AC
     - pins to CTLE output, every boost code in both modes
     - pulse_mv, noise_mv_rms
   * - CTLE DAC
     - operating points in the burst state (pins held equal at 0.2 V through 50 ohm, termination on, cal_en low) at offset codes 0, 1, 2, 4, 8, 15, 16 and 31
     - ctle_step_mv (least-squares slope), ctle_zero_code. A DAC that falls with the code or lies more than half a step off its line fails
   * - sampler trim
     - even sampler on a static input through rppd beside the odd one, threshold at trim codes 0 and 15 by bisection (11 halvings of 60 mV)
     - trim_step_mv, the mean step, used for both samplers
   * - wake
     - the deck of ``benches/wake.sp`` after training, with the codes that idle holds; a model that is only trained (the lanes, and the model bench before its wake) runs no wake deck and counts the front end as settled at once
     - settle_held_ns
   * - clock path
     - ``sampling_phases()`` through both channels at the run's temperature, with the rate's default boost
     - sampling_phase_ps

The trim run costs about 17 CPU seconds against 9 CPU minutes for the sampler bench, which bisects all 16 codes. At tt on 2026-12-20 it gave a mean step of 5.00 mV, against 5.07 mV from the thresholds at codes 0 and 15 of the sampler bench in the same session, because that bench also loads the outputs with the demux flops and holds the input low before each search.

The logic waits 32 words (256 ns at 2 Gb/s) after data_bias_en rises before it reads a decision, twice the wake_settle limit, so the front end has settled before the logic reads it. Leaving the settle time out only leaves out the random decisions that the model draws while the front end settles; the noise samples that follow shift, so a trained code can differ by one step from a run with the settle time. Offsets, their drift, the step temperature coefficient and the odd sampler's phase error stay at zero, because the runs use nominal devices and one temperature.

Model bench
-----------

The bench runs the blocks at its corner, the eye of every boost code at both rates, and then the real logic on the bit-level model (``benches/train.py``): training at 2 Gb/s with the default boost, followed by a wake with the trained codes held. The wake's settle time comes from the wake deck run with those codes, because the offset DAC and trims are held through idle and the data path settles with them. The rows eye_width_1g, eye_width_2g and wake bind on its figures.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - eye_width_2g_ui, eye_height_2g_mv
     - eye at 1e-12 at 2 Gb/s with the default boost
   * - eye_width_1g_ui, eye_height_1g_mv
     - eye at 1e-12 at 1 Gb/s in lp_mode with boost 0
   * - eye_width_{2g,1g}_ui_boostN, eye_height_{2g,1g}_mv_boostN
     - the same for every code N in each mode
   * - inner_eye_{2g,1g}_mv_boostN
     - noise-free inner eye of every code
   * - ctle_eye_mv
     - noise-free inner eye at 2 Gb/s with the default boost
   * - noise_{2g,1g}_mv_rms
     - pin noise referred to the sampler inputs
   * - ctle_step_mv, ctle_zero_code, trim_step_mv
     - figures of the block runs that go into the parameters
   * - settle_held_ns
     - settle time of the wake deck with the trained codes
   * - wake_ns
     - LP-01 of a wake to the first error-free PRBS7 word, from the logic on the bit-level model
   * - cpu_s
     - CPU seconds of the bench with every child process (ngspice and Icarus)

The bench prints wake_ns only when ``sampling_phases()`` of ``benches/clock_delay.py`` and the logic's training and wake all succeed. Otherwise it says why on its error output, and the row wake fails as unmeasured while the eye rows keep their figures. A failed block run of the model itself fails the whole bench.

The boost default of each rate comes from the sweep in ``doc/boost_sweep.rst`` (``make boost-sweep``).

Results
-------

The figures below were printed by the model bench at each corner during ``make boost-sweep`` on 2026-12-20, on the schematic, with boost 0 at both rates. That run was made before ``sampling_phases()`` existed in ``benches/clock_delay.py``, so the logic's wake was not run and the CPU time covers the block runs and the eyes only.

A later sweep on the same day, with the 32-setting clock path, printed the same eye figures at tt but no wake time. At tt the logic's training ended in hs_entry with the sync byte never found: the reset setting 16 samples 19 ps after the mean CTLE crossing (sampling_phases() gave 519.2 ps), inside the 35 ps where the logic's own notes say the aligner misses the sync byte. At ss sampling_phases() failed with no rising clk edge in the measured period of setting 16, and that version of the bench then exited without its eye figures. At ff the logic trained and woke on the model, and the first error-free word came 579.5 ns after LP-01, against 2000 ns. That run, with the clock path and the logic, took 736 CPU seconds at ff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - eye width at 2 Gb/s (UI)
     - 0.778
     - 0.773
     - 0.776
   * - eye height at 2 Gb/s (mV)
     - 158.8
     - 168.2
     - 134.8
   * - eye width at 1 Gb/s, lp_mode (UI)
     - 0.899
     - 0.886
     - 0.912
   * - eye height at 1 Gb/s, lp_mode (mV)
     - 155.8
     - 154.8
     - 143.2
   * - noise-free inner eye at 2 Gb/s (mV)
     - 170.4
     - 180.4
     - 145.0
   * - pin noise at the sampler, 2 Gb/s (mV rms)
     - 1.71
     - 1.69
     - 1.60
   * - CTLE DAC step (mV a code)
     - 5.09
     - 5.63
     - 4.63
   * - sampler trim step (mV a code)
     - 5.00
     - 4.73
     - 5.69
   * - wake deck settle time (ns)
     - 107
     - 104
     - 108
   * - CPU seconds
     - 175
     - 186
     - 210

At tt and 2 Gb/s the pulse one UI after its peak is -15.7 mV at boost 3 against -2.9 mV at boost 0 (peaks of 103.5 and 110.4 mV), and the noise-free inner eye falls from 170.4 to 145.8 mV, which agrees with the lane's 147.3 mV at boost 3 in the last CI run. The CTLE over-equalises this channel, so the sweep chose the least boost.

Plots
-----

``tools/plot_statistical_eye.py`` draws the eye and its bathtub at a threshold of 0 mV from the front-end tables of a model run.

.. image:: img/statistical_eye_2g_tt.png

.. image:: img/statistical_eye_1g_tt.png
