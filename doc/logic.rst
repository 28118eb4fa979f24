Receive logic
=============

The receive logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``rx_logic`` at the top. Every flop runs on ``clk_word`` (125 MHz at 2 Gb/s, 62.5 MHz in lp_mode). The reset ``rst_n`` is asserted asynchronously and released through a two-flop reset synchroniser, and each LP level passes its own two-flop synchroniser. The settle wait and every time-out are counted in words, so in lp_mode they last twice as long. ``rtl/rx_pkg.sv`` must be compiled ahead of the other files, and the files carry no timescale, which the simulator build supplies.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - ``clk_word``
     - in
     - Word clock from the demultiplexer
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``data[7:0]``
     - in
     - Demultiplexer lanes, one half-word on each edge of ``clk_word``
   * - ``lp_dp``, ``lp_dn``
     - in
     - LP detector levels, asynchronous
   * - ``reg_addr[3:0]``, ``reg_wdata[15:0]``, ``reg_write``, ``reg_rdata[15:0]``
     - in, out
     - Register port
   * - ``data_bias_en``, ``term_en``, ``cal_en``, ``lp_mode``
     - out
     - Bias, termination, calibration and lp_mode controls of the slice
   * - ``boost[1:0]``, ``offset[4:0]``, ``trim_even[3:0]``, ``trim_odd[3:0]``
     - out
     - CTLE boost and offset codes and the sampler trims
   * - ``delay_therm[15:0]``
     - out
     - Segmented code of the clock delay line. Bit 0 is the single unit and bit j (1 to 15) pair j, so setting s drives bit 0 for odd s and pairs 1 to s/2 (rounded down), s units in all. Every bit is a flop output
   * - ``word[15:0]``, ``word_valid``
     - out
     - Aligned words

Every output is registered, so no combinational glitch reaches the slice. The delay code of each setting is the one that ``benches/delay_code.py`` gives, and ``tests/test_rtl_delay_code.py`` checks it for all 32 settings in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - ``rx_pkg``
     - Reset values, search lengths and time-outs, in one place
   * - ``rx_reset_sync``
     - Reset synchroniser
   * - ``rx_sync2``
     - Two-flop synchroniser, placed for ``lp_dp`` and ``lp_dn``
   * - ``rx_gearbox``
     - ``data`` on the falling edge (half-word A) and the next rising edge (half-word B) into the raw word {B, A}
   * - ``rx_aligner``
     - Finds the sync byte at any bit offset and delivers aligned words
   * - ``rx_prbs7_check``
     - Self-synchronising PRBS7 checker, 16 bits a word
   * - ``rx_offset_loop``
     - Full offset search and end-of-burst retune
   * - ``rx_delay_search``
     - Delay search, delay retune, and the one-setting-a-word slew of the delay code
   * - ``rx_sequencer``
     - States, LP decoding and time-outs
   * - ``rx_registers``
     - Register block and the PRBS7 counters

Receive path
------------

The aligner looks for 16 zero bits of HS-zero followed by 0xB8 (sent LSB first) at each of the 16 bit offsets of a 64-bit window made of the last four raw words. The zeros keep random decisions from matching when the hunt starts during LP-00, which it does when a wake cuts a retune short. The earliest match is taken, its offset is locked for the rest of the burst, and ``word_valid`` rises with the first word after the sync byte. The aligner hunts only in HS entry and HS data, and it unlocks when the burst ends. Between bursts ``word`` is held at zero.

The PRBS7 checker compares every received bit with b[n-6] xor b[n-7] of the received stream, so one wrong bit gives three errors. An all-zero word passes that recurrence but never occurs in PRBS7, so it is counted as 16 errors. After a restart the first word only loads the history. The delay search and the delay retune restart the checker after every change of delay or trim.

The error counter (16 bits) and the bit counter (32 bits) count checked words in HS data outside the delay search and the delay retune, and they saturate. Words are counted in blocks of 16, and a block is added only once the next block is full, so the last 16 to 31 words before LP-11 is seen never count. Those words can hold HS-trail, which would otherwise read as errors.

Sequencer
---------

The sequencer leaves reset in power-up with the data path biased. After the settle wait it calibrates as soon as the pins read LP-11, and then goes to idle. A burst is woken by LP-01 after LP-11 in idle. The data path is biased again, and after the settle wait and LP-00 the termination is switched in and the aligner hunts. Once aligned, the delay search runs if training was requested, and the delay retune runs at intervals in HS data. A training burst whose sync byte is not found within 64 words of HS entry goes to HS data on the first non-zero raw word, and its search checks the raw words, because the reset setting may sample too near the crossing to find the sync byte and the PRBS7 checker needs no alignment. LP-11 ends the burst, aborts a delay search or delay retune in progress and starts the retune of the offset loop, which returns to idle. An LP-01 during the retune aborts it, keeps the codes of the last completed calibration and goes straight to wake. Because the bias stayed on, that wake skips the settle wait.

.. list-table::
   :header-rows: 1
   :widths: 6 12 16 36 12 18

   * - Code
     - State
     - Outputs high
     - Leaves when
     - Time-out (words)
     - After the time-out
   * - 0
     - power-up
     - data_bias_en
     - settle wait over and LP-11, to calibration
     - 1024
     - idle, bit 0
   * - 1
     - calibration
     - data_bias_en, cal_en
     - offset loop done, to idle
     - 2048
     - idle with the codes held before it, bit 1
   * - 2
     - idle
     - none
     - LP-01 after LP-11, to wake. A calibration request after LP-11, to power-up
     - 1024
     - stays in idle, bit 2
   * - 3
     - wake
     - data_bias_en
     - settle wait over and LP-00, to HS entry. LP-11, to idle
     - 512
     - idle, bit 3
   * - 4
     - HS entry
     - data_bias_en, term_en
     - aligned, to HS data. With training requested, 64 words and a non-zero raw word, to HS data. LP-11, to retune
     - 1024
     - idle, bit 4
   * - 5
     - HS data
     - data_bias_en, term_en
     - LP-11, to retune
     - 6144 while training, 512 while a delay retune runs
     - search aborted, stays in HS data, bit 6. Delay retune aborted, stays in HS data, bit 7
   * - 6
     - retune
     - data_bias_en, cal_en
     - offset loop done, to idle. LP-01, to wake
     - 512
     - idle with the last completed codes, bit 5

In HS data the timer runs only while a search or a delay retune runs, and it starts again at zero with each of them. The idle time-out counts only while the pins have not returned to LP-11, and LP-01 counts as a wake only after LP-11, so an escape entry or a stuck pin never starts a burst. In calibration a burst is not received, because the full search is never aborted. The first burst after power-up is itself a wake.

Offset loop
-----------

A decision is the majority of 32 bits of one sampler, taken from 4 words after a settle of 4 words at each code. Exactly 16 ones counts as a null. A search walks one code at a time from its start code in the direction that the first decision gives (mostly ones means the code goes down) until the decision changes sign. Of the last two codes it keeps the one whose count of ones is nearer 16, and the newer code on a tie. A search that reaches a rail (0, or 31 for the CTLE and 15 for a trim) with its sign unchanged ends there and sets its cal_fail bit, and the sequence goes on with the rail code.

The full search runs four searches in order. With both trims at mid code (8) the CTLE code is searched on the even sampler, then on the odd sampler, both from code 16, and the mean of the two codes, rounded up, is kept. The even trim is then searched from 8 on even decisions, and the odd trim on odd decisions. The retune runs the same four searches, each starting at its last result (the two CTLE searches at the last null code of their own sampler) and limited to 4 codes either way. Reaching that limit is not a cal_fail. The codes are committed only when the fourth search ends, so an aborted retune leaves the outputs at the codes of the last completed calibration. On the behavioural slice of the Icarus testbench a full search took 1.7 us and a retune 0.58 us.

Delay search
------------

The delay output always moves by at most one setting a word toward its target, whether the target comes from the search, the delay retune or a register write. The code ``delay_therm`` is registered with the setting, so the line and the read-back of 0x5 change in the same word.

A search pass steps through settings 0 to 31. At each one the trims of both samplers are moved by +k steps (held at the rails) and the CTLE code by +m steps (held at 0 and 31), and after a settle of 4 words and a checker restart 16 checked words are counted. The codes are then moved by -k and -m and counted again. The setting passes only if both runs are free of errors. In the first pass m is 0, so the margin is that of the trims alone.

A passing run that touches setting 0 or 31 may be cut off by the end of the line, so its centre need not be the eye centre. The search keeps the longest run that touches neither end (the first one on a tie), and the delay walks to its centre, which for an even length is the lower of the two middle settings. The channel's tail leaves the late side of the eye taller, so the centre of a run at the search's margin lies a few ps after the centre of the eye at zero threshold (6, 8 and 9 ps at tt, ss and ff at the third pass's margin of about 50 mV, on the noise-free model eyes of the model bench at each corner, 2026-12-23), and of two middle settings the earlier lies nearer it. If every run of a pass touches an end, the pass is repeated with m larger by 4 steps (``OFFSET_MARGIN_STEPS``), which narrows every run until one lies inside the line. The margin is thus k trim steps in the first pass, with 4 CTLE steps added in the second and 8 in the third, about 10, 30 and 50 mV at k = 2 with steps of 5 mV. After three passes, or after a pass that finds no passing setting, the search falls back to the centre of the longest run of the last pass that found one and sets ``at_end`` in the status register. If no setting passes in the first pass, the delay walks back to the setting held before the search and train_fail is set.

The rule applies at both rates. At 2 Gb/s the line spans 540 to 1060 ps, more than one 500 ps UI, so a run cut off at an end is as wrong there as at 1 Gb/s. A run that touches neither end is bounded by failing settings on both sides, so its centre is the centre of an eye opening at the search's margin, to within the quantisation of the line. Every 2 Gb/s case of the logic bench passes with the rule on the segmented line, and the fast corner at -40 C takes two passes there (``doc/logic_bench.rst``).

A pass takes 1487 words, and the walk back to setting 0 before the next pass 31 words. Three passes and the walk to the centre took 4521 words (36.2 us at 2 Gb/s, 72.3 us at 1 Gb/s) on the logic bench, so a training burst must carry at least 4600 words (73,600 bits) of PRBS7 after the sync byte, and the training time-out is 6144 words. A burst that ends earlier aborts the search, sets train_fail, keeps the request and returns the delay to its earlier setting.

Delay retune
------------

The eye moves against the delay line with temperature, so the delay is retuned inside the HS data of bursts that carry PRBS7, in the manner of the periodic skew calibration bursts of D-PHY. By LP-11 the data is gone, so the retune cannot wait for the end of the burst. It follows the two edges of the passing run that the search kept (``window_first`` and ``window_length``), because trials next to the sampling setting alone cannot find the centre of a run several settings wide.

A delay retune starts when the last search found a run, the enable in 0xC is set, the sequencer is in HS data, 512 checked words (``DELAY_RETUNE_PERIOD_WORDS``) have passed in this burst since the search or the last delay retune, and the last 16 checked words (``DELAY_RETUNE_CLEAN_WORDS``) were free of errors. Traffic that is not PRBS7 gives checker errors and starts none. With lo and hi the first and last setting of the run and s the sampling setting, the retune runs these trials in order, each with the margins of the search pass that found the run (k trim steps and its m CTLE steps, up and then down, 16 checked words each after a settle of 4 words):

.. list-table::
   :header-rows: 1
   :widths: 10 18 72

   * - Order
     - Setting
     - Result
   * - 1
     - lo - 1
     - A pass moves lo down by one. Skipped when lo is 0
   * - 2
     - lo
     - A failure moves lo up by one, unless trial 1 passed
   * - 3
     - hi
     - A failure moves hi down by one, unless trial 4 passed
   * - 4
     - hi + 1
     - A pass moves hi up by one. Skipped when hi is 31
   * - 5
     - s
     - No margin. 16 checked words must be free of errors

Only if the fifth trial is clean are the new edges kept and the sampling setting moved by one step toward their middle (lo + (hi - lo) / 2, rounded down, the search's rule). The fifth trial keeps a retune that ran into the end of the burst, whose HS-trail reads as errors, from moving anything. An edge moves by at most one setting and the sampling setting by at most one step a retune. A run that the new edges would leave empty is not kept. Each edge is tried from the setting inside the run or next to it, so the walks stay within the run and one setting beyond it.

A delay retune took 227 words on the nominal 2 Gb/s case with a run of 11 settings, about 2 words a setting of the run plus 205. Every word from its start until the fifth trial ends, or until the setting is back after an abort, is kept out of the error and bit counters, and ``retune_busy`` (0xC bit 1) is high for exactly those words. Words outside them are received and counted as usual, and the aligner stays locked, so the aligned stream has no gap.

LP-11 aborts a delay retune in progress, as does its time-out of 512 words, about twice the length of a retune over a run of all 32 settings. The setting then walks back to the sampling setting of the last completed retune, the edges are left as they were, and the checker is restarted once the setting is back. A write to the setting register 0x5 ends the delay retune until the next search, because the written setting is then held. A search clears the count of completed retunes in 0xC.

Registers
---------

``reg_rdata`` follows ``reg_addr`` without a clock. A write takes effect on the rising edge of ``clk_word`` with ``reg_write`` high. Unlisted addresses and bits read 0. Every reset value is set in ``rx_pkg``.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 10 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - train
     - 0
     - 0
     - rw
     - Run the delay search in the next aligned burst. Cleared when a search ends
   * - 0x0
     - rate
     - 1
     - 0
     - rw
     - 1 selects 1 Gb/s, which drives lp_mode and boost 0
   * - 0x0
     - k
     - 4:2
     - 2
     - rw
     - Trim steps added and subtracted in the delay search
   * - 0x0
     - calibrate
     - 5
     - 0
     - rw
     - Full calibration from idle once the pins read LP-11. Cleared when the calibration starts
   * - 0x1
     - boost_2g
     - 1:0
     - 0
     - rw
     - Boost code at 2 Gb/s
   * - 0x1
     - boost_1g
     - 3:2
     - 0
     - ro
     - Boost code in lp_mode
   * - 0x2
     - settle
     - 7:0
     - 32
     - rw
     - Settle wait after data_bias_en rises, in words (256 ns at 2 Gb/s)
   * - 0x3
     - offset
     - 4:0
     - 16
     - rw
     - CTLE offset code as driven, including the m steps of the delay trials. A write is ignored while the offset loop runs
   * - 0x4
     - trim_even
     - 3:0
     - 8
     - rw
     - Even sampler trim as driven, including the k steps of the delay trials. A write is ignored while the offset loop runs
   * - 0x4
     - trim_odd
     - 7:4
     - 8
     - rw
     - Odd sampler trim, as trim_even
   * - 0x5
     - setting
     - 4:0
     - 16
     - rw
     - Delay setting as driven, in the same word as ``delay_therm``. A write sets the target, which the output reaches one setting a word, and ends the delay retune until the next search. Ignored during a search or a delay retune
   * - 0x6
     - cal_fail
     - 3:0
     - 0
     - ro
     - Search ended at a rail: bit 0 CTLE on even, bit 1 CTLE on odd, bit 2 even trim, bit 3 odd trim. Cleared when a full calibration starts
   * - 0x6
     - trained
     - 4
     - 0
     - ro
     - Last delay search found a passing setting
   * - 0x6
     - train_fail
     - 5
     - 0
     - ro
     - Last delay search found no passing setting or was aborted
   * - 0x6
     - aligned
     - 6
     - 0
     - ro
     - ``word_valid``
   * - 0x6
     - at_end
     - 7
     - 0
     - ro
     - Last delay search fell back to a run that touches setting 0 or 31
   * - 0x6
     - state
     - 11:8
     - 0
     - ro
     - Sequencer state code
   * - 0x7
     - timeout
     - 7:0
     - 0
     - w1c
     - Time-out seen: bit 0 power-up, 1 calibration, 2 idle, 3 wake, 4 HS entry, 5 retune, 6 delay search, 7 delay retune
   * - 0x8
     - errors
     - 15:0
     - 0
     - rw
     - PRBS7 errors, saturating. A write to 0x8, 0x9 or 0xA clears both counters
   * - 0x9
     - bits_low
     - 15:0
     - 0
     - rw
     - Bits checked, low half, saturating at 2^32 - 1
   * - 0xA
     - bits_high
     - 15:0
     - 0
     - rw
     - Bits checked, high half
   * - 0xB
     - window_first
     - 4:0
     - 0
     - ro
     - First setting of the passing run that the last search kept, as the delay retunes since have moved it
   * - 0xB
     - window_length
     - 10:5
     - 0
     - ro
     - Length of that run
   * - 0xC
     - delay_retune
     - 0
     - 1
     - rw
     - Retune the delay inside HS data after a search
   * - 0xC
     - retune_busy
     - 1
     - 0
     - ro
     - A delay retune runs, and the counters skip its words
   * - 0xC
     - passes
     - 3:2
     - 0
     - ro
     - Passes of the last delay search, 1 to 3
   * - 0xC
     - margin
     - 7:4
     - 0
     - ro
     - CTLE steps m of the pass that found the kept run, which the delay retune also uses
   * - 0xC
     - retunes
     - 15:8
     - 0
     - ro
     - Completed delay retunes since the last search, saturating at 255

The boost default of each rate follows the model's boost sweep (0 at both rates, from the sweep of doc/boost_sweep.rst), and ``tests/test_rtl_defaults.py`` checks that the reset values in ``rx_pkg`` agree with ``model/defaults.py``. The rate must be changed only in idle, because it changes the word clock. To hold a set of codes for a wake, the codes are written to 0x3, 0x4 and 0x5 in idle.

Verification and synthesis
--------------------------

``make rtl-check`` compiles every module with Icarus (``-g2012 -Wall``, no warnings) and runs the two testbenches in ``tests/rtl``. ``tb_align_check`` sends HS-zero, the sync byte and PRBS7 at each of the 16 bit offsets, and checks every aligned word against the sent bits and exactly three checker errors for one flipped bit. ``tb_rx_logic`` closes the loops around a behavioural slice (5 mV a code, 1 mV rms noise, an eye whose height falls linearly over 12 settings each side of setting 20.3). Its bursts end in 60 ns of HS-trail, and the lanes are unknown whenever data_bias_en is low. It checks that no output bit is unknown after reset or at any later word, the reset value of every register, calibration with samplers 44 mV apart in both signs and the CTLE offset at 10 mV either side, the trained setting, the one-setting-a-word slew and a valid delay code in every word, error-free bursts, three counted errors for every flipped bit, a wake 150 ns into a retune, wakes swept in 1 ns steps across the end of a retune, the power-up, idle, wake and HS entry time-outs, and a calibration that cannot succeed. The calibration, retune and delay search time-outs cannot be reached on a working slice and are not exercised. No burst of ``tb_rx_logic`` runs 512 words past a search, so the delay retune is exercised by the logic bench alone (``doc/logic_bench.rst``), which also forces every time-out. ``tests/test_rtl_delay_code.py`` writes every setting up and down through 0x5 and checks ``delay_therm`` against ``benches/delay_code.py``, the read-back, and a step of one setting a word.

``make rtl`` synthesises ``rtl/`` with Yosys (``read_slang``) onto sg13g2_stdcell at the typical corner and prints the cell count. It fails on any error, on a combinational loop or latch after ``proc`` (slang turns an incomplete ``always_comb`` into a loop rather than a latch), on any cell left unmapped and on any problem that ``check`` finds. It writes only under ``build/rtl``.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Result (2026-12-22)
     - Figure
     - Run
   * - Cells after synthesis, typical library
     - 3122
     - ``make rtl``
   * - Settings whose delay code equals that of ``benches/delay_code.py``
     - 32 of 32
     - ``tests/test_rtl_delay_code.py``
   * - Output bits unknown after reset
     - 0
     - ``make rtl-check``
   * - Aligner and checker bit offsets passing
     - 16 of 16
     - ``make rtl-check``
   * - Largest residual offset after calibration, four spread cases
     - 3.0 mV
     - ``make rtl-check``
   * - Trained setting, eye centre at 20.3
     - 21
     - ``make rtl-check``
   * - First aligned word after LP-01
     - 559 ns
     - ``make rtl-check``
   * - Bursts missed in the sweep across the end of a retune
     - 0 of 201
     - ``make rtl-check``
