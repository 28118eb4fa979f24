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

Keeper divider drew 20 uA in idle
   The keeper reference divider (R4 and R5) ran from vdd to vss whatever the state, so the data lane drew 20 uA with its tails off. An NMOS switch (4u/0.13u, about 150 ohm) now sits under R5, gated by the stage's enable pin, which is ``data_bias_en`` in the data lane and ``enable`` in the clock lane. In idle keep_ref rises to vdd, so the keeper is off as well. R5 was shortened from 34.5 to 34.2 um to take up the switch, and the input-stage common mode at LP-11 moved by under 0.1 mV (op bench, tt). The bias bench now prints the data lane's idle current (0.07 uA at tt, 1.5 uA at ss and 125 C, 0.04 uA at ff, bias bench on 2026-12-20), and the wake bench still settles in 104 to 108 ns.

Input-stage offset held only by the 30 offset samples
   Calibration shorts the CTLE inputs, so the input stage's own offset stays in every burst, and until now only offset_trimmed held it. A planted input pair with less than half its gate area therefore needed the 30 samples of the offset bench, about 3950 CPU s and 33 minutes of the faults check in CI. The stage now has a deck of its own (``input_offset``). It places rx_input_stage between the pads, the termination (on), the bias block and the CTLE (cal_en low, boost 0, offset code 16) as its load, with the pins held equal at 0.2 V through 50 ohm a leg. One DC sweep sets the source differential to -10, 0 and +10 mV. The gain is the stage's differential output over the pin differential across the two outer points, and the offset is the output at zero divided by that gain, so it is referred to the pins. The pin differential at zero (``pins_mv``) stayed under 5 nV in every run, because the termination's centre tap carries no DC current. Each corner and sample is one run.

   Row input_offset holds the sigma of this signed offset over 30 samples at tt, ss and ff to at most 1.5 mV, the share of the 8 mV burst residual that is booked for the stage at a DC gain of at most one to the sampler. The budget books a sigma, so the row holds one, and the worst clean sample reaches 2.8 mV at ss.

   .. list-table::
      :header-rows: 1

      * - corner
        - gain
        - offset range (mV)
        - sigma (mV)
        - sigma with the planted pair (mV)
      * - tt
        - 1.155 to 1.191
        - -2.70 to 2.01
        - 1.08
        - 3.18
      * - ss
        - 1.060 to 1.090
        - -2.80 to 2.10
        - 1.13
        - 1.83
      * - ff
        - 1.205 to 1.247
        - -2.42 to 1.81
        - 0.99
        - 3.88

   The figures come from the input_offset bench at tt, ss and ff with 30 samples (2026-12-21), on this tree and on a copy with the planted pair. They are above the 0.8 mV of the bandwidth note, for which no run is recorded. The 90 runs took 228 CPU s clean and 211 CPU s with the planted pair, about 2.4 s a run, of which ngspice's own share is 0.7 to 1.0 s. The offset bench on the same copy at ff (nominal and samples 1 to 3), started together with that run, took 500 CPU s, about 125 s a run, and again gave 12.66 mV for offset_trimmed on sample 3. The planted pair is now aimed at input_offset, so the faults check no longer reruns offset_trimmed for it.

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

Output common mode too low for the sampler at ss
   With 20 fingers in each fold sink the CTLE output sits at 0.80 V at tt, 0.70 V at ss and 0.88 V at ff, nearly flat over temperature, because the load current follows the bench current while the rppd loads and the supply move with the corner. Below about 0.80 V at -40 C, 0.74 V at 25 C and 0.68 V at 125 C the ss sampler has not switched its output latch for 5 mV of input by the clkb edge that starts the demultiplexer capture (operating points and single decisions at ss, 2026-12-20). The offset bench reads the latch nodes in a fixed window at the end of each source clock phase, and at ss the sampling clock crosses mid-supply about 150 ps after its source, so at -40 C that window falls before regeneration, when kickback gives the latch nodes the sign opposite to the coming decision. Both samplers of seed 5 then read the same way over the whole +-30 mV span, and offset_frozen came out at 29.5 mV on seed 5 and 22.0 mV on seed 9. The codes at 25 C were inside their ranges with no cal_fail, and the CTLE and trim steps move by under 8 % from 25 C to -40 C, about 1 mV of correction drift.

   Three changes were tried on seeds 5 and 9 at ss and seed 1 at tt. From the second row on, the offset bench read each decision on the sampler's output latch in the 50 ps before its capture edge.

   .. list-table::
      :header-rows: 1

      * - change
        - ss seed 5 frozen (mV)
        - ss seed 9 frozen (mV)
        - tt seed 1 trimmed, frozen (mV)
      * - none, with the present read
        - 29.5
        - 22.0
        - 3.28, 5.16
      * - none, decision read at the capture edge
        - no figure, calibration stopped (CTLE code 12 from the logic against 8 from the flips)
        - no figure, the same stop at 125 C (18 against 16)
        - 3.28, 5.16
      * - sinks of 18 fingers, output CM 0.79 V at ss
        - 11.7
        - no figure, calibration stopped at 25 C (18 against 19)
        - not run
      * - sinks of 17 fingers, output CM 0.82 V at ss
        - 7.97
        - 6.09
        - 7.97, 7.97

   With 17-finger sinks, the capture-edge read and the capture flops' 5.7 fF on each sampler output, the offset bench over ten seeds gave offset_frozen 7.97, 8.91 and 9.84 mV at ss, tt and ff, but offset_trimmed rose to 7.03 mV at tt and 8.91 mV at ff against 8, because at 0.99 V the ff trim step at -40 C grows to 7.7 mV and two seeds end one code below their flip. trim_range at ss became 28.35 mV. ctle_ac moved by under 0.2 dB, and the ss lane gave no errors in 269 bits, a 189.1 mVppd eye and 6.66 pJ/bit (offset, ctle_ac and lane benches, 2026-12-20). Neither change is in this tree, because each breaks another row. The common-mode loop below now holds the output between 0.817 and 0.831 V at every corner and temperature. The offset bench's read is unchanged, and the offset bench has not been rerun with the loop. The lane at ss now also runs at -40 C, where the sampler is slowest (Lane bench, Late sampler outputs at ss and -40 C).

Common-mode loop
   Each fold sink is split into ten fingers on nbias (M15, M16), which carry the tail current and the mean DAC current, and ten fingers on cm_gate (M25, M26), which carry the load current. A replica leg carries a tenth of the load current: one sink finger on cm_gate (M27) under a copy of the fold cascode (M28), whose source sits within 5 mV of the fold node, and a load of ten times R6 (R10, R11) with the lp_mode copy of R8 (R12, R13, shorted by M29 while lp_mode is low). A symmetric OTA (M61 to M70, about 6 uA from nbias) sets cm_gate so that the replica node equals the reference. The load current is then ten times the replica current plus the difference between the nbias half and the tail and mean DAC current, and the output sits at the reference less that difference times the load. M5 is 9.9 um wide, so that the nbias half equals the tail and mean DAC current at tt (2.9 uA apart).

   The reference is the tap of three branches: R14 and R15 (12.6 kohm) from vdd through M80, R16 to R18 (17.4 kohm) to vss and R19 and R20 (10.2 kohm) to an NMOS diode (M60), with 49 uA from the bench current (M55) into the tap. At tt it weighs the supply by 0.34 and the diode by 0.42 and adds 0.21 V of bench current times rppd. The supply and the rppd corner move the two terms in opposite directions across the locked corners (ss has the low supply and the high rppd), and the diode's voltage, which rises at ss and at low temperature, lifts the reference where the tails lose current (ss at -40 C) and rppd is low (cold). The reference therefore depends on the supply, the rppd sheet resistance and its temperature coefficient, the NMOS threshold and the bench current, each in the proportion above. A crossed corner moves it: ff devices with wcs resistors at 1.14 V give 0.793 V at -40 C and 0.801 V at 125 C, and ss devices with bcs resistors at 1.26 V give 0.852 and 0.862 V, against 0.670 to 0.689 and 0.893 to 0.902 V before the loop (operating points of the op bench's circuit, 2026-12-22). In lp_mode M56 joins M55 through M57, so the reference current holds at half ibias.

   While data_bias_en is low ibias sits at vdd. M72 (0.3 um by 20 um, gate on ibias) then empties the timer cap C2 (0.24 pF), the inverters M73 to M76 raise hold, M77 ties cm_gate to nbias, M70 and M78, M79 keep the OTA off and M80 opens the divider, so the CTLE draws no more current in idle than before. Once the bias is on, M71 charges C2 with 10 uA (5 uA in lp_mode) against under 1.6 uA through M72, and hold falls 46 to 53 ns after data_bias_en rises, about 20 ns after the tail bias is up (80 to 93 ns in lp_mode). Until then the sinks run as before, all on the tail bias.

   The figures below are from ``signoff sim`` of the op bench on the schematic and on the merged netlist, which agree within 0.1 mV, and from the op deck run with lp_mode high on the merged netlist (2026-12-22). The contributions are from operating points of the op bench's circuit on the schematic netlist. The last column is the nbias half less the tail and mean DAC current.

   .. list-table::
      :header-rows: 1

      * - corner
        - output CM before (V)
        - output CM (V)
        - lp_mode (V)
        - reference (mV)
        - OTA (mV)
        - replica and nbias half (mV)
        - nbias half excess (uA)
      * - tt, 25 C
        - 0.796
        - 0.827
        - 0.824
        - 823.0
        - +5.2
        - -0.9
        - +2.9
      * - ss, -40 C
        - 0.708
        - 0.817
        - 0.818
        - 830.2
        - +3.5
        - -16.2
        - +40.6
      * - ss, 125 C
        - 0.698
        - 0.830
        - 0.827
        - 830.8
        - +6.6
        - -7.0
        - +18.1
      * - ff, -40 C
        - 0.886
        - 0.823
        - 0.821
        - 815.8
        - +4.5
        - +2.7
        - -8.0
      * - ff, 125 C
        - 0.870
        - 0.830
        - 0.822
        - 817.6
        - +9.1
        - +3.0
        - -7.0

   Over the locked corners the output therefore spans 0.817 to 0.831 V, 17 mV inside the band at its lowest. The tails' loss at ss and -40 C (Vsd 0.23 V) is the largest term, and the OTA's own offset (its output sits 0.3 to 0.5 V below its mirror diodes) the second. With the kit's mismatch models over 20 seeds at tt the output common mode had a sigma of 7.3 mV (810.8 to 839.3 mV), of which 3.9 mV comes from the OTA, 6.7 mV from the replica finger and its loads and 3.3 mV from the reference. The same 20 seeds gave 14.7 mV (762.0 to 817.0 mV) before the loop. So three sigma at ss and -40 C reach 0.795 V. tail_headroom at ss is 227.1 and 277.1 mV (228.6 and 279.5 before). The CTLE supply current is 4.49 mA at tt, 3.88 to 3.90 mA at ss and 5.15 to 5.23 mA at ff (4.47, 4.28 to 4.35 and 4.62 to 4.69 before), because the load current now follows the rppd corner and the supply.

   The loop's dominant pole is cm_gate with the sink gates (about 0.85 pF). Its gain, from an AC source between the replica node and the OTA's gate in a copy of the schematic netlist (operating point of the op bench's circuit, 2026-12-22), is given below.

   ==========  ==================  ===================  ==================  ===================
   corner      DC gain (dB)        unity gain (MHz)     phase margin        lp_mode phase margin
   ==========  ==================  ===================  ==================  ===================
   tt, 25 C    39.7                23.1                 68.3                61.7
   ss, -40 C   41.0                32.5                 65.3                55.2
   ss, 125 C   34.9                12.3                 77.0                72.3
   ff, -40 C   42.9                35.3                 58.8                51.6
   ff, 125 C   36.8                13.5                 74.2                71.0
   ==========  ==================  ===================  ==================  ===================

   The wake bench is the step response. On the merged netlist it settles in 107 ns at tt, 105 and 104 ns at ss and 108 ns at ff with offset codes 0 and 31 (106, 105 and 104, 107 ns before), and on the schematic in 107, 105 and 108 ns. The criterion cannot end before the burst starts, 100 ns after the wake, and the common mode is within 10 mV of its final value about 80 ns after the wake at ss and 125 C. In lp_mode the same deck settles in 114 to 122 ns at tt, ss and ff at both temperatures (113 and 114 ns before at tt and at ss, 125 C; deck runs, 2026-12-22), which no row holds. ctle_ac at ss gives a boost of 11.23 and 10.54 dB at -40 and 125 C on the merged netlist (11.60 and 10.85 dB before) and 11.90 and 11.41 dB on the schematic (12.09 and 11.60 dB), and the lp_mode boost at 500 MHz 8.12 and 7.60 dB (8.33 and 7.78 dB). The higher common mode puts more of the samplers' gate capacitance on the outputs. The bias bench gives a data lane idle current of 0.077, 1.35 and 0.057 uA at tt, ss and ff (0.073, 1.48 and 0.042 before) and a tail turn-off of 4.4, 5.8 and 3.4 ns; its lumped CTLE mirror now carries the 40 um of gates that the loop adds on ibias.

OTA output above the sink gates
   The first loop drove cm_gate from a five-transistor OTA with an NMOS pair at the reference. Its output cannot fall below the pair's source plus a saturation voltage, 0.44 V at tt and more at ff and 125 C, while cm_gate needs 0.30 to 0.48 V, so the replica sat 5 to 150 mV below the reference and the output at 0.69 to 0.79 V (operating points, 2026-12-22). The OTA is now symmetric, with an NMOS mirror at its output, which reaches within 0.1 V of vss.

Current-mode drive of cm_gate
   An OTA driving a PMOS source into a diode on cm_gate kept the 5-transistor OTA in its range, but cm_gate was then a low-impedance node whose pole (about 50 MHz) sat under the loop's unity gain with 0.3 pF at the OTA output. After the hold the output common mode rang from 0.71 to 0.88 V and the wake bench settled in 158 ns at tt (wake deck, 2026-12-22). With the symmetric OTA the sink gates on cm_gate are the dominant pole.

Replica cascode sized by current density
   At the current density of M12 (4 um) the replica cascode put its source 20 to 25 mV below the fold node, because of its single narrow finger, and the replica finger carried 1 % less than the main fingers at the same gate voltage. At 5 um the two agree within 5 mV at every corner.

Reference from the supply and the bench current alone
   A divider from vdd with the bench current into its tap, fitted to the five locked points, left them between 0.806 and 0.844 V, with ss at -40 C 27 mV below ss at 125 C. The tails lose 4 % at ss and -40 C, where their source-drain voltage is 0.23 V, and rppd rises by 2.9 % from -40 to 125 C, so both push the cold ss point down. The third branch to the diode M60 narrowed the spread to 0.817 to 0.831 V.

Loop on at 125 C with the bias off
   The first hold timer was emptied through a mirror of nbias against a weak pull-up, and the OTA ran from nbias. nbias floats while the bias is off, and at ss and ff at 125 C the operating point that starts the wake bench had the timer released, the OTA (replica at vdd, above the reference) driving cm_gate to vdd and, through the tie, holding nbias at 0.25 V. The output then sat at 0.15 to 0.19 V after the wake (wake deck, 2026-12-22). The timer is now charged from ibias, which gives no current while ibias sits at vdd, and emptied through M72 gated by ibias, and M78 and M79 hold the OTA's mirrors off with its tail.

Reference divider on in idle
   Without M80 the divider drew 40 to 66 uA from vdd with the bias off, against the data_idle limit of 5 uA for the whole data lane. M80 opens it until the hold ends, and the CTLE's idle current is 0.07 uA at tt and 1.2 uA at ss and 125 C again.

Hold not released in lp_mode at ff and -40 C
   With M72 at 0.15 um by 10 um, its current at the lp_mode ibias of 0.81 V reached 1.5 uA at ff and -40 C against 1.25 uA from a 1 um M71, and the hold ended 287 ns after the wake. M72 is now 0.3 um by 20 um (under 1.6 uA in lp_mode) and M71 4 um, with C2 grown to 0.24 pF for the same delay in a burst, and the hold ends 80 to 93 ns after the wake in lp_mode at every corner.

Slow loop at ss and 125 C
   The first symmetric OTA had 2 um long loads, whose source-gate voltage left the pair 50 to 60 mV of drain-source voltage at 1.14 V. The pair ran in triode, the loop gain at ss and 125 C fell to 28 dB with a unity gain of 3.9 MHz, and the wake bench settled in 158 ns there. Shorter, wider loads leave the pair at least 200 mV, and the loop crosses unity at 11 to 35 MHz.

OTA offset
   With the pair at 3 um by 2 um, the loads at 4 um by 0.5 um and the output mirror at 2 um by 1 um the OTA's offset had a sigma of 6.7 mV and the output common mode 8.9 mV over 20 seeds at tt. Each of the three contributed about equally. The pair is now 6 um by 2 um, the loads 6 um by 0.7 um with outputs at two thirds, and the output mirror 3 um by 1.5 um, for 3.9 and 7.3 mV at a phase margin of 51.6 degrees or more. The replica finger's own mismatch (6.7 mV) is left, because a second finger would double the replica's current.

Cost of the loop in every deck
   The loop adds 43 devices to the CTLE, and the merged netlist grows from 49 to 80 transistors with 718 in place of 434 wiring capacitors, in every deck that holds the CTLE. A wake run takes the same 15231 time points and about the same iterations, and the extra time is device evaluation and a larger matrix. CPU seconds at tt, with each pair of decks started together (2026-12-22):

   ================  =============  ============  ================  ===============
   deck at tt        merged before  merged after  schematic before  schematic after
   ================  =============  ============  ================  ===============
   op, 25 C          1.25           1.57          1.35              1.65
   ctle_ac, 25 C     3.37           5.05          3.51              3.84
   wake, code 0      42.0           55.9          46.6              53.8
   wake, code 31     47.4           61.4          46.9              57.1
   ================  =============  ============  ================  ===============

   The op and ctle_ac figures are the median of three runs of each deck. The larger decks (model, offset, clock_delay, lanes) have not been timed with the loop.

Common mode at the crossed corners (open)
   The reference is built so that the supply, the rppd corner and the NMOS threshold cancel across the locked corners, where the supply and the passives move with the devices. At the crossed corners of ``make crossed`` (2026-12-22, merged netlist of the drawn loop) the output sits at 0.817 V at ss_cold, 0.804 V at ss_bcs, 0.845 V at ff_wcs and 0.801 V at ff_wcs_hot, and leaves the band at ff_hot (ff devices with bcs passives at 1.14 V and 125 C, 0.776 V) and ss_bcs_cold (ss devices with bcs passives at 1.14 V and -40 C, 0.794 V). The sampler bench at those two corners, driven at that common mode with the lane's loads, resolves in 176 and 347 ps with trim steps of 4.58 to 4.77 and 4.39 to 4.58 mV, so the slice still works there. The IP holds no voltage reference of its own, only the bench current, and a reference that does not lean on the supply was not designed for the loop, so the two crossings stay listed in ``signoff/pending`` (crossed_ctle_cm).

CTLE layout
-----------

Load and degeneration resistors not extracted
   The first LVS run found no rppd in the layout, because Magic writes the rppd cells without EXTBlock (111/0) and the extraction then sees plain poly. The layout script now gives the top cell a mask hint for EXTBlock over every rppd body and its contacts, 0.18 um beyond the poly, and all nine resistors match.

Single-finger sources open and Metal2 notches beside them
   A one-finger device had a top bar only 0.2 um wide, so the row of Via1 that ties it to the supply strip had no length and the via pads placed 0.35 um to its right left a 0.05 um Metal2 gap (M2.b, 30 places). LVS also found eight PMOS sources cut from vdd. Every top bar now reaches 0.55 um past the first diffusion and its tie via runs the full length.

Metal2 gaps at the substrate taps under the fold sinks
   The vss taps along the sink row started half a pitch left of the bottom bar, which begins on the first source diffusion, and left five 0.07 um Metal2 gaps (M2.b). The taps now start on that diffusion.

Two outn verticals 0.6 um apart
   The outn riser and the drop of a DAC switch on the same net ran 0.6 um apart, which left a Metal3 and a Metal4 notch under 0.21 um (M3.b, M4.b). The script's column check now refuses two verticals of one net closer than 0.62 um unless they coincide, and each riser takes the first column that the check leaves free.

Tail current probe lost in the extracted CTLE
   The operating-point bench read the CTLE tails from ``@n.xctle.xm2`` and ``@n.xctle.xm3``, and the first run on the extracted netlist stopped, because extraction renumbers the devices and splits each tail into its ABBA halves. The bench now prints the CTLE supply current in place of the tail current. The headroom row reads node voltages, which keep the schematic's names.

Source and input nets unbalanced
   The extracted CTLE gave src_p 138.1 fF against src_n 153.5 fF and inp 49.3 fF against inn 44.2 fF. The lp_mode switch M14 shorts R5 alone, so its 14.6 fF of source-to-drain wiring and its drain diffusion sat on src_n only. The inp trunk ran beside src_n while inn ran beside cal_en, and both calibration devices had inp on the top bar over the supply strips and on the larger share of diffusion.

   The schematic now holds M24, a copy of M14 across R2 whose gate is tied to vdd, so it stays off. Row 3 places M24 and M10 as the mirror image of M14 and M11, and the cap is tapped on the side of its own switch. In ch1 the order is inp, src_n, src_p, inn, and M9b reaches src_n as M9a does. M19 and M20 are split into two halves with inp and inn swapped and the second half mirrored, so that both nets get the same bars, drops and diffusion area. In ch4 nbias runs between the fold trunks, with casc_bias and vdd three tracks away on either side. The trunks of every pair in ch1, ch2 and ch4 have the same ends, with a stub where one net has no reach.

   The figures are from ``tools/net_caps.py`` on ``signoff extract signoff/ctle.toml rx_ctle`` (parasitics "c", 2026-12-20). The mismatch is the difference over the mean of the pair.

   ===============  ===============  ========  ===============  ========
   pair             before (fF)      mismatch  after (fF)       mismatch
   ===============  ===============  ========  ===============  ========
   inp / inn        49.3 / 44.2      10.8 %    52.4 / 51.7      1.4 %
   src_p / src_n    138.1 / 153.5    10.5 %    162.6 / 164.0    0.9 %
   fold_n / fold_p  112.3 / 113.4    1.0 %     116.7 / 115.4    1.1 %
   outn / outp      47.7 / 48.2      1.0 %     49.4 / 49.5      0.1 %
   load_n / load_p  77.6 / 78.7      1.5 %     77.5 / 77.7      0.3 %
   ===============  ===============  ========  ===============  ========

   No coupling of a pair to another net now differs by more than 2.1 % of the pair's total. The largest left are inp to ibias and inn to offset0_b (1.1 fF each, one net on each side), and the supplies of the sources, where src_p has 1.0 fF more to vdd and src_n 1.3 fF more to vss. Before the change, src_p to deg_a and src_n to deg_c differed by 9.3 % of the total. The diffusion area on the nets of each pair is now equal (110.8 um2 on src_p and src_n, 17.4 um2 on inp and inn, against 100.2 and 110.8, 17.4 and 11.4 before). The total wiring capacitance rose from 1291.1 to 1312.3 fF, and the cell grew from 130.4 um to 134.8 um in width (15656 to 16185 um2). DRC, LVS and the antenna check pass. The boost bench has not been rerun on the balanced layout.

Simulation time on the extracted CTLE
   The whole sign-off run on the extracted CTLE took 68 minutes where the schematic took 46, and the lane, model and offset runs each grew by half or more. The extraction gives one transistor for each finger (281 against the schematic's 49) besides 434 capacitors, so ngspice evaluates about six times as many CTLE devices.

Parallel fingers merged
   ``tools/merge_fingers.py`` reads the netlist that ``signoff extract`` writes and merges every set of fingers with the same model, gate, bulk, drain and source (in either order), w and l into one device with m. The junction areas and perimeters of the merged device are the mean of its fingers, with the source junction of a reversed finger counted on the merged drain, so the total junction capacitance is kept. The six dummies, whose terminals all sit on one net, carry no current and no charge and are dropped. ``make merged`` writes the result into ``build/merged``, and both configurations name it as the extracted netlist of rx_ctle, so LVS still matches it against the schematic (59 devices and 16 ports) and its 1312 fF of wiring is Magic's (``signoff run signoff/ctle.toml --only lvs,pex``, 2026-12-21). Because the configurations name that file, ``make merged`` extracts Magic's own netlist with the name left empty (``signoff extract -D merged=``).

   The kit's mismatch model scales each draw by 1/sqrt(m w l), so a merged device keeps the fingers' combined sigma, but it takes one draw where the fingers took ten, and a seed now gives the CTLE other draws than before. On the offset bench's nominal run at tt the CPU fell from 151 to 65 s, and on the wake deck's two runs at tt from about 500 to 210 s (``signoff sim`` of both netlists started together, 2026-12-21). Every figure of those runs was the same except the trim reach at 25 C and 125 C, which moved by up to 0.63 mV, within the search's 1 mV resolution.

Layout faults refused by the extraction
   With the merged netlist in both configurations, the first CI run of the change (clean clone of commit 7f8e0d3, 2026-12-21) could not build the CTLE's planted layout faults. ``signoff extract`` matches the layout against the schematic before it writes a netlist, and writes nothing for a layout that does not match, so ``make merged`` stopped in the copies with the missing via and with the degeneration capacitor drawn at a tenth of its side, and signoff counted both builds as no catch. Both faults now run in ``signoff/ctle.toml`` with ``make merged`` as their command, which must print the extraction's mismatch. A slip in the drawn CTLE therefore cannot reach a row of the model, and the circuit fault on ``eye_width_1g`` moved to the wire loads between the input stage and the CTLE in ``spice/rx_data_lane.spice``, typed in pF. On a patched copy the model bench at tt gave 0 UI at 1 Gb/s. Two other slips were tried there first. The degeneration resistors R2 and R5 typed at a tenth of their length in the layout script were refused by the extraction too, because LVS compares the resistors' w and l. The input stage's load resistors typed at a tenth of their width stopped the model bench itself (the pulse at the sampler inputs came out inverted), which is no catch.

Common-mode loop drawn
   The reference network sits on the left: M55 to M58 and M80 at the left end of row 3, R14 to R20 (1 um wide, each under 25 um so that it fits row 4) in row 4 and M59, M60 at the left end of row 5. The replica, the OTA and the hold sit on the right: M29, the OTA's PMOS devices, M71, M73 and M75 at the right end of row 3, R10 to R13 and C2 in row 4, and M27, M28, the OTA's NMOS devices, M77, M74, M76 and M72 at the right end of row 5. The sinks M15b and M16b, on the right of the ABBA row, are the cm_gate halves, so each side keeps one half on each side of the centre. Resistors in series are joined end to end by metal2 straps. hold and ref cross the cell on two new tracks at the top of ch3, above the degeneration trunks and away from the load pair, and cm_gate and the right-hand nets take new tracks below vdd in ch4. Nets that stay on one side take the tracks of trunks that stay in the middle (``share``), and the script refuses two trunks that meet on one track. The cell grew from 134.8 by 120.1 um (16185 um2) to 170.8 by 126.1 um (21543 um2), and the wiring capacitance from 1312 to 1732 fF. DRC, LVS (313 transistors as 80 devices), the antenna check and ``signoff run signoff/ctle.toml`` pass (2026-12-22).

   The pairs after the change (``tools/net_caps.py`` on the extraction, 2026-12-22):

   ===============  ===============  ========
   pair             after (fF)       mismatch
   ===============  ===============  ========
   inp / inn        52.4 / 51.6      1.4 %
   src_p / src_n    162.9 / 164.3    0.9 %
   fold_n / fold_p  118.5 / 117.0    1.3 %
   outn / outp      50.0 / 50.4      0.7 %
   load_n / load_p  77.6 / 77.9      0.3 %
   ===============  ===============  ========

outp loaded by lp_mode and the replica node
   The first drawing gave outn 50.3 fF against outp 52.8 fF (4.9 %). lp_mode, reaching out to M29 on the right, ran 11 um beside the outp trunk in ch2, and rep took the ch4 track next to outp where outp's trunk runs. lp_mode is now the last track of ch2, rep lies on the fold_n track beyond the fold trunks, and M28's gate faces M13 so that casc_bias reaches it with 1 um more trunk.

Narrow timer discharge against its gate contacts
   At 0.15 and 0.3 um width the kit's device generator leaves the source and drain metal1 of M72 under the minimum area (M1.d) and, at 0.15 um, 0.1 um from the gate pad (M1.b). M72 is 0.3 um wide, and the script adds metal1 under each contact, extended downwards only.

Vias of neighbouring tracks in one column
   A run riser and C2's drop to the timer track took columns 0.36 um apart and ended on neighbouring tracks, so their via3 pads sat 0.2 um apart in metal4 (M4.b). The column check keeps a vertical 0.45 um beyond its ends, less than the 0.6 um track pitch. The loop's risers and C2's drop use 0.65 um, and the rest of the cell keeps 0.45 um, because 0.65 um everywhere refuses the existing drawing. The replica loads in row 4 are placed after row 5 and move right until their drops find free columns.

Sampler layout
--------------

The sampler is drawn by ``layout/rx_sampler.tcl`` with the CTLE's row, channel, trunk and riser procedures, which now live in ``layout/procs.tcl`` (the CTLE's GDS is unchanged by the move). ``rx_trim_steer`` is a cell of its own, with its wells, taps and the bit and bitb wiring, placed four times beside the sink row, two on each side and the right pair mirrored. From the top, the rows hold the output NMOS and inverters, the output PMOS, the latch PMOS (sharing the n strip with the row above), the latch NMOS M4 and M5, both input pairs and the tail switch, the sense resistors with the four MIM caps, the trim's PMOS sources and the sinks with the steering cells. The main pair and the auxiliary pair share one row, common-centroid about the centre line (dummy, M24a, M3a, M2a, M25a, M25b, M2b, M3b, M24b, dummy), and every source sits on one tail strap over the tail switch. The cell is 157.2 by 162.3 um (25518 um2), with 494 fF of wiring. DRC, LVS, the antenna check and the balance check pass (``signoff run signoff/sampler.toml --only drc,lvs,pex``, ``make antenna balance``, 2026-12-23).

   ===============  ===============  ========
   pair             drawn (fF)       mismatch
   ===============  ===============  ========
   inp / inn        16.40 / 16.66    1.6 %
   intp / intn      26.37 / 26.23    0.5 %
   regp / regn      13.70 / 13.71    0.1 %
   auxp / auxn      61.38 / 61.60    0.4 %
   outp / outn      8.30 / 8.15      1.9 %
   ===============  ===============  ========

Only the first mask hint kept
   The first LVS run found one rppd of six. Magic keeps only the first rectangle of ``MASKHINTS_EXTBLOCK`` when the cell has no hint yet, so five resistors had no EXTBlock. The script sets the hint twice, and the GDS then holds all six rectangles.

Narrow keepers against their gate pads
   The 0.15 um keepers M21 and M23 left their drain metal1 0.03 um from the gate pad's metal1 (M1.b), because under 0.16 um the kit's generator moves the poly contact 0.035 um further out. The ``mos`` procedure now draws the gate pad at the moved contact for such widths, and the script adds metal1 under the keepers' contacts for the minimum area (M1.d).

Via1 split at the steering cells' taps
   The supply taps of the steering cells were first stacked from metal1 in the sampler over the Via1 that ties each cell's bar to its strip, and the two cells' cuts overlapped into shapes of no legal size (V1.a). The taps now start on the bar's metal2.

Device probes lost in the extracted sampler
   The sampler bench reads the trim's headroom from ``@n.xdut.xm27`` to ``xm37``, which Magic's extraction renumbers. ``tools/merge_fingers.py --names`` now names each merged transistor after the schematic device with the same nets and finger size, with the schematic's drain first, so that the probes read the same device the same way round. The CTLE's merged netlist takes its names the same way.

Latch nodes too heavy for the precharge devices
   The first drawing, with the output stage in the latch rows and all trunks 0.6 um apart, put 19.5 fF of wiring on regp, 46 fF on intp and 13 fF on outp. On the sampler's own bench (``benches/sampler_block.sp``, tt) the threshold at trim code 7 moved from the schematic's 3.17 mV to 9.91 mV, and 5 mV either side of it no longer flipped the latch. With all wiring capacitance removed the threshold was 4.15 mV and the sampler resolved in 175 ps, so the devices were not the cause. The same amounts added to the schematic as symmetric capacitance to ground slowed the resolve to 395 ps and left the threshold at 3.3 to 4.0 mV, while 1.3 fF from regp to outp and from regn to outn alone moved it to 6.0 mV: the outputs carry unequal loads (four flops on outp), so any coupling of the regeneration nodes to them is unequal too. The 1 um precharge devices do not restore the integrating and regeneration nodes within the 500 ps precharge, so each decision leaves the next one biased towards it.

   The output stage now has rows of its own above the latch, with its own channel, and its gates on regp and regn drop straight to the latch's channel. Rows are placed in mirrored pairs that move together, the risers of a pair take mirrored columns outside the pair row, the trunks lie 1 um apart and 1.8 um from the rows, and the main pair's drains drop from the far end of their bars, away from their own gates. Wiring fell to 13.7 fF on regp, 26.4 fF on intp and 8.3 fF on outp, the threshold at code 7 to 4.74 mV and the resolve time at tt to 335 ps on the sampler's own bench.

   At ss the drawn sampler still fails. On the lane's sampler bench it resolves in 517 ps at -40 C, and at 25 and 125 C 5 mV either side of the code 7 threshold does not flip it. On the sampler's own bench at ss, halving the extracted capacitance of regp and regn alone restored a resolve of 348 ps, while halving that of outp and outn, of winp and winn, or (on an earlier drawing) of intp and intn left the latch unflipped, so the regeneration nodes bind. Their 13.7 fF come from eight device terminals in five rows, joined through the latch's channel, and no arrangement tried here brought them near 7 fF. With the precharge devices M8 to M11 widened to 2 um on the extracted netlist the latch flipped again at ss (threshold 4.83 mV), but resolved in 494 ps. The layout cannot reach those node loads with devices of 1 to 2 um, so the sampler's latch and precharge devices need resizing for the drawn wiring, which is outside this layout (``signoff/pending``, sampler_drawn_ss).

Integrating caps beside the int nodes
   The integrating caps C1 and C2 first sat beside the sense resistors and were reached through a riser from ch2 and a trunk in ch3, where intp and intn ran beside auxp and inp. They now sit over ch2 between the vss straps of rows 2 and 3, each top plate taken sideways on TopMetal1 to a drop onto its own ch2 track and each bottom plate down to row 3's strap, and ch3 holds only inp, inn, auxp and auxn. In ch2 an empty track lies on either side of intp and of intn, and clk takes the first track. The cap columns were found by stepping their offset from the centre line, which moved the int nodes' balance between 2.2 and 5.7 %, and the first offset that passed is kept (3 um). DRC, LVS, the antenna check, the balance check and both layout faults pass (``signoff run signoff/sampler.toml --only drc,lvs,pex,faults``, ``make antenna balance``, 2026-12-23, 3935f1f). The cell is 25833 um2 with 483 fF of wiring.

   ===============  ===============  ===============  ========
   pair             first (fF)       caps moved (fF)  mismatch
   ===============  ===============  ===============  ========
   inp / inn        16.40 / 16.66    14.64 / 14.71    0.4 %
   intp / intn      26.37 / 26.23    18.63 / 18.22    2.2 %
   regp / regn      13.70 / 13.71    13.70 / 13.73    0.2 %
   auxp / auxn      61.38 / 61.60    59.91 / 59.30    1.0 %
   outp / outn      8.30 / 8.15      8.30 / 8.15      1.9 %
   ===============  ===============  ===============  ========

   The regeneration and output nodes are unchanged, and the sampler still fails at ss. On the sampler's own bench (``signoff run signoff/sampler.toml``, 2026-12-23, 3935f1f) the ss run found no resolve. On the lane's sampler bench at ss (``signoff sim`` of sampler, 2026-12-23, 3935f1f) the latch did not flip for 5 mV either side of its code 7 threshold at 125 C or at -40 C, where the first drawing resolved in 517 ps at -40 C, and the input capacitance read 33.1 fF in evaluation at 125 C. The runs at 25 C were not completed, and the CPU of these runs was not recorded. The tt and ff runs and the offset bench were not repeated on this drawing.

   With the precharge devices M8 to M11 widened from 1 to 2 um in both the schematic and the layout, the latch flipped again on the sampler's own bench at ss (threshold at code 7 6.01 mV) but resolved in 502.7 ps against 400 ps, in 20 CPU s (``signoff sim`` of sampler_block at ss, 2026-12-23). The change was not kept. The compact core that the regeneration nodes need, with the latch, precharge devices and input pairs placed against each other so that regp and regn no longer run through ch1 to the output stage's gates, was not drawn.

Runs before and after the drawn sampler
   The runs below were made with ``signoff sim`` at one corner each, one bench of each pair beside the other and other workers' runs on the machine, on 2026-12-23. Before is the configuration of commit 493fc91 with the schematic sampler, after is commit 958d96b with the merged extracted sampler (the figures of 7c35179 are the same). The schematic sampler holds 53 transistors, 4 MIM caps and 6 rppd. Magic's extraction gives 159 transistors (one a finger, with two dummies), the same passives and 269 capacitors, and ``make merged`` turns them into 53 transistors with m. CPU is the bench's own ngspice CPU of each run, and the total is the user time of the whole ``signoff sim``.

   ==================================  =============================  ============================
   sampler bench                       before                         after
   ==================================  =============================  ============================
   tt: step, min / max (mV)            5.05 / 5.23                    4.77 / 4.95
   tt -40 C: step, min / max (mV)      5.05 / 5.14                    4.67 / 4.86
   tt 125 C: step, min / max (mV)      5.05 / 5.23                    4.77 / 5.05
   tt: resolve, 25 / -40 / 125 C (ps)  207.8 / 219.5 / 200.8          331.7 / 342.0 / 337.4
   tt: trim range, kickback (mV)       38.51, 1.84                    36.49, 2.58
   tt: input capacitance (fF)          20.7                           35.7
   tt: CPU (s)                         75, 94, 83, 78 (330 in all)    102, 93, 96, 98 (391 in all)
   ss 125 C: step (mV), resolve (ps)   5.52, 301.8                    not measured
   ss -40 C: step (mV), resolve (ps)   5.42, 350.0                    4.86, 517.0
   ss 25 C: step (mV), resolve (ps)    5.52, 326.7                    not measured
   ss: CPU (s)                         101, 107, 88, 97 (393 in all)  104 at -40 C (399 in all)
   ff -40 C: step (mV), resolve (ps)   4.58, 146.9                    4.30, 242.7
   ff 125 C: step (mV), resolve (ps)   4.67, 145.1                    4.48, 245.4
   ff 25 C: step (mV), resolve (ps)    4.58, 143.2                    4.30, 238.7
   ff: CPU (s)                         91, 84, 84, 88 (348 in all)    92, 92, 85, 95 (365 in all)
   ==================================  =============================  ============================

   At ss, 25 and 125 C, the drawn sampler does not flip for 5 mV either side of its code 7 threshold, so the deck stops at its resolve measure and prints none of its figures (Latch nodes too heavy for the precharge devices, above). The wiring of the inputs adds 15 fF to each sampler input, which the CTLE now drives twice: its boost at code 3 between its input stage and the drawn samplers is 10.67 dB at ss and -40 C and 9.97 dB at ss and 125 C (``signoff run signoff/ctle.toml``, 54d0ff7), where the README gives 11.01 and 10.33 dB with the schematic samplers.

   The offset bench's nominal run at tt (``--samples 0``) gave a trim reach of 37.22 mV before and 33.47 mV after (least side and temperature, against at least 30), a smallest trim step of 5.00 and 4.71 mV and the same CTLE reach of 76.65 mV, in 56 and 64 CPU s (58 and 67 s for the whole ``signoff sim``). On the sampler's own bench (``signoff run signoff/sampler.toml``, 7c35179) the resolve time is 335 ps at tt and 247 ps at ff, with none at ss, in 20 CPU s a run. The lanes were not run.

   Every deck that holds a sampler reads the merged netlist: the cells of the sampler, offset, op, wake, clock_lane, delay_change and model runs above and of ctle_block in ``signoff/ctle.toml`` hold ``rx_sampler, extracted by the project`` or include ``build/merged/rx_sampler.spice`` (wake, clock_lane, delay_change and model were stopped once their cells were written). The lanes use the same netlist as the other command benches of the configuration and were not started. input_offset holds no sampler.

   Because the drawn sampler fails at ss, the configurations that were merged went back to the schematic sampler: every bench of ``signoff/snapwakerx.toml``, ``signoff/ctle.toml``'s ctle_block and the crossed sweep simulate ``rx_sampler`` and ``rx_trim_steer`` from their schematics, and only ``signoff/sampler.toml`` simulates the drawn cell (``signoff/pending``, ``sampler_drawn_ss``). The runs above are the only runs of those benches on the drawn sampler.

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
   With eight starved stages a side, every stage sits near mid-rail at the operating point, because the AC-coupled converter holds both its outputs at its own trip point. Gmin and source stepping then failed in the clock_delay bench at tt at 25 C and -40 C, in the clock lane alone and even with the flip-flops removed. The clock_delay bench sets ``rshunt=1e8``, which lets gmin stepping converge in 37 s and draws at most 12 nA from any node. Two of three mismatch samples of the clock_lane bench still failed with it, so that bench set ``rshunt=1e7`` (120 nA at most) until the fix below.

No operating point for mismatch sample 2 of the clock_lane bench
   Even with ``rshunt=1e7`` the clock_lane bench found no operating point for sample 2 at tt and ss. Dynamic and true gmin stepping and source stepping failed, and ngspice left every node at NaN. The bench now holds ``cmos_p`` at vdd and ``cmos_n`` at 0 V with ``.ic`` for the operating point only, so the delay line takes a defined state, and drops ``rshunt``. The operating point of sample 2 then converges by dynamic gmin stepping in about 10 CPU s, and the nodes are released at t = 0, at least 7.6 ns before the first clock edge at ``clk``. A ``.nodeset`` of the converter outputs and the 16 starved nodes also converged, but only by source stepping after both gmin methods had failed, in 89 CPU s.

   Without the shunts the held outputs left samples 4 and 6 at tt with no first time point, ngspice naming a pad diode of the clock lane (CI run of 2026-12-20), while the other 28 samples ran. A gmin of 1e-11 S did not help on sample 4. With ``rshunt=1e7`` as well as the held outputs both samples ran (tt samples 4 and 6, 2026-12-20), so the bench keeps both.

Slow offset tail after the clock starts
   The bench transmitter started the clock from the common mode with a full high phase, which puts a net differential charge of a quarter period at 0.4 V into the channel. The lossy channel releases it over tens of ns, so the mean differential at the pins was still 0.1 mV off at 36 ns, and the odd phase error of sample 1 at tt read 9.5 ps at 13 ns and 11.1 ps at 40 ns, against a settled 9.6 ps with the start below. The clock_lane bench now uses the transmitter's balanced start, whose first step from the common mode falls in the middle of the first high phase, and the mean differential at the pins settles within 0.02 mV by 10 ns. The lane and clock_delay benches still start the clock with a full high phase.

Settling of the odd phase error
   The error of every period was printed from runs of the clock_lane deck with the balanced start and ``.ic``, run to 25 to 60 ns (2026-12-20). The settled value is the last period's, and the settle is the first odd edge from which every later error stays within 0.5 ps of it.

   ========  ======  =======  ==========  =============  ===============
   corner    sample  solver   run length  settled value  within 0.5 ps
   ========  ======  =======  ==========  =============  ===============
   tt        1       KLU      60 ns       9.59 ps        from 11.13 ns
   tt        2       KLU      25 ns       3.22 ps        from 11.15 ns
   ss        2       KLU      30 ns       3.29 ps        from 13.16 ns
   ss        2       default  30 ns       3.79 ps        from 15.17 ns
   ff        1       KLU      25 ns       12.07 ps       from 15.62 ns
   ff        1       default  25 ns       12.07 ps       from 15.62 ns
   ff        2       KLU      40 ns       2.16 ps        not reached
   ========  ======  =======  ==========  =============  ===============

   The first odd edge reached ``clkb`` at 8.1 ns at tt, 7.6 ns at ff and 8.4 to 9.2 ns at ss. The two solvers settle 0.5 ps apart on ss sample 2, which is the numerical spread of this deck at ss.

   The bench settles for 15 ns and then runs three periods, which give two odd edges with an even edge either side (16.1 and 17.1 ns at tt). In ``signoff sim`` it gave 9.17 ps (tt, sample 1), 3.97 ps (ss, sample 2) and 12.21 ps (ff, sample 1), which lie 0.42, 0.18 and 0.14 ps from the settled values of the table (tt from the KLU run, whose errors agree with the default solver's to 0.01 ps at tt). A 12.5 ns settle gave 0.43 ps at ss and 0.61 ps at ff from them and was dropped. At ff the error of sample 2 rises from 1.5 ps at 11.6 ns to 3.5 ps at 19.6 ns and falls back to 2.2 ps at 38.6 ns, and the bench gives 2.80 ps. Probes of that run show the front end settled by 13 ns while the delay line's bias ``ib_delay`` rises from 431 mV at 7 ns to 443 mV at 37 ns. The likely cause is the switching of the starved stages, which couples into the gates of their 16 PMOS current sources, while the node recovers only through its own diode-connected device. This was not analysed further. A figure within 0.5 ps on that sample would need about 30 ns of simulation. The same edges of a 25 ns and a 15.5 ns run of ff sample 1 differed by 0.2 ps, so the time step alone moves an ff figure by that much.

Cost of a clock_lane sample (open)
   A sample of 18 ns costs 94 to 111 CPU s in ``signoff sim`` with two samples at once (tt, ss and ff, 2026-12-20), against 30 CPU s in the plan, so the line of the CPU budget is not met. In a pair of runs made at the same time on sample 1 at tt, the former deck (``rshunt``, 17 ns) took 96 CPU s, so the cost has not fallen. The former deck's figures had not settled, because of the offset tail above. The deck pays for the channel's flight time, because the whole lane is solved at every step of the transmitter's edges, and in one run the first 7 ns, before any clock edge reached ``clk``, cost 49 CPU s. The attempts that did not help are listed below.

   - KLU: in a pair of 15.5 ns runs on sample 1 at tt, 160 CPU s against 79 without it, with the same per-period errors to 0.01 ps. With a 12.5 ns settle in ``signoff sim`` at ss it gave 3.56 ps on sample 2 against 4.22 ps without it, and the two solvers settle 0.5 ps apart there. It is not used.
   - A 12.5 ns settle (15.5 ns a sample): 74 to 90 CPU s, but up to 0.61 ps from the settled value, as above.
   - No maximum step: the run of sample 1 at tt without the 20 ps limit had used 307 CPU s when it was stopped, unfinished.

lp_mode load dropped
   The first line switched 100 fF onto each starved node in lp_mode, a coarse delay of half a 1 Gb/s UI. With 32 settings the line spans 786 to 792 ps at tt and 598 ps at ff in lp_mode, and the sampling edge at setting 0 lies 790 to 799 ps after the mean CTLE crossing at tt, so the eye centre 1500 ps after the crossing is reached without it. The best 1 Gb/s setting came within 1.2 to 11.5 ps of the centre at tt (-40, 25 and 125 C) and 10.5 ps at ff (-40 C) in the clock_delay bench (2026-12-20). The load was dropped, and lp_mode stays on the cell's port list unconnected. The lp run at ss was not reached, because the 2 Gb/s run failed first.

Short clock phase at a coarse carry (open)
   A step from setting 15 to 16 removes seven fine units and coarse bit 0 near the start of the line and adds coarse bit 1 near its end. Each load changes when its own node falls, so one edge can pass the early stages with their loads already gone and the late stages before theirs arrive. In the clock_delay bench at tt (2026-12-20), which then stepped from 15 to 16 directly as the logic does, clkb held one phase for 333 ps at 125 C and 348 ps at 25 C against 500 ps (shortest_pulse_ps). Delaying the removal of upstream loads until the downstream loads have switched would bound the shortening to one fine step, and has not been built.

Lost clock edges at a coarse carry at ss (open)
   At ss the same carry loses clock edges. In a run of the clock_delay deck that holds setting 15 and then steps to 16 (ss, 125 C, 2026-12-20) the clock period grew to 1147 and 1357 ps after the step, and clk then had no rising edge for the last 1.4 ns of the run. In the full bench, which stepped in rising order, the gap reached 2531 ps at 125 C, and at -40 C clk also had no rising edge in the measured period of setting 16. Setting 16 held from the start runs clean at ss (periods within 1 ps of 1000 ps at 125 C and -40 C), so the retiming flop shared by stage 5 and the other side's stage 6 switches in time once the code is still, and the fault lies in the carry itself. The logic steps through 15 to 16 during training, so the line can drop a clk edge at ss while the delay search runs. The fix proposed for the short phase above applies here too.

   Stepping the taps in Gray order (0, 1, 3, 2) so that no step changed a fine and a coarse bit together did not help, because large removals of load fail too. In that bench run at ss (2026-12-20) the step from 31 to 23, which removes coarse bit 0, left a 2726 ps gap between clk rising edges at 125 C. The step from 15 to 8, which removes seven fine units, gave one period of 562 ps at 125 C and 700 ps at -40 C, and after the step from 23 to 16 at -40 C clk had no rising edge in the measured period of setting 16. Steps that only add load passed at both temperatures (7 to 15, 8 to 24, 24 to 31), and so did the single fine steps from 0 to 7. The clock_delay bench then measured in three runs, (0 to 7, 15, 31), (8, 24) and (16, 23), each of which started settled at its first setting and only added load. It now holds every setting static (see below), so the carry is left to a bench that changes the code.

Clock phases while the setting changes (open)
   The delay_change bench drives the clock lane from its pins through the channel, with both samplers, the demux and the slice wiring as loads, and steps the setting one change at a time from 0 to 31 and back to 0. The code comes from five stdcell flip-flops (sg13g2_dfrbpq_1) reset to setting 0, as the logic's setting register would hold it. Their update edge is a bench source through 100 ohm and a buffer, because clk_word would meet the line at one phase only. Each change is held for two periods and a seventh, so that successive changes meet the clock at seven phases in turn and each coarse boundary is crossed at two phases. The run is 12 periods of setting 0, 62 changes of 15/7 periods and 3 periods more (147.9 ns). A pulse is put down to the last change made at least one period before it ended, which can name the change after the true one when the effect arrives late.

   The line as built does not hold its clock phases while the setting changes. The least phases are given below with the change that gave them, from ``signoff sim`` of 2026-12-21 on this tree.

   ================  =================  =======================  =================
   Figure            tt                 ss                       ff
   ================  =================  =======================  =================
   clk_high_min_ps   427.76 (7 to 8)    194.02 (30 to 31), runt  435.42 (7 to 8)
   clk_low_min_ps    292.30 (16 to 15)  202.55 (24 to 23), runt  344.06 (16 to 15)
   clkb_high_min_ps  349.21 (16 to 15)  364.37 (26 to 27)        343.58 (16 to 15)
   clkb_low_min_ps   409.58 (16 to 15)  254.95 (16 to 15)        429.65 (7 to 8)
   word_phase_slips  0                  1 (15 to 16)             0
   runt_pulses       0                  4                        0
   cpu_s             973                940                      1090
   ================  =================  =======================  =================

   At tt both carries between 15 and 16 shorten a phase, the step down most (292.3 ps on clk low), and clk_word keeps its phase. At ss the step from 15 to 16 lost one clock period, so one word of clk_word lasted 9.15 ns, and four pulses fell short of their rail or under 200 ps, at the carries and at fine steps at high settings (a high pulse of clk that stopped at 0.80 V near the step from 30 to 31). The bench costs 940 to 1090 CPU s a corner, over the 900 CPU s it was meant to keep to, because the channel and the whole clock lane are solved for all 148 ns.

   Each load's flop takes the raw code and is clocked by its own stage, so one change reaches the stages at different edges. An edge that is in the line when the code changes passes the early stages with the new loads and the late stages with the old ones, and at the carry from 15 to 16 and back seven fine units and eight coarse units change in opposite directions. The runts at fine steps at ss likely come from a flop that takes the raw code just as its clock node moves and so switches its load late, which was not analysed further. The line needs the whole code to reach every stage with one clock edge, and the attempts below did not reach that.

Code carried down the line with one edge (attempt 1)
   A five-bit entry register was clocked on the rising edge of p1, half a period ahead of the first loads. The flops of every load that switch after one edge E (p1, n2, p3 and so on) took the code from it at stage 2 and carried the coarse bits to stages 4, 6 and 8 with that same edge, and the flops of the other side took each value from the matching flop half a period later. A mixed edge then sees half of the change at most, one fine unit at the carry. In a run of 14 alternating changes between 15 and 16 at seven phases (tt, 2026-12-21) the step up from 15 shortened one low phase of clk to 335 to 347 ps at every phase, and in ``signoff sim`` at ss (2026-12-21, 881 CPU s) the least phases were 264.61 ps (clk low) and 311.46 ps (clkb high) with one runt and no slipped word. A run of the single step from 15 to 16 showed the cause. The carry flop of stage 6, clocked by its loaded node, changed 151 ps after that node rose, and the flop of stage 8, clocked 234 ps after stage 6, missed it and took the code a period later.

Flip-flops clocked from the buffered stage outputs (attempt 2)
   The flops of attempt 1 were clocked from the outputs of the two inverters after each stage (``p2o`` and ``n2o`` and so on), whose edges are sharp, and stage 8 took coarse bit 1 from an unloaded carry flop of its own at stage 6. In the same run of 14 changes at tt the least low phase of clk was 370.8 ps and the least high phase of clkb 418.7 ps, again on every step up from 15. In a run of the single step from 15 to 16 the flop of stage 2 switched the loads of p1 479 ps after p1 fell (216 ps for stage 2 and 263 ps for the two inverters and the flop), just as p1 rose again. The loads of p1 and p3 therefore changed as the next edge passed, not before it. The whole bench's deck on this cell at ss (2026-12-21, 1028 CPU s) did worse than the line as built at the carry from 15 to 16, with a low pulse of clkb of 50.45 ps, two runts and one slipped word, and a least high phase of clkb of 256.66 ps.

Faster retiming flip-flop (attempt 3)
   On the cell of attempt 2, the master inverter and the slave pass gate of rx_retime_flop were made four times as wide, and its master pass gate and output inverter twice as wide. The least low phase of clk was 349.0 ps in the same run (tt, 2026-12-21). The flop changed 110 ps after its clock, but the two inverters that clock it took 136 ps from the crossing of p2, because they also drive the clock pins of eight flops. rx_clock_delay and rx_retime_flop were left as built, since none of the three attempts held 400 ps.

   A flop that serves the node of the stage before its own must switch within half a period of that node's fall, less the stage delay, which is about 250 ps at tt and less at ss, while a flop clocked by its own node needs the code carried one stage at a time, in about 110 ps at tt. The retiming therefore needs a clock-to-switch delay well under one stage delay, or latches that pass the code down the line while each stage is still ahead of the edge, and neither was built.

Slow settling after a tap step at ss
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

   The carry from 23 to 24 at 125 C (0.9 ps) fails delay_monotonic, but it is not trusted. After the steps from 8 to 24 and from 16 to 23 the loads take effect only in the third or fourth period, so setting 23 is read on the first edge after the jump and setting 24 on an edge still 8.6 ps (125 C) and 16.9 ps (-40 C) off a steady period. Holding the large steps longer, and checking the reading against one more period, has not been tried. With static codes the carry from 23 to 24 at ss and 125 C is 28.8 ps (cell run of 20 ns, 2026-12-20), so the 0.9 ps came from the step and not from the line. The static-code bench gave 27.94 ps as the smallest step at ss in the whole sign-off run of 2026-12-20, so delay_monotonic is met.

Stepped runs too costly to simulate
   The three stepped runs and the confirmation run cost 1350 to 1650 CPU s a bench run, and sampling_phases() ran the same stepped runs inside the lane and model benches at every corner. The clock_delay bench now holds every setting static. A cell run holds one rx_clock_delay for each measured setting (fine codes 0 to 7 at tap 0 and fine codes 0 and 7 of every tap at 2 Gb/s, the tap ends only at 1 Gb/s). Copy 0 hangs on a real pad, termination, input stage, limiter and converter driven at the pins. The other copies see the converter's output through unit voltage copies and draw a copy of the current through the bias pin of copy 0. The increment of every setting over setting 0 comes from that run. A channel run of both lanes at setting 0 gives the phase of setting 0 after the mean CTLE crossing, and each setting's phase is that phase plus its increment. A second channel run at the best setting confirms it, and ``compose_error_ps`` is the composed phase minus the confirmed one. Drift, skew and the shortest pulse now cover static settings only, and the code change is left to a delay-change bench.

   The figures below come from the clock_delay bench of 2026-12-20 with this code, through ``signoff sim`` at tt and ss and by running the bench on the same headers and netlists at ff.

   ==================================  ============  ============  ============  ============  ============  ============
   Figure                              tt, 25 C      tt, -40 C     tt, 125 C     ss, 125 C     ss, -40 C     ff, -40 C
   ==================================  ============  ============  ============  ============  ============  ============
   step_max_ps                         28.53         28.77         28.15         38.81         37.97         20.98
   range_ps                            176.86        178.08        173.48        243.63        245.48        134.79
   step_min_ps                         22.93         22.06         21.03         28.70         30.43         17.04
   centre_error_ps                     9.23          2.53          1.52          10.90         3.41          2.43
   compose_error_ps                    4.29          4.72          0.14          -2.08         -0.73         0.96
   lp_centre_error_ps                  3.42          0.14          14.15         0.48          4.03          5.69
   lp_compose_error_ps                 -4.61         -4.19         -3.95         0.96          0.60          -0.06
   cpu_s                               858           875           785           750           809           858
   ==================================  ============  ============  ============  ============  ============  ============

   At ff and 125 C the bench gave a step_max_ps of 20.07, a centre_error_ps of 3.78 and an lp_centre_error_ps of 9.67 for 1091 CPU s.

Cost of a delay cell copy (open)
   A copy of rx_clock_delay costs about 1.5 CPU s per simulated ns, a quarter of the whole channel run, because the cell holds 365 transistors with its 12 retiming flops. The cell run at 2 Gb/s, 14 copies for 9 ns, costs about 200 CPU s on its own, so the bench cannot reach 240 CPU s a run with both modes and a confirmation. It cost 785 to 875 CPU s at tt against 1350 to 1650 before, in runs made three or four at a time on a shared machine, which adds to the CPU time of each.

Slow drift of the loaded settings after the clock starts (open)
   In a cell run of 20 ns at tt (2026-12-20) the increment of setting 31 grew by 14 ps between 8.6 and 19.6 ns and was still growing by 0.8 ps a period, while settings 0 to 7 moved by at most 2.3 ps. At ss and 125 C setting 31 moved by 9.8 ps between 9.1 and 19.1 ns. Steps between neighbouring settings moved by at most 1.2 ps after 7 ns, so the cell runs are measured from 7 ns (2 Gb/s) and 8 ns (1 Gb/s) on. The phases of the high settings therefore read several ps early against a clock that has run for a long time, as in every bench that starts the clock at time zero. The cause has not been found. In a run with settings 0 and 31 only, the converter's coupled input settled with a time constant near 2 ns, and the bias node of the setting 31 copy moved by 8 mV between 2 and 9 ns.

Floating plates of the unselected delay loads (open)
   Each delay load is a cap_cmim from a starved node to an NMOS switch, and while the switch is off the capacitor's lower plate floats. The node's swing, coupled through the capacitor, raises the plate's mean level over the first periods, and the level then relaxes only through the bench's node shunts and the switch's leakage. In 40 ns runs of the clock_lane deck on ss sample 6 (2026-12-21) the plate of the unselected coarse bit 0 load of stage 3 averaged 237 mV at 15 ns and 284 mV at 39 ns. A start from other flop states, with the loads already off at t = 0, put it at 527 mV and 502 mV, and the plates of the unselected fine loads of stage 1 differed as much. From the first start the odd phase error stayed within 8.23 to 8.29 ps from 14 ns on, and from the second it fell from 9.43 ps at 17 ns to 9.08 ps at 39 ns. The clock_lane figures therefore depend on how the line starts (see CI run time). A switch that holds the plate at a rail while its load is off would remove the dependence, and has not been built. Whether the plates also cause the drift of setting 31 above was not checked.

Settling of the channel run
   In channel runs of 25 ns at 2 Gb/s and 32 ns at 1 Gb/s at setting 0 (tt at 25 C and ss at -40 C, 2026-12-20), the clock reached clk at 5.7 to 6.6 ns. The rising edge of clk came within 0.5 ps of its final phase from 11 ns on at 2 Gb/s and from 14 ns on at 1 Gb/s, apart from a wander of up to 2 ps with the data pattern at tt and 2 Gb/s. The channel runs settle for 11 and 14 ns and then measure 4 and 3 periods.

Mean crossing of a short run
   At the mid offset code the CTLE output crosses about 70 ps later on rising than on falling data at 2 Gb/s, so the mean of a few crossings depended on how many of each there were. Rising and falling crossings are now averaged on their own and the two means are averaged. Taken from the data's arrival (7.5 ns at 2 Gb/s, 10.5 ns at 1 Gb/s) to the end of the shorter runs, this crossing lies within 3.5 ps (2 Gb/s) and 0.4 ps (1 Gb/s) of the one over 25 and 32 ns.

KLU failed the cell run's operating point
   ``.option klu`` gave the same clock and crossing times as the default solver within 0.01 ps on the channel run at tt, and saved 15 % on the cell run, but the cell run's operating point failed under it at ss and -40 C with a singular matrix during gmin stepping. The default solver converges there, so the bench does not set KLU.

lp_mode at ss and -40 C with static codes
   The stepped runs lost every clock edge at setting 7 in lp_mode at ss and -40 C. With static codes every measured setting passes the clock there, and the best 1 Gb/s setting samples 4.03 ps from the eye centre (clock_delay bench, ss, -40 C, 2026-12-20). The lost edges came from the code change, which stays open above.

Fine step tracks the process corner (open)
   In the delay cell alone the fine step is 19.4 ps at ff and 37 ps at ss, a ratio of 1.9 that sharp stage inputs did not change, so the line cannot hold a step under 40 ps at ss and a range of 175 ps at ff together. In the clock_delay bench the fine range is 134.1 ps at ff (-40 C) and 240.9 ps at ss (125 C) with a largest step of 39.1 ps, so the step and range rows at ss are met only just. The cause has not been found. The mirror ratio and the cmim and supply corners account for about 1.1 of it.

Cell-run copies behind controlled sources
   The cell run fed 13 of its 14 copies of rx_clock_delay from the converter of copy 0 through unit-gain voltage sources, and gave each a current-controlled copy of the bias current of copy 0, so the step, range and monotonic rows were measured behind ideal elements. Each measured setting is now run as the clock lane (rx_clock_lane) from its own pins and transmitter legs, with its own rx_bias fed by its own 100 uA bench current, so the settings differ in their code alone. In a deck of all 14 lanes at ss and 125 C, started together with the former deck (2026-12-21), the increments over setting 0 moved as below.

   =======  ==============  ==============
   Setting  former (ps)     own lanes (ps)
   =======  ==============  ==============
   1        37.49           35.96
   4        147.05          145.09
   7        243.32          240.75
   8        272.39          272.94
   16       546.61          548.03
   24       817.29          819.97
   31       1059.86         1060.40
   =======  ==============  ==============

   The fine line at tap 0 lost 2.6 ps and each carry gained about 3 ps. The current copy gave every copy the bias current of setting 0, with its switching at the edges of setting 0, which likely accounts for most of the shift. This was not analysed further.

Operating point of the clock lanes in the cell run
   One deck of 14 clock lanes found no operating point at ss and -40 C (clock_delay bench, 2026-12-21). Dynamic and true gmin stepping and source stepping failed, and ngspice named node p7 of a delay line. Holding the converters' outputs with ``.ic``, as the clock_lane bench does, gave that deck an operating point after about 100 CPU s. The released line then passed its first clk edge at 6.0 ns in place of 2.2 ns (setting 0, ss, 125 C), so setting 0 had not settled by the 7 ns settle time. Its periods were 849 and 946 ps, and the bench gave a drift_ps of 53.55 and a centre_error_ps of 41.66 at ss and 125 C.

   The cell run is now one deck a setting, without ``.ic``. A deck costs 13 to 16 CPU s at ss and 125 C, against about 19 CPU s a lane in the deck of 14. At ss and -40 C the deck of setting 23 still failed its operating point, with ngspice naming a pad diode. A 1e7 ohm shunt made it converge, but moved the increment of setting 31 by 5.7 ps and the edge of setting 0 by 2.4 ps at ss and 125 C. A ``.nodeset`` of the converter's outputs (vdd and 0 V) converged in 23 CPU s with the first clk edge at 2.8 ns, and gave the same edges as no nodeset within 0.01 ps on settings 0 and 31 at ss and 125 C, so every deck sets it.

Channel run timed for one channel
   The channel runs averaged the CTLE crossings from a fixed 4.3 ns flight and settled for a fixed 11 or 14 ns, numbers that fit the nominal channel alone. The flight is now the sum of the delays of the channel model's lines (4.152 ns for the flex and the board), from which the ladder is also generated. The runs settle for 6.85 ns (2 Gb/s) and 9.85 ns (1 Gb/s) after the flight and stop four and three periods later, and the crossings are taken from 1 ns after the flight. A run fails when any crossing lies more than 0.1 UI from the mean of its own direction. On the nominal channel they lay within 0.03 UI at tt, ss (125 C and -40 C) and ff (2026-12-21). On this channel the runs are as long as before and hold the same crossings.

   The lane's PRBS7 from 0x7F opens with six zeros, so the first crossing comes 3.3 ns (2 Gb/s) and 6.4 ns (1 Gb/s) after the flight, and a run at 1 Gb/s must last 18.5 ns to hold two falling crossings. Leaving out the first four zeros, which only repeat the level of the operating point, brings every crossing two clock periods sooner, so the runs could measure two periods (13.0 and 18.0 ns in all). At ss and 125 C this moved the sampling phase by 0.75 ps (2 Gb/s) and 0.26 ps (1 Gb/s), and the 2 Gb/s run cost 80 CPU s against 99 (not started together). It has not been adopted, because it was not run at every corner.

Channel run of setting 0 at ss and -40 C not settled (open)
   At ss and -40 C the clock of setting 0 through the channel at 2 Gb/s skipped and shortened pulses until about 11.5 ns, so clkb had not settled in the measured periods. The run gave a drift_ps of 28.96, a skew_ps of 32.73 and a shortest pulse of 437.8 ps, while the run of the best setting (5) settled with a drift_ps of 1.77 (clock_delay bench, 2026-12-21). The even clock, whose phase places the whole line, read 71.46 ps over four periods and 71.36 ps over two with the leading zeros left out. None of these figures has a row. A longer settle at ss and -40 C has not been tried.

Segmented delay code
   The five delay pins (``delay0`` to ``delay2``, ``delay_coarse0`` and ``delay_coarse1``) are replaced by sixteen pins ``delay_therm0`` to ``delay_therm15`` (``benches/delay_code.py``). Bit 0 switches a single unit and bit j a pair of units. Setting s holds the single unit for odd s and pairs 1 to s // 2, so it loads exactly s units and a step of one setting removes at most two. Each side carries 31 units of 2.42 um cap_cmim: stage 1 the single unit and pair 1, and stage k (2 to 8) pairs 2k-2 and 2k-1, the two units of a pair on one NMOS switch and one node. No node carries more than four units. The ports of ``rx_clock_delay``, ``spice/rx_clock_lane.spice`` and ``spice/rx_slice.spice`` take the sixteen pins where the five stood. Both schematics are written by ``tools/gen_delay_cells.py``.

   A step from an odd setting moves the single unit on stage 1 and a pair further down the line, which switch at different edges, so one edge can see both or neither. That edge is then one unit away from both settings, where the former carry from 15 to 16 moved seven fine units against eight coarse ones.

Retiming in each node's own domain (first retimed form)
   Each unit group has its own ``rx_retime_flop``, clocked by its own node, which switches the group's NMOS as the node falls. Its data comes from a second ``rx_retime_flop`` on the same node and the same edge, which takes the code pin, so the switching flop sees a code that has been still for a whole period whatever the phase of the register. Every node therefore clocks four flops, 64 in all. The node's first inverter (now 4u/2u) is their clock, and a local inverter after it gives them the complement, so the second inverter of the signal path carries no flop.

   ``rx_retime_flop`` is a static flop of two transmission gates, each latch closed by two inverters and a gate (16 transistors). Its master and slave overlap by an inverter delay at each edge. The switching flop cannot race through it, because its data changes only a clock-to-output time after the common edge. A code that races through the synchronising flop as its node rises reaches the switching flop while that flop's master is open, and is taken at the next fall.

   The clock-to-switch time was measured in a hand-written deck, not kept in the tree, of the cell alone with rx_bias and the 100 uA bench current, driven at its inputs by ideal edges of 40 ps, at ss and 1.14 V (2026-12-22). Setting 31 was held, and bits 0, 8 and 15 (stages 1, 5 and 8) were dropped and restored three periods later, with the drop placed at eight points over one period. The 2 Gb/s points were run before the lp_mode diode took its final form, which is off at 2 Gb/s. The time runs from the node's falling crossing of vdd/2 to the last moment that the switch gate lies more than 10 % of vdd from its final level. The margins are taken to the node's next rising crossing and to the moment it leaves 10 % of vdd.

   ==============================================  ============  ============  ============  ============
   Figure                                          2 Gb/s 125 C  2 Gb/s -40 C  1 Gb/s 125 C  1 Gb/s -40 C
   ==============================================  ============  ============  ============  ============
   clock to switch, worst (ps)                     347.5         349.5         374.4         398.8
   margin to the node's rising crossing (ps)       106.5         99.0          493.4         469.9
   margin to the node leaving its rail (ps)        40            40            400           375
   highest node level while a gate moves (V)       0.054         0.017         0.103         0.051
   synchronising flop settled after its fall (ps)  337.5         356.0         650.8         378.4
   the same before the node's next fall (ps)       662.6         644.3         1367.5        1634.8
   CPU s of the eight runs                         421           456           788           867
   ==============================================  ============  ============  ============  ============

   The switching flop's time did not move with the phase of the code change (346.9 to 347.5 ps on pair 15 at 2 Gb/s and 125 C). The 650.8 ps of the synchronising flop at 1 Gb/s and 125 C is a change that met its clock edge and resolved late, still 1367 ps before the switching flop took it.

   This form met every change row at every corner, but with 64 static flops it cost about twice as much CPU in every deck that holds the line (CPU of the retimed line, below), and the odd clock phase at ss missed its row on ten seeds. It was replaced by the form that follows.

Code taken straight from the register (first forms)
   The first flop was a pair of clocked inverters with weak keepers (0.15u/2u), fed by the code pin. In the deck above at ss, 125 C and 2 Gb/s, with the code stepping from 0 to 31 and back, a pair switch gate of stage 4 rose at 5.6 ns and sat near 0.6 V for about 500 ps, and the worst switch settled 547 ps after its node fell, with the node back at 1.21 V. The master had been half written when its clock came, and the weak keepers, fighting a master loaded by the slave's 3u input, resolved it slowly.

   With clocked keepers in place of the weak ones, the same deck with bits 0, 8 and 15 stepped at twelve points gave 355 ps for a code that arrived early, but 457.6 ps where the code changed 33 ps after the node's crossing and before the flop's clock, leaving 61.7 ps to the node's rising crossing (2026-12-22). A code that changes near the sampling edge therefore moves the switch towards the node's next rise, and nearer the edge the resolve time has no bound. The synchronising flop of each group and side was added for that reason.

Synchronising flop not shared between the sides
   A synchronising flop on one side's node could feed the same bit on the other side's node, whose falling edge comes half a period later. Its output settled up to 356 ps after its own node fell at 2 Gb/s (table above), so the other side would see its data change about 144 ps before it samples, less the skew of up to two units between the sides during a change, and a late resolve would reach the switch. Each side keeps its own.

Flop clocks slowed by their own load
   With four flops on each node's two signal inverters (2u/1u), the clock edges at a node of stage 5 came 125 ps (first inverter) and 185 ps (second) after the node's crossing, and the switch settled 25 ps before the node's rising crossing (ss, 125 C, 2 Gb/s, one run of the deck above, 2026-12-22). The first inverter was widened to 4u/2u and the flops take their complement from an inverter of their own, which gave 86 to 106 ps.

Short clock phases at the highest settings at ss
   With 2.61 um units the line missed the change rows at ss (delay_change, ss, 2026-12-22, 534 CPU s): clk high 232.14 ps and clkb high 167.81 ps after the step from 30 to 31, one slipped word and three runts, while tt met every row. The same step alone from a settled setting 30 gave phases of 470 to 532 ps. In a run of the bench's changes 27 to 33 with the internal nodes saved, the phase steps grew along the line, to 409 and 609 ps after the step to 29, 286 and 728 ps after 30, and 78 and 802 ps after 31, and node p8 turned back half way through its rise. At these settings the loaded nodes took about 450 ps from rail to rail against a 500 ps half period, so an edge that came a unit early found the next node short of its rail and crossed early in turn. Three attempts were run on the whole bench at ss.

   =====================================================  ========  =======  =========  ========
   Attempt                                                clk high  clk low  clkb high  clkb low
   =====================================================  ========  =======  =========  ========
   2.61 um units, as first built                          232.14    448.53   167.81     403.88
   B: first inverter 2u/1u, flops on two local inverters  396.91    445.34   397.98     410.44
   A: 2.42 um units                                       411.23    449.62   409.06     428.89
   C: A and B together                                    430.15    447.65   411.54     427.05
   =====================================================  ========  =======  =========  ========

   A and C gave no slipped word and no runt. A was kept, because C needs 32 more transistors and puts one more inverter between the node and the switch. The final netlist gave the same figures at ss (511 CPU s), and 464.93, 458.99, 462.25 and 457.85 ps at tt and 475.52, 473.22, 472.06 and 471.92 ps at ff, with no slip and no runt (delay_change, 2026-12-22). The least phases at ss now come at steps that add or remove a pair below setting 31.

One synchronising and one switching flop a group (final form)
   Each of the 16 unit groups now has one synchronising ``rx_retime_flop`` and one ``rx_switch_flop``, shared by both sides of its stage, so the line holds 32 flops in place of 64 and 587 transistors in place of 1251 (203 of its own, 16 flops of 16 and 16 of 8). Both flops are clocked by the first inverters of the stage's two nodes, ck from one side and ckb from the other. The synchronising flop takes the code pin as its clocking node falls. ``rx_switch_flop`` is a dynamic master and slave of transmission gates with an inverter each and no keeper (8 transistors): its master is open while ck is low, that is while the other node is low, and its master node drives the other side's switch directly; its slave is open while ck is high, that is while the clocking node is low, and drives the clocking side's switch through its inverter. Each switch therefore moves only while its own node sits at the low rail, as in the first form, from a code that the synchronising flop has held since the edge before.

   The synchronising flop is shared here, which the first form avoided (above), because the master passes its output to the other side only while that side's node is low: a change that met its clock edge and resolved late reached the other side's switch at worst 790.7 ps after the clocking node fell, 211.9 ps before the clocking node's next fall and so before the other node rose (2 Gb/s, ss, 125 C).

   The clock-to-switch time was measured with the deck described under the first form, rewritten for the shared flops, not kept in the tree, at ss, 125 C and 1.14 V, setting 31 held and bits 0, 8 and 15 dropped and restored at eight points of a period (2026-12-22). At 2 Gb/s the worst switch settled 332.8 ps after its node fell, at least 89.9 ps before the node's next rising crossing (208 CPU s for eight runs). In lp_mode it settled at worst 412.9 ps after the fall, at least 504.5 ps before the rising crossing (345 CPU s). The same deck read the first form at 292.9 ps and 165.5 ps at 2 Gb/s. Its figure for the margin to the node leaving its rail read 5 ps in lp_mode for both forms, against 375 to 400 ps in the first form's own deck, was not resolved and is not given; the -40 C points were not run on this form. The delay_change bench, which holds the whole clock lane and every single change at seven phases, is the row that judges it (below).

   A dynamic node is refreshed every clock period. The clock lane runs whenever enable is high, so the line holds its code in every state of the slice; while enable is low the floating master or slave node of each switching flop can drift by leakage and draw crossing current in the inverter it drives, and the first clock period after enable rises restores it. That stopped-clock current was not simulated.

Code-dependent skew from the flops' clock pins
   With every shared flop clocked from the p side, the odd phase of the cell alone (ideal input edges, ss, 125 C, nominal models) moved with the setting: +5.89, +5.58, -1.80 and -10.01 ps at settings 0, 2, 16 and 31, against 0.02 to 0.38 ps on the first form (2026-12-22). The flops load ck and ckb unequally, and each switch's gate charge falls on the node that clocks it, by amounts that follow the code. Clocking stages 2, 3, 6 and 7 from the n side, so that the loads fall on both lines alike, gave 0.37 to 0.82 ps at the same four settings. Taking both switches from static flops gave 6.73 ps at setting 2 and swapping only stage 2 gave -7.97 ps, and neither was kept.

Clock converter's second inverter self-biased
   The odd clock phase at ss missed 25 ps on ten seeds with the first retimed form (Odd clock phase at ss on ten seeds, below). The converter's second inverter set the duty cycle with its own trip point, which mismatch moves, after a first one that biases itself at its own trip point. The second inverter is now AC-coupled through 100 fF and self-biased by 26 kohm rppd like the first, and a third inverter a side restores full swing, so the p path drives outn; the converter holds 12 MOS in place of 8. The clock_lane bench on the ten fixed seeds gave a worst odd phase of 18.29 ps at ss (sample 8), 15.81 ps at tt (sample 8) and 10.83 ps at ff (sample 4) on the final line (``signoff sim``, 2026-12-22, 408, 428 and 520 CPU s for ten samples), where the first retimed form with the former converter gave 27.39 ps at ss (below).

Two-period window with one edge
   lane_fast at tt failed in the last CI run of the first retimed form with "drift needs two edges" (the datasheet then found no errors figure). The cell runs measure two clock periods after the settle time, and at 2.5 Gb/s setting 22 put an edge 2 ps before the window's start, so the next two came at 7.798 ns and at 8.598 ns, 2 ps before the run ended, where the crossing was not resolved. Every ``clock_delay`` run now goes on for a quarter period past its measured periods, so a window of n periods holds at least n resolved edges of each direction at any phase, and the test of the window places edges 1 ps either side of its start. The tail costs 2 to 3 % of each run. lane_fast at tt then ran without errors over 268 bits (``signoff sim``, 2026-12-22, 464 CPU s).

lp_mode bias
   lp_mode switches a second diode, twice the first, into the line's PMOS mirror reference, so every stage current falls to a third, and the NMOS reference follows through its own mirror. The switch is a PMOS at the supply side of the second diode. A diode of the first one's size behind a PMOS at its drain, with 2.61 um units, spanned 1201 ps at tt, but the switch's gate drive was only the diode's own source level. With 2.42 um units a diode 1.2 times the first spanned 946 ps at ff and -40 C behind the drain switch and 900 ps behind the supply switch (clock_delay, 2026-12-22), because the stage delay grows less than the starving current falls. The delay rose 1.4 to 1.8 times for a current of 0.45. Twice the first gives the figures below.

lp_mode start at ss
   At ss and 125 C the cell run of setting 30 in lp_mode lost one clock pulse at 6.4 ns, while the line filled, and its first measured edge at 8.1 ns still lay about 50 ps late, so the bench printed an lp skew of 605.89 ps and a drift of 42.76 ps (clock_delay, 2026-12-22). The phases of the high lp settings therefore carry that error, and the best setting (18) was confirmed in its own channel run within 7.41 ps. A longer lp settle was not tried.

Composition of the segmented line
   ``clock_delay.py --every-setting`` runs all 32 settings in both modes as cell runs and compares them with the phases composed from each set of measured settings (2026-12-22, on the netlist of the first retimed form, 1449 CPU s at ss and 1435 at ff, and on the final line). The largest distance of a composed phase from the measured one is given below.

   ============================================  ===============  ===============  ===============  ===============
   Figure                                        ss, 125 C        ff, -40 C        ss, final line   ff, final line
   ============================================  ===============  ===============  ===============  ===============
   measured steps, 2 Gb/s (ps)                   26.43 to 36.68   15.71 to 18.10   24.55 to 34.95   14.69 to 16.89
   measured range and span, 2 Gb/s (ps)          223.25, 959.27   121.10, 524.46   209.37, 904.04   113.08, 494.37
   composed from the 12 cell settings (ps)       4.23             1.63             4.36             1.62
   composed from the 8 training settings (ps)    3.91             1.32             4.13             2.06
   measured steps, 1 Gb/s (ps)                   38.32 to 49.95   31.97 to 41.41   37.97 to 47.87   30.80 to 38.23
   measured span, 1 Gb/s (ps)                    1445.83          1093.01          1385.49          1071.33
   composed from the 8 lp_mode settings (ps)     5.57             6.53             7.59             6.16
   CPU s                                         1449             1435             715              655
   ============================================  ===============  ===============  ===============  ===============

   The first two columns are the first retimed form. The final line's columns were run the same way on its netlist (2026-12-22), before the quarter-period tail.

   The ff figures in lp_mode were taken from the same cell runs read with the settle of 8 ns, and those at ss with 10 ns. The steps that add the first pair of a stage and drop the single unit (3 to 4, 11 to 12, 19 to 20, 27 to 28) are the largest at ss, about 36.5 ps against 29 to 31 ps, because a node that carries no pair yet gains more from its first pair than from its second. The composition spreads them over the stage, so at ss and 125 C the bench's largest step reads 35.01 ps against 36.68 ps measured and its smallest 29.80 ps against 26.43 ps, both within the rows. A set of six lp_mode settings (0 to 3, 14, 30) gave 9.53 ps at ff and was replaced by the training set.

CPU of the retimed line
   ``rx_clock_delay`` holds 1251 transistors (227 of its own and 64 flops of 16) and 32 cap_cmim, against 371 transistors (179 and 12 flops) and 20 cap_cmim before. The same bench at the same corner was run on the former design and on this line, each pair started together on this machine (2026-12-22).

   =============================  ==========  ==========  ==========  ======================================================
   Bench                          former      first form  final line  Runs
   =============================  ==========  ==========  ==========  ======================================================
   delay_change, ss               287         534         464         first form: 2.61 um units, commit 4ddcd1c (511 final)
   delay_change, tt and ff                                462, 473    final line only
   clock_lane, tt, per sample     30, 37      56, 59      43          first form: samples 1 and 2; final: mean of ten
   clock_lane, ss and ff                                  41, 52      final line, mean of ten samples
   clock_delay, tt, 25 C          217         675         405         first form with lp_mode on six settings settled 8 ns
   lane, tt                       about 525   822         528         former: paired run beside the first form
   lane_fast, tt                  340                     464         former: CI run of 53474dc on this machine
   every-setting check, ss                    1449        715         ``clock_delay.py --every-setting``
   =============================  ==========  ==========  ==========  ======================================================

   The final line holds 587 transistors (203 of its own, 16 flops of 16 and 16 of 8) and 32 cap_cmim. Its runs were started eight at a time on this machine (2026-12-22), not in pairs with the former design, so their figures carry the load of a full machine; the CI run of the final commit gives every bench's CPU beside the former one (CI run time).

   The final bench at tt, with lp_mode on eight settings settled for 10 ns, took 639 CPU s. Each deck that holds the line costs about twice as much per simulated ns in its cell, and the clock_delay cell runs, which hold little else, three times. The lane, lane_lp, lane_fast and model benches, whose clock line runs the same cell decks, were not run.

Segmented line in the clock_delay bench
   The bench ran at every point of the centre rows on the first retimed form through ``signoff sim`` (2026-12-22, one point at a time with ``--at temp``).

   ====================  ========  ========  ========  ========  ========  ========  ========
   Figure                tt 25 C   tt -40 C  tt 125 C  ss 125 C  ss -40 C  ff -40 C  ff 125 C
   ====================  ========  ========  ========  ========  ========  ========  ========
   step_max_ps           23.34     23.16     23.65     35.01     32.86     17.81     17.41
   step_min_ps           20.73     21.30     21.52     29.80     29.24     15.48     15.57
   range_ps              158.56    159.47    158.60    223.25    216.86    121.10    119.12
   span_ps               688.50    690.66    689.33    960.87    949.75    525.28    517.77
   centre_error_ps       2.59      3.07      6.73      1.78      4.26      0.66      7.33
   best_setting          23        24        21        14        0         22        18
   lp_step_max_ps        43.87     47.92     41.06     49.95     56.43     38.46     34.29
   lp_span_ps            1256.74   1302.96   1206.30   1448.24   1583.14   1109.33   1045.57
   lp_centre_error_ps    9.07      17.81     19.22     8.21      7.09      13.11     10.29
   lp_best_setting       8         31        9         18        15        17        20
   cpu_s                 639       670       595       482       629       597       616
   ====================  ========  ========  ========  ========  ========  ========  ========

   Every step, range, monotonic and centre row is met. The 32 settings span more than a 2 Gb/s UI at every point (517.77 ps at ff and 125 C) and more than a 1 Gb/s UI in lp_mode (1045.57 ps there). At ss and -40 C the best setting at 2 Gb/s is 0, and at tt and -40 C the best lp_mode setting is 31, so those two points sit at an end of the line. The figures other than cpu_s of the reruns at tt and ss, whose reference settings had moved, were the same as those of the first runs within 0.05 ps at 2 Gb/s.

Final line in the clock_delay bench
   The bench ran at every point of the centre rows on the final line (one synchronising and one switching flop a unit group, self-biased converter) through ``signoff sim`` (2026-12-22, with ``--at temp`` for the points away from each corner's own temperature, before the quarter-period tail of every run and with the former reference settings, so each point took a second channel run in each mode where its best had moved).

   ====================  ========  ========  ========  ========  ========  ========  ========
   Figure                tt 25 C   tt -40 C  tt 125 C  ss 125 C  ss -40 C  ff -40 C  ff 125 C
   ====================  ========  ========  ========  ========  ========  ========  ========
   step_max_ps           22.15     21.83     22.05     32.39     30.96     16.52     16.58
   step_min_ps           19.85     20.39     19.90     27.77     28.07     15.10     14.81
   range_ps              148.26    149.63    148.96    209.37    206.13    113.08    112.41
   span_ps               647.89    651.97    649.40    906.23    902.10    495.99    490.22
   centre_error_ps       2.29      6.23      5.08      12.65     1.20      0.61      3.30
   best_setting          29        6         4         20        4         28        25
   lp_step_max_ps        41.48     43.44     38.88     47.87     53.00     39.62     34.13
   lp_span_ps            1216.53   1258.08   1159.39   1393.08   1534.99   1069.41   1016.12
   lp_centre_error_ps    15.93     8.56      11.70     10.88     8.79      10.05     3.10
   lp_best_setting       11        10        13        0         18        21        25
   cpu_s                 405       348       378       378       374       467       355
   ====================  ========  ========  ========  ========  ========  ========  ========

   Every step, range, monotonic and centre row is met; delay_range at ss keeps 9.37 ps of margin (223.25 ps on the first form). Without the first form's four flop clocks on each node the unit delays are about 6 % shorter, so at ff the 32 settings span 490 to 496 ps, up to 10 ps under a 2 Gb/s UI, where the first form spanned 518 to 525 ps; the best setting still lies within 3.3 ps of the eye centre there, and a passing run that touches an end of the line is margined again by the search. In lp_mode the span is at least 1016 ps, more than a 1 Gb/s UI at every point, and the lp best setting at ss and 125 C is 0, whose centre one UI later lies near setting 22. Larger units would widen the range and shorten the phases while the setting steps; they were not tried on this form. The reference settings were then set to these best settings. In the CI run of a9eb7f5, with those reference settings, every point kept its best setting and its figures except ss at 125 C, where the phases composed around setting 20 put the best at setting 2, a UI away, whose own channel run gave 17.68 ps with a compose error of 6.00 ps, where setting 20 had measured 12.65 ps above. The bench reports the composed best after its confirmation and not the better of its two channel runs, so sampling_centre at ss reads 17.68 ps.

Lanes on the final line
   The lanes ran on the final line through ``signoff sim`` (2026-12-22, before the reference settings of the clock_delay bench were updated, which the lanes do not use). Each trained on its corner's model and ran the transistor lane with the codes found.

   ===================  ========  ========  ========  ========  =========  ===========
   Figure               tt        ss        ss -40 C  ff -40 C  tt 1 Gb/s  tt 2.5 Gb/s
   ===================  ========  ========  ========  ========  =========  ===========
   errors, bits         0, 269    0, 273    0, 269    0, 274    0, 269     0, 268
   CTLE eye (mVppd)     176.08    170.26    243.88    158.96    154.32     142.41
   energy (pJ/bit)      7.772     6.913     6.821     9.186     10.546     6.538
   model error (%)      2.99      6.67      4.74      1.74      13.03      5.10
   sampling error (ps)  30.2      27.5      43.8      -3.3      48.5       29.7
   trained setting      6         20        22        26        12         11
   CPU s                528       482       477       534       798        464
   ===================  ========  ========  ========  ========  =========  ===========

   Every lane ran without errors. The sampling error is the trained edge against the transistor eye centre, late where positive. The first retimed form gave 16.8 ps at tt and 22.4 ps early at 1 Gb/s (setting 8).

lane_lp on the final line (attempts 1 and 2)
   At 1 Gb/s in lp_mode the lane at tt samples 48.5 ps late with setting 12, more than one lp_mode step (35.8 to 41.5 ps at tt), which the search's booking allows. The phase table that the model takes from the clock line at tt places setting 11 at 15.5 ps early and setting 12 at 24.4 ps late, and the logic ends on 12 as the centre of its passing run on the model, so the table alone would give 24.4 ps. The lane reads setting 12 about 24 ps later than the table does. The same two parts appear in every lane: the table places the trained setting 18.1, 7.2 and 21.9 ps late at tt, ss and ss -40 C and 16.8 ps late at 2.5 Gb/s, and the lanes read it 12.1, 20.3, 21.9 and 12.9 ps later still. Two parts of the gap were read from the waveforms of those runs. In the lane_lp run the clk edge after the mean CTLE crossing moved from 539.8 ps (20 to 30 ns) to 546.5 ps (50 to 100 ns) and held there, so the line was still settling after 20 ns, while the phase table is read from 10 to 18 ns (pending clock_delay_settle). The clock_delay channel run of setting 0 in the same bench, at mid offset codes, put the mean rising and falling CTLE crossings 59 ps apart, against 21 ps in the lane with its trained codes, and its mean crossing lay 5.6 ps from the lane's. At 2 Gb/s and tt the lane's edge held at 278.0 to 279.1 ps from 20 ns on against 268.1 ps in the table.

   A channel run of the clock_delay deck at setting 12 itself (lp_mode, tt, the lane_lp run's netlist, 2026-12-23) gave its even edge 525.81 ps after the mean crossing, against 524.4 ps composed in the table, so the composition holds and the gap lies between the two decks' moments of measurement. A cell run of setting 12 held for 60 ns, with the line's bias lines saved, showed the cause: once the line switches, its PMOS starving gate line (ib_delay) rises by 2.5 mV and its NMOS line (vbn) falls by 4.7 mV from their operating points, and the clk edge follows them with a time constant of about 7 ns, 658.5 ps at 8 ns, 669.9 ps at 12 ns, 680.8 ps at 20 ns and 686.3 ps from 48 ns on. At 2 Gb/s the same run moved from 956.1 ps at 8 ns to 960.6 ps at 40 ns (ib_delay +9 mV). The lp_mode table is read from 10 to 20 ns, where the edge still lies 6 to 22 ps short of where the lane, 315 ns long, holds it. Ideal capacitors of 2 and 5 pF from ib_delay to vdd and from vbn to ground (attempt 1, the same run) cut the first jump but slowed the approach (684.6 and 683.8 ps at 40 ns), and in runs of 150 ns the edge settled at 688.96 and 689.17 ps against 686.52 ps without them, so the shift is a DC effect of the switching on the bias lines and decoupling does not remove it. Attempt 2 read the lp_mode table on a settled line: with the cell runs and the channel run of lp_mode settled for 30 ns in place of 10 and 9.85 ns, lane_lp at tt (``signoff sim`` on a scratch tree, 2026-12-23) placed setting 11 at 1.4 ps and setting 12 at 42.9 ps late in its table, where they had read 15.5 ps early and 24.4 ps late, so the table now agrees with the lane's 48.5 ps within 5.6 ps, the gap of the mean crossings. The logic still ended on setting 12, and the lane gave the same 48.5 ps: the search keeps the centre of the run that passes with both trims moved by k steps, and on this model that run is centred about 40 ps after the mean crossing plus half a UI, which is where the lane's sampling error takes the eye centre. The transistor eye of the same lane is tallest 641.4 ps after the mean crossing, and at 2 Gb/s and tt 219.1 ps after it, so the eye is far from symmetric about that point at 1 Gb/s. The longer settle doubled the lane_lp run's clock-line stage (299 against 152 CPU s) and was not kept. Which centre the logic should hold, the crossing's or the margined run's was left open, and the bias was taken up next.

Stiff bias for the delay line (attempt 3)
   The shift of the starving lines is set by how hard their diodes hold them, so rx_bias now gives the line 200 uA in place of 50 uA, and the line's PMOS diode, its lp_mode diode, the copy into the NMOS reference and that reference are four times as wide, the lp_mode switch too. The stage currents are unchanged (operating points of rx_bias with the line, tt, both modes, 2026-12-23: the gate lines within 0.02 mV of the former ones), and the supply current of the two rises by 209 uA in lp_mode and 289 uA at 2 Gb/s. Before the lp_mode switch was widened with the diodes, it dropped enough to make the line 15 % faster in lp_mode, which the first run of this attempt showed as a step of 34 ps. The runs below are ``signoff sim`` at one corner each on the same scratch tree (2026-12-23).

   ==========================  ==================  ==================
   Figure                      50 uA line          200 uA line
   ==========================  ==================  ==================
   lane_lp tt, setting         12                  11
   its place in the table      24.4 ps late        3.9 ps late
   lane_lp sampling error      48.5 ps             5.8 ps
   lane_lp energy              10.546 pJ/bit       10.784 pJ/bit
   lane tt, setting            6                   6
   its place in the table      18.1 ps late        22.9 ps late
   lane sampling error         30.2 ps             30.2 ps
   lane energy                 7.772 pJ/bit        7.945 pJ/bit
   clock_delay ss, step        32.39 ps            32.92 ps
   clock_delay ss, range       209.4 ps            211.34 ps
   sampling_centre ss          17.68 ps            13.66 ps
   sampling_centre_lp ss       10.88 ps            7.03 ps
   ==========================  ==================  ==================

   The lane now reads its setting 1.9 ps from the table in lp_mode, against 24 ps before, and 7.3 ps at 2 Gb/s, against 12.1 ps, so lane_lp samples within one lp_mode step (42.0 ps there) of the eye centre. The 2 Gb/s lane at tt still samples 30.2 ps late, and its table shows why: its line spans 142 to 805 ps after the mean crossing, the eye is about 430 ps wide at the search's first margin, and so one eye is cut at setting 0 and the next at setting 31. Read on the noise-free model eye of that run, every passing run touches an end at all three of the search's margins, so the search falls back on the centre of a cut run (setting 6), while setting 5 lies 0.9 ps from the centre. The bias bench now loads the delay output with the line's own diode in place of a wider stand-in, and gives 196.5, 167.6 and 199.8 uA at tt, ss and ff, because at ss the diode holds the mirror's output near 0.3 V. The former line's diode ran at the same current density and was not run in the bias bench.

   The CI run of dd2c7d4 (clean clone, 2026-12-23) gave the same lane figures and, in the other lanes, 27.4 ps late at ss (setting 20, 15.7 ps late in the table), 14.2 ps late at ss and -40 C (setting 21, 5.3 ps), 19.0 ps early at ff and -40 C (setting 25, 30.6 ps early, where setting 26 lies 14.2 ps early) and 10.3 ps late at 2.5 Gb/s (setting 10, 3.9 ps), against 27.5, 43.8, 3.3 early and 29.7 ps on the line of 50 uA. At 2 Gb/s the lanes still read their settings 6 to 12 ps after the table. In the lane_lp waveform of the CI run of 471acf7 the clk edge after the mean crossing lies 3.1, 2.9 and 2.9 ps late from 16 to 56 ns, 56 to 116 ns and 116 to 315 ns, where on the line of 50 uA it moved by 6.7 ps after 20 ns, and at 2 Gb/s and tt it holds at 29.0 to 28.8 ps over the same windows. Every change_* row, step, range, monotonic and sampling_centre row stays met, and at ff the 32 settings now span 501.04 and 511.08 ps at 125 C and -40 C, over one UI. The reference settings of the clock_delay bench were taken from the CI run of 3b68242, where ten of the fourteen had moved.

   The change also moved the offset bench, which held the delay output on a 20 um stand-in diode. In the CI run of dd2c7d4 its nominal trim reach at ff fell from 34.53 to 32.37 mV (odd sampler at -40 C) and its worst trained residual at ff from 7.97 to 6.09 mV, and ``signoff sim`` at ff with rx_bias's three delay output devices back at their former size gave 34.53 mV again. The bias bench at ss gives the same trim currents to 0.01 nA on both, and each decision of the offset bench is a 1.03 ns transient from its operating point, so the shared reference node of rx_bias, which now carries four times the gate area of the delay output, is the likely path. It was not traced further. The offset bench now loads ib_delay with the line's own diode, as the bias bench does, and at ff it gives a reach of 32.34 mV (odd sampler at 25 C) and a worst residual of 7.97 mV again (CI run of 64ca567, 2026-12-23). The reach and the residuals thus moved by a trim code with small changes of the deck away from the sampler, through the loop's quantisation and the simulator's tolerance (Block benches, Offset bench decisions at the default reltol), and the 6.09 mV was not a gain in margin.

Odd clock phase at ss on ten seeds
   The clock_lane bench on ten mismatch seeds at ss gave a worst odd phase error of 27.39 ps (sample 7) against 25 ps, with two seeds over, and an offset sigma of 14.3 ps (``signoff sim``, 2026-12-22, 46 to 52 CPU s a sample). The former line, run on its own draw of the same ten seeds on the same day, gave 23.13 ps at worst and a sigma of 13.3 ps, so the retimed line moves the spread little and the row was already within 2 ps of its limit. Two seeds each at tt and ff gave 9.16 and 5.23 ps at worst. Larger starving sources or a line with fewer stages would cut the spread and were not tried.

   The final line with the self-biased converter meets the row at every corner (Clock converter's second inverter self-biased, above).

Sampler
-------

Trim steps not binary (varactor trim)
   The 7 to 8 step was 0.07 mV because the source-drain node of the weight-8 varactor bounced behind a minimum-size inverter. The trim inverters are scaled with their bit's weight, and the steps are even.

Hysteresis and slow output
   A NAND latch on the regeneration nodes loaded them differently depending on the held state, and a NOR latch rose through two gates (450 ps at ss). Equal buffers, direct output drivers and a weak long-channel keeper give 362 ps with no state-dependent load.

Threshold search not monotonic
   The threshold moves about 0.5 mV with the previous decisions of both samplers. The sampler bench holds the input 50 mV low until both have decided once.

Trim weak at ss and -40 C (varactor trim, replaced)
   At ss and -40 C the trim step fell to 3.45 mV, the reach to 25.7 mV and the resolve time rose to 426 ps, because the varactors left inversion earlier as the integrating node falls. A 6u tail and a 5u input pair (from 4u each) with 1.1u varactors bring the resolve time there to 383 to 388 ps, but the step stays at 3.47 mV. The trims below were each tried at ss and -40 C with codes 0, 7, 8 and 15 on the sampler bench's circuit (runs of 2026-12-20).

   .. list-table::
      :header-rows: 1

      * - trim
        - step at tt (mV)
        - step at ss, -40 C (mV)
        - resolve at ss, -40 C (ps)
      * - nmos varactors 0.85u, 4u core (first design)
        - 5.07
        - 3.45
        - 426
      * - cap_cmim of 1.14 um square behind pmos switches to vdd
        - 8.5
        - 8.5
        - 440
      * - nmos trim currents 0.15u/1u from the integrating nodes to the tail
        - 5.08
        - above 8.5
        - 460
      * - varactors 0.75u with trim currents 0.15u/2.5u, 6u and 5u core
        - 1.1
        - 4.65
        - 391
      * - varactors 1.35u or 1.5u, 7u to 8u tail
        - not run
        - 3.37, 3.08
        - 388, 367
      * - varactors 1.1u with pmos varactors beside them
        - 4.8
        - 2.27
        - 424

   The cap_cmim trim keeps its value, but its smallest unit (1.14 um square, about 2 fF) moved from one integrating node to the other shifts the threshold by 32 mV, where one code must shift it by 5 mV, so a linear trim would need a unit near a sixth of the kit's smallest. Its step column is the mean over 15 codes with the bits at equal weight, because a subcircuit multiplier does not scale cap_cmim. Trim currents hold their step but add about 60 % to the common-mode current at ss and -40 C, and the capacitance of long trim devices cancelled the varactors at tt. Wider varactors load the integrating nodes as fast as they add imbalance. The design kept 1.1u varactors on the 6u and 5u core, which met the resolve time on the bench of that time and left the step and reach open at ss below 125 C.

   .. list-table::
      :header-rows: 1

      * - corner and temperature
        - mean step (mV)
        - reach (mV)
        - resolve (ps)
      * - tt, -40 / 25 / 125 C
        - 4.92 / 5.33 / 6.13
        - 36.9 / 39.9 / 45.9
        - 274 / 257 / 249
      * - ss, -40 / 25 / 125 C
        - 3.47 / 3.75 / 4.38
        - 26.0 / 28.1 / 32.6
        - 388 / 360 / 336
      * - ff, -40 / 25 / 125 C
        - 6.20 / 6.67 / 7.47
        - 46.4 / 49.9 / 55.5
        - 201 / 193 / 194

   These come from the sampler bench's circuit with codes 0, 7, 8 and 15 only (runs of 2026-12-20), the reach being the smaller side and the resolve time the slower edge. Kickback stays between 1.1 and 2.3 mV. The sampler bench itself at ss gives a smallest step of 3.45 mV and 389 ps at -40 C, and 4.30 mV and 336 ps at 125 C (sampler bench, ss, 2026-12-20). The step of any varactor trim follows the integrating node's voltage, which moves with the corner, so the varactors were replaced by the auxiliary-pair trim below.

Auxiliary-pair trim
   The trim is an auxiliary pair on the integrating nodes, two of the main pair's 1 um fingers against its ten (gm ratio 0.2), sharing the clocked tail. A tail of its own would need a second clocked device and would not see the main pair's source voltage, while a shared tail gives both pairs the same source and, with equal gate common modes, the same current density, so that their gm ratio is the ratio of their widths. Each auxiliary gate sits on a 37.9 kohm rppd (R5, R6) returned to a node that senses the sampler's own input common mode through 80 kohm of rppd from each input (R1 to R4, two pieces a side). Four PMOS units of 0.31 uA, weighted 1, 2, 4 and 8 and mirrored 1:20 from the 6.25 uA that rx_bias sinks from the sampler, are each steered to one gate or the other by their trim bit (``rx_trim_steer``), and each gate has a fixed NMOS sink of half the full scale behind a cascode. The gates therefore move by plus and minus (c - 7.5) I R about the input common mode while their mean stays on it, and a code moves the threshold by 2 I R (24 mV at the gates) times the pairs' gm ratio, 5.05 to 5.23 mV at tt. A high bit steers its units to auxp, which lowers the threshold, so the code keeps the sign and the mid code of the varactor trim. The step is a width ratio times a current from the bench times an rppd, so it follows rppd (-11 to +12 % over the corners, +1.7 % at 125 C and -1.1 % at -40 C against 25 C) and, by a few percent, the input common mode. It was centred between ff at -40 C, where rppd is lowest, and ss at 125 C.

   The tail grew from 6 to 12 um and the main pair from 5 um in two fingers to 10 um in ten, and each integrating node carries 10 fF of cap_cmim (C1, C2), for the reasons below. The sampler's input capacitance rose from 4.7 fF in precharge and 8.5 fF in evaluation to 12.6 to 13.5 fF and 19.2 to 21.9 fF (sampler bench), and with both samplers on the CTLE the boost at code 3 fell by 0.2 dB (11.40 dB at -40 C and 10.64 dB at 125 C at ss, against 11.60 and 10.85 dB on the varactor sampler) and the DC gain at tt by 0.08 dB (``ctle_ac`` at tt and ss on both trees, 2026-12-22). The sense resistors' own capacitance, about 3.8 fF at each input from the nearer piece, is part of the kit's rppd model and so of every deck that holds the sampler, the lane's among them, and with both samplers their 160 kohm a sampler across the CTLE outputs takes 0.9 % off its DC gain. The idle current of the data lane is 0.065 uA at tt, 1.50 uA at ss and 0.034 uA at ff, and each trim output of rx_bias gives 6.27 to 6.42 uA (``bias``, 2026-12-22). The wake bench at tt still settles in 106 ns with either held offset code (2026-12-22).

   .. list-table:: Sampler bench on the present CTLE (``signoff sim`` of the sampler bench at each corner and temperature, 2026-12-22)
      :header-rows: 1

      * - corner and temperature
        - input CM (V)
        - trim current (uA)
        - smallest / largest step (mV)
        - reach (mV)
        - resolve (ps)
        - kickback (mV)
      * - tt, -40 C
        - 0.798
        - 6.38
        - 4.953 / 5.234
        - 38.18
        - 222.3
        - 2.10
      * - tt, 25 C
        - 0.796
        - 6.35
        - 5.047 / 5.234
        - 38.51
        - 210.7
        - 1.76
      * - tt, 125 C
        - 0.784
        - 6.33
        - 5.141 / 5.234
        - 39.02
        - 204.6
        - 1.80
      * - ss, -40 C
        - 0.708
        - 6.30
        - 5.422 / 5.891
        - 42.16
        - 386.2
        - 1.87
      * - ss, 25 C
        - 0.707
        - 6.28
        - 5.422 / 5.797
        - 42.16
        - 353.7
        - 2.24
      * - ss, 125 C
        - 0.698
        - 6.27
        - 5.516 / 5.797
        - 42.40
        - 322.5
        - 1.89
      * - ff, -40 C
        - 0.886
        - 6.42
        - 4.578 / 4.672
        - 34.90
        - 143.1
        - 2.30
      * - ff, 25 C
        - 0.883
        - 6.39
        - 4.578 / 4.766
        - 34.99
        - 140.3
        - 2.20
      * - ff, 125 C
        - 0.870
        - 6.36
        - 4.672 / 4.766
        - 35.41
        - 143.5
        - 1.85

   The CTLE's common-mode loop, built since, holds its output within 0.80 to 0.85 V. Before it was merged, the sampler bench was run at those levels by setting SIGNOFF_INPUT_CM on the same headers and netlists (plain runs of ``benches/sampler.py``, 2026-12-22). The headroom is the least drain-source voltage over saturation voltage of the trim's sources, sinks and cascodes at codes 0 and 15 (``dac_margin_mv``).

   .. list-table:: Sampler bench at a forced input common mode (2026-12-22)
      :header-rows: 1

      * - corner, temperature, input CM
        - smallest / largest step (mV)
        - reach (mV)
        - resolve (ps)
        - headroom (mV)
      * - ss, -40 C, 0.80 V
        - 5.422 / 5.609
        - 41.60
        - 351.6
        - 126.6
      * - ss, -40 C, 0.85 V
        - 5.422 / 5.609
        - 41.13
        - 350.1
        - 81.6
      * - ss, 125 C, 0.80 V
        - 5.516 / 5.703
        - 42.02
        - 303.4
        - 67.5
      * - ss, 125 C, 0.85 V
        - 5.422 / 5.609
        - 41.46
        - 301.1
        - 22.4
      * - ff, 125 C, 0.80 V
        - 4.578 / 4.766
        - 35.27
        - 146.5
        - 18.7
      * - ff, 125 C, 0.85 V
        - 4.672 / 4.766
        - 35.41
        - 144.2
        - 20.3

   Every step of every run lies within 4.578 and 5.891 mV. The least headroom at ss and 1.14 V is 22 mV, on the weight-8 PMOS unit at 125 C and 0.85 V, where its source-drain voltage is 0.19 V against a saturation voltage of 0.16 V (DC runs of the sampler netlist at ss, codes 0 and 15, -40, 25 and 125 C, 0.80 and 0.85 V, 2026-12-22). On the offset bench (``signoff sim``, 2026-12-22) the trim reach is 37.16 mV at tt, 40.72 mV at ss and 32.63 mV at ff (nominal run only at ff), offset_trimmed is 6.094 mV at tt (sample 10) and at ss (sample 8), and offset_frozen is 7.969 mV at tt (sample 3) and 9.844 mV at ss (sample 4), with no cal_fail. The lane at tt trained CTLE code 15 and both trims to 8 and received 275 bits with no error, a 176.65 mVppd CTLE eye (180.8 mVppd in the CI run of 09c162f) and 7.598 pJ/bit (``signoff sim``, 2026-12-22). The lane at ss and ff and the offset bench at ff with samples were not run.

With the common-mode loop
   In the CI run of 8f7ab39, the first with both the loop and the auxiliary-pair trim (2026-12-22), the sampler bench took the CTLE's common mode of 0.817 to 0.830 V and gave smallest steps of 5.05 mV at tt (-40, 25 and 125 C), 5.42 to 5.52 mV at ss and 4.58 to 4.67 mV at ff, largest steps of 4.67 to 5.61 mV, and resolve times of 208 ps (tt), 302 ps (ss), 147 ps (ff), 219 ps (tt, -40 C) and 350 ps (ss, -40 C). The offset bench gave trim_range 37.20, 38.85 and 34.53 mV at tt, ss and ff, and over ten samples offset_trimmed 7.03 mV at tt and 7.97 mV at ff, and offset_frozen 8.91 and 7.97 mV. At ss it stopped on sample 3 (Block benches, Offset bench stopped on flips that disagree).

offset_trimmed margin
   offset_trimmed at ff was 7.97 mV against 8 in the CI run of 64ca567, where the budget keeps 2 mV of margin. The residual is the trim quantisation plus the input stage's offset, which calibration does not see. The loop already keeps, of its last two codes, the one whose count of ones lies nearer half, but the model that the logic trained on placed each trim threshold half a code below its flip and decided with 0.3 mV of noise, so both counts saturated and the loop kept whichever code it reached second. The quantisation was then a whole step, 4.58 to 4.77 mV at ff, and the input stage adds up to three sigma of 1.08 to 1.29 mV. The offset bench now measures each trim threshold to a fraction of a step and gives the model 1 mV of decision noise (Block benches, Trim thresholds at a fraction of a step), and its decisions run at a reltol of 1e-4 (Block benches, Offset bench decisions at the default reltol). The 4-bit trim, its devices and its reach are unchanged. Rows offset_trimmed_margin and offset_frozen_margin hold the two residuals 2 mV inside their limits, at 6 and 13 mV.

   .. list-table:: Worst of the ten seeds (mV, sample in brackets), offset bench through ``signoff sim`` with ten samples, 2026-12-23 unless named
      :header-rows: 1

      * - bench
        - offset_trimmed tt
        - offset_trimmed ss
        - offset_trimmed ff
        - offset_frozen tt
        - offset_frozen ss
        - offset_frozen ff
      * - before, CI run of 64ca567 (2026-12-23)
        - 7.03
        - 7.03
        - 7.97
        - 8.91
        - 7.97
        - 7.97
      * - before, 493fc91
        - 7.03 (10)
        - 7.03 (5)
        - 7.97 (10)
        - 8.91 (2)
        - 7.97 (2)
        - 7.97 (9)
      * - 493fc91 with reltol 1e-4 in a copy of the tree, ff only
        -
        -
        - 6.09 (1, 3, 4, 8)
        -
        -
        - 8.91 (1)
      * - trim pairs and 1 mV of noise at reltol 1e-4, e340dab
        - 4.22 (1, 5)
        - 4.22 (4, 9)
        - 5.16 (4)
        - 5.16 (1, 7, 9)
        - 7.03 (1)
        - 7.03 (4)

   Every corner now keeps more than 2 mV under 8 and 13 mV. The residuals lie on the 0.94 mV grid of the burst-state search, so each figure stands for a band of that width. At the default reltol the same loop gave 7.97 mV at ff and at 1e-4 it gave 6.09 mV, so of the 2.81 mV gained at ff 1.88 mV comes from the simulator's tolerance and 0.94 mV, one grid step, from the loop. On the ten ff samples the trained codes of 11 of the 20 trainings moved the CTLE code by one or two from the code at which the pairs were measured, and in 8 of 40 trim searches the model gave the farther code a chance over one half (Block benches). The input stage was not changed.

Source and sink currents apart
   The gates' common mode moves from the input's by the trim's net current times half the gate resistor plus half the sense resistor, and the step moves by 0.6 % per mV of that gap (ss, -40 C, 0.80 V, an ideal DAC current, 5.574 mV against 5.908 mV with the gates 10 mV high, 2026-12-22), more than the 0.4 % of the plan. With both polarities steered and every mirror a plain long device, the NMOS sinks carried 5 to 11 % more than the PMOS units, because output conductance falls little with length in sg13_lv, and the gap reached -15 to -32 mV at ss. Self-cascoded mirrors gave -7 to -17 mV, and a replica leg whose drain a follower sets gave -2 to +2 mV except -8.7 mV at 125 C and 0.85 V, where the PMOS units left saturation. A servo amplifier on the gates' midpoint with a correction current left 30 to 50 mV, because the trim network has only the devices' output conductance as its common-mode load, and the loop gain to make up for it has no phase margin without a picofarad of compensation. The trim now steers only the PMOS units and gives each gate a fixed NMOS sink behind a cascode, whose bias is a stacked diode under a PMOS copy, so that the copy's drain sits near the gates' level and every sink half sits at the diode's drain voltage. The sinks are 11/6 of the copy, 2.2 % under half the full scale, for the current that the PMOS units lose to their lower drain voltage. The gap is then -3.1 to +3.2 mV at 0.80 and 0.85 V and -6.1 to +7.3 mV from 0.70 to 0.88 V over every corner and temperature (DC runs, 2026-12-22).

Uneven steps from the steered sources
   The steered units add their drain capacitance to whichever gate they feed, up to 16 um of PMOS drain on one gate at the end codes, and the clocked tail kicks both gates every cycle. With under 1 fF on the gates the 7 to 8 step was 2.5 mV (ss, -40 C, 0.80 V), and with 40 fF 4.8 mV against 5.4 mV around it. 150 fF of cap_cmim on each gate (C3, C4) holds every step at 0.80 V within 3 % of its neighbours, and its time constant with the gate resistor is about 6 ns.

Threshold memory without the varactors
   The varactors had loaded the integrating nodes, and without them those nodes fell to ground within 80 ps, before the regeneration nodes had split. The threshold then moved by 2.9 mV either way with the previous decision (tt, 25 C, input held 50 mV either side before the measured decision), of which about 1.2 mV came through the output drivers' gate-drain capacitance and 1.3 mV from the other sampler's precharge, which kicks the shared input at the start of this sampler's evaluation. 10 fF of cap_cmim on each integrating node brings the memory to 0.02 to 0.6 mV at ss, tt and ff (2026-12-22).

Late resolve at the lane's conditions
   With the lane's 10 fF on its output the varactor sampler at ss and -40 C resolved 5 mV in 414.6 ps at 0.80 V, against 389 ps with the capture flops alone, and at the CTLE's 0.70 V it would have been later still. A 12 um tail and a 10 um pair give 386.2 ps on the present CTLE's 0.708 V and 350 to 352 ps at 0.80 and 0.85 V. An 8 um pair and a 10 um tail gave 423 ps at 0.70 V, and a 12 um pair with a 14 um tail 377 ps for more input capacitance. Larger regeneration devices and smaller output drivers were slower.

Trim current from narrow devices
   rx_bias first gave each sampler a fifth of its 25 uA unit from narrow devices (6.4 um over 0.8 um), which delivered 4.12 to 4.94 uA over the corners and temperatures instead of 5 uA. The output is now a quarter unit of like devices, one finger of the unit's upper half over four of its lower halves in series, and delivers 6.27 to 6.42 uA (bias bench and DC runs, 2026-12-22).

Trim settling after a wake
   After data_bias_en rises the trim's gates reach a tenth of a step of their final differential, and their common mode 1 mV of its final value, in 184 ns at tt, 210 ns at ss and -40 C, 207 ns at ss and 125 C and 157 ns at ff (transient of rx_bias and both samplers at codes 0 and 15, 0.80 V input, 2026-12-22). That is within the 256 ns settle wait, but over the 128 ns that the wake bench allowed the CTLE, which it did not include. The PMOS bias line of the trim holds 39 units of 4 um2 and charges from 6.25 uA.

   The wake bench now holds the even trim at code 0 and the odd trim at code 15, where each pair of gates carries 7.5 steps, and settle_ns is the later of the CTLE output and both trims. A trim is settled from the last time point at which auxp - auxn lies more than a tenth of a step from its mean over the last 20 ns, and a step is that mean over the code's distance from mid scale (21.6 mV at the gates at ff, 23.7 mV at tt, 26.2 mV at ss). With the trim in, wake_settle is met at every corner, with the figure set by the CTLE except at tt.

   .. list-table:: Wake bench with the trim (``signoff sim`` of the wake bench at each corner, offset codes 0 and 31, 2026-12-23)
      :header-rows: 1

      * - corner and temperature
        - CTLE (ns)
        - even trim (ns)
        - odd trim (ns)
        - settle_ns (ns)
        - gap (ns)
        - settle wait over settle_ns
      * - tt, 25 C
        - 107, 107
        - 109.7, 109.8
        - 109.4, 109.4
        - 109.7, 109.8
        - 170, 170
        - 2.33
      * - ss, 125 C
        - 105, 104
        - 77.5, 77.6
        - 77.5, 77.6
        - 105, 104
        - 172, 172
        - 2.44
      * - ss, -40 C
        - 106, 106
        - 79.9, 80.1
        - 79.9, 80.1
        - 106, 106
        - 189, 189
        - 2.42
      * - ff, -40 C
        - 108, 108
        - 107.1, 107.0
        - 107.3, 107.2
        - 108, 108
        - 153, 153
        - 2.37

   No wake row runs ss at -40 C, and that run was made with ``--at temp=-40``. The bias line itself comes within 10 mV of its final level 36 to 43 ns after the wake and within 1 mV after 77 to 85 ns (the same deck at offset code 0 with the line saved, at each corner). The differential waits mostly for the sampler's own sink bias (nbias), which its 4-unit copy of the line charges with 1.25 uA and which comes within 10 mV after 58 to 71 ns. Until the sinks conduct, the 15 units steered to one gate lift it towards vdd and leave saturation, so the differential stays small.

   The gates' common mode is not in settle_ns. It follows the CTLE output's through the sampler's sense network, about 59 kohm to 300 fF (18 ns), once the CTLE output has fallen some 380 mV from its idle level (28 to 50 ns after the wake at tt), and while the sinks are still off it stands 250 to 315 mV above it. The step moves by about 0.6 % a mV of that gap (Source and sink currents apart), so within 2 mV a full-scale code's threshold is within a tenth of a step. The bench prints the time at which the gap of both samplers stays within 2 mV of its final value (trim_gap_settle_ns, the table's gap column), and on that criterion the 256 ns settle wait keeps a factor of 1.35 at ss and -40 C and 1.67 at ff rather than two (``signoff/pending``, sampler_trim_gap).

   A start-up in rx_bias was tried and not kept. It sank one more unit (25 uA) from each trim line while a 150 fF cap_cmim discharged from vdd through a quarter unit after data_on rose, for about 15 ns. It brought nbias to its final level about 20 ns after the wake at tt, where it took about 65 ns without it, and moved the even trim from 109.7 to 91.3 ns at tt but from 79.9 to 84.3 ns at ss and -40 C, because the line then returns from below its final level. The gap came to 137 ns at tt and 149 ns at ss and -40 C against 168 and 187 ns without it. With a 73 fF timer (about 7 ns) the trims took 97.7 and 86.5 ns and the gap 150 and 166 ns (the wake deck at codes 0 and 15 and offset code 0 with the gates saved, on the rx_bias netlist with the start-up added, 2026-12-23). wake_settle is met without it, and with it the CTLE would set the figure at every corner. Through the bias line alone the gap is unlikely to settle much sooner than about 140 ns, because the gates lag the CTLE output's fall by the sense network. rx_bias is therefore unchanged, and on it the bias bench at tt gives data_idle 0.066 uA and bias_off 4.42 ns, and the offset bench's nominal run at tt a trim reach of 37.22 mV with steps of 5.00 to 5.17 mV (``signoff sim``, 2026-12-23, 32 and 60 CPU s). Keeping the trim biased in idle instead would draw about 24 uA from the data lane's supply (each sampler's diode 6.25 uA, its sink copy 1.25 uA and 4.69 uA through its sources and sinks), against the 5 uA of data_idle, and the specification turns the bias off in idle.

   The deck's CPU is unchanged by the added measurement: the former and the present deck at tt with offset code 0, started together, took 66.1 and 63.1 CPU s. Through ``signoff sim`` the two runs of a corner took 117.4, 121.6 and 118.7 CPU s at tt, ss and ff before and 134.9, 137.6 and 124.6 s after, on a machine shared with other runs, and 133.3 s at ss and -40 C.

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

Model package shadowed in the simulator
   With ``benches/`` ahead of the project's root on the path that the cocotb runner hands to Icarus, the model bench's script ``benches/model.py`` was imported in place of the ``model`` package, and every training run in the full test suite stopped on a circular import. The script is now ``benches/model_bench.py``.

Lane trained without a settle time
   The first trained lane skipped the wake deck to save its 131 CPU seconds, but the bit-level model refuses parameters without a settle time, so training failed after the clock line's run. The lane then ran the wake deck of its own corner, as the model bench did. It now trains with a settle time of zero, because the logic reads nothing before its settle wait (see CI run time).

Trained setting late at tt (open)
   With the codes that the logic trained on the tt model, the lane's sampling edge fell 42 ps after the eye centre (lane run through ``signoff sim`` at tt, 2026-12-20), against 4 ps early at ss and 22 ps early at ff, while the clock_delay bench's best setting at tt lies 4.7 ps from the centre. The search keeps the centre of the longest passing run of the model eye, which at tt is wider than the span it has to place, and the lane had no errors. Why the model's window centre and the transistor eye centre differ by 42 ps at tt was not investigated. In the CI runs of ec656ce and 09c162f (2026-12-21) the logic trained setting 7 and then setting 8 at tt, and the lane sampled 10.8 and 40.8 ps late with no errors. Between the two the transmitter's sources changed (CI run time, Transmitter without breakpoints), and the clock_delay bench's phases of settings 6 to 9 at tt moved by 0.09 to 1.61 ps, so the search's choice at tt sits near the boundary between two settings.

Clock path measured at the wrong rate for 2.5 Gb/s
   The clock_delay bench took its rate from the mode (1 Gb/s in lp_mode, 2 Gb/s otherwise), so a lane at 2.5 Gb/s would have trained on the phases of a 1 GHz clock wrapped in a 500 ps UI. The bench now takes the lane's bit rate, and the 2.5 Gb/s lane measures its clock path at 1.25 GHz.

Settle and latency window fixed in bits
   The 32 settle bits and the 0 to 31 bit latency and lag windows were sized at 2 Gb/s, where they span 16 ns. At 1 Gb/s they would have doubled the settling time in the run, and at 2.5 Gb/s the settling would have ended 3 ns early. The settle is now 16 ns and the window 8 ns of flight plus 16 bits of pipeline at every rate, which gives 16, 32 and 40 settle bits and windows of 24, 32 and 36 bits at 1, 2 and 2.5 Gb/s. Short decks at tt with mid codes (67 bits at 1 Gb/s in lp_mode, 103 bits at 2.5 Gb/s, 2026-12-21) found latencies of 9 and 17 bits.

1 Gb/s lane samples 199 ps early (open)
   In lp_mode at tt the 32 delay settings span 782 ps against the 1000 ps UI, from 236 ps after one eye centre to 18 ps after the next. The model's longest passing run therefore ends at setting 31, the search keeps its centre (setting 22, coarse 2 and fine 6), and the transistor lane sampled 198.9 ps before the eye centre with no errors over 269 bits (lane_lp through ``signoff sim`` at tt, 2026-12-21). The clock_delay bench's best setting at tt lies 3.8 ps from the centre, so the loss was in the search. The search now rejects a run that touches an end, and lane_lp samples 5.8 ps late on the segmented line (Clock path, Stiff bias for the delay line).

Late sampler outputs at ss and -40 C
   The lane at ss and -40 C had 22 errors in 269 bits, against none at ss and 125 C in the CI run of 09c162f (rows prbs_ss_cold and prbs_ss_cold_bits, lane bench through ``signoff sim`` at ss with ``--at temp=-40``, 2026-12-22). The block runs, the clock line and the transistor deck ran at -40 C from the run's header, and the logic trained on that model at -40 C: boost 0, ctle_offset 15, trim_even 8, trim_odd 9, delay_coarse 2 and delay 4 (setting 20), cal_fail 0. The run gave a CTLE eye of 255.98 mVppd against the model's 272.69 (6.53 %), a sampling edge 32.3 ps after the eye centre, 6.858 pJ/bit and a latency of 15 bits, and it cost 508 CPU s (block runs 20, clock line 113, training 2, transistor lane 370).

   Every error is a one read as a zero, and each lies between a zero on the same sampler (two bits earlier) and a zero in the next bit. 22 of the 32 such ones failed, and none of the other 237 bits. The same deck was run again in ngspice with the samplers' internal nodes saved, and gave the same 22 errors in 360 CPU s. Its CTLE output sat at 0.700 to 0.712 V common mode and averaged -9.3 mV differential, and the sign of both samplers' regeneration nodes at the end of every clock phase was right. Where the next bit is the complement, the CTLE output falls through zero while the latch is still integrating. The regeneration nodes then split by half the supply after a median of 404 to 439 ps, and 18 of the 306 decisions did not within the 500 ps clock phase, against about 290 ps (at most 310 ps) where the next bit is the same. The demultiplexer captures each sampler on a clock divided from the other sampler's clock, about 540 ps after the sampler's edge as judged by the outputs that were and were not captured. On the 22 errors the output rose 541 to 782 ps after the clock edge, or not at all in four, so the capture took the zero that the sampler still held from its previous bit. Falling outputs of such bits crossed mid-supply after a median of 510 ps and were all captured.

   The cause is the sampler resolving late at -40 C with the CTLE's 0.70 V common mode, below the 0.80 V that the ss sampler needs there (CTLE, Output common mode too low for the sampler at ss). The trained edge, 32.3 ps after the eye centre, leaves the latch that much less time before the next transition. The sampler bench does not show the failure, because it holds the input at 0.80 V common mode with a static 5 mV. No circuit was changed, and these figures are the baseline for the common-mode and sampler changes.

   With the CTLE's common-mode loop (CTLE, Common-mode loop) and the varactor sampler still in place, the same lane at ss and -40 C gave no errors in 269 bits, a CTLE eye of 249.44 mVppd against the model's 260.4 (4.39 %), a sampling edge 15.6 ps after the eye centre and 6.661 pJ/bit, with the same codes (lane bench through ``signoff sim`` at ss with ``--at temp=-40`` on the merged netlist of the drawn loop, 2026-12-22, 559 CPU s: blocks 29, clock line 136, training 2, lane 389). The common mode alone therefore mends the lane there.

Block benches
-------------

Offset bench stopped on flips that disagree
   In the CI run of 8f7ab39 (2026-12-22) the offset bench stopped at ss on mismatch sample 3: the logic chose CTLE code 18 at 125 C on the full model but 17 on the CTLE flips alone. Both samplers flipped at CTLE code 17 with their trims at mid code, but at CTLE code 17 the odd sampler needed trim code 9, one above mid, so its two flips disagree by a code at the threshold and no positive trim step honours both. The model then took the CTLE step as the trim step and placed the threshold from the trim flip, which moved that sampler's CTLE flip by a code and the logic's choice with it. Measuring the trim flips again at the new code did not settle it, because at code 18 the flips agree and the choice returns to 17. The model now keeps the CTLE flip of such a sampler, so the logic's CTLE choice is the same on both models, and the burst-state residual measures what the trim code costs: the same sample then gave offset_trimmed 6.094 mV and offset_frozen 5.156 mV with one unreconciled sampler (offset bench of that sample alone, the CI run's header and netlist, 2026-12-22, 48 CPU s). The trim model of the next entry replaced this: it needs no reconciliation, and a CTLE code that the logic moves is printed and no longer stops the run.

Trim thresholds at a fraction of a step
   Each sampler takes its inputs from the CTLE output through a differential source of its own, split evenly about the common mode and zero in every other search. With cal_en high, after the integer search of the trim flips, both sources are bisected at once to 0.5 mV, first at the code below each flip over -6.5 to 12.5 mV and then at the flip over a step of 0.5 to 12.5 mV below the first result. A result at an end of its span fails the run. The offset at each code is minus the source at which the sampler flips. The logic then trains on a model (``trim_model``) that holds both offsets of each pair, so its threshold lies at the measured fraction of that step, at the CTLE code that the CTLE model gave (Trim model carried from one pair, below). Where the logic keeps another CTLE code, the model carries the pairs there by the burst-state CTLE step, and the bench prints the move (``ctle_moved``). The CTLE model is unchanged, with each threshold half a code below its integer flip. Each sample prints its pairs, the fraction of each threshold above the lower code and the chance that the loop ends on the farther code (``far_chance``).

   The model's calibration decisions carry 1 mV rms of noise. That is the noise that the sampler-input budget books at about unity gain and that the statistical model adds at the pins, and it was not measured in the calibration state, where the pins are cut off and only the CTLE's and the sampler's own noise remain. With 0.3 mV, the former figure, both counts saturate unless a threshold lies within about 0.9 mV of a code. The loop counts 32 decisions of each sampler at each code (``DECISION_WORDS`` of 4). The chance that it keeps the farther code follows from two binomial counts (``keep_new_chance``), and the table gives it for a step of 4.6 mV at 1 mV of noise, for the walk that reaches the nearer code first and for the one that reaches it second:

   .. list-table::
      :header-rows: 1

      * - words a code
        - nearer code 1.5 mV off
        - 2.0 mV off
        - 2.3 mV off
      * - 4 (32 decisions)
        - 0.12 / 0.00
        - 0.53 / 0.07
        - 0.78 / 0.22
      * - 8
        - 0.02 / 0.00
        - 0.33 / 0.07
        - 0.69 / 0.31
      * - 16
        - 0.00 / 0.00
        - 0.16 / 0.05
        - 0.63 / 0.37

   The loop therefore ends on the nearer code while it lies within about 1.5 mV of the threshold, and beyond about 2 mV both counts saturate and it keeps the code it reached second, so with a step of 4.6 mV the quantisation stays under about 3.1 mV, where it reached 4.6 mV. Four times the words would move the 1.5 mV to about 2 mV and lengthen every calibration and retune fourfold, so ``DECISION_WORDS`` stays at 4.

   The first form measured the pairs at the default reltol, and on 4 of the ten ff samples the code below a flip decided 1 at zero source, so its search ended at the bottom of the span of that time (-0.5 mV) and the run failed. A third form measured the pairs again at the CTLE code that the logic kept, where it had moved, and trained once more. It cost 108 to 137 CPU s a sample against 62 to 103 s and gave 6.09 mV on ff sample 1, where the form kept gives 3.28 mV, so it was stopped after five ff samples and taken out. The steps between the two codes of a pair ran from 1.8 to 8.2 mV on the ten ff samples (mean 5.2 mV), against 4.58 to 4.77 mV on the nominal sampler bench, and in 8 of the 80 pair thresholds the source at the flip lay up to 2.5 mV on the other side of zero than the integer search just before had placed it. The two searches differ in the other sampler's trim code, which moved a threshold by up to 0.75 mV at reltol 1e-4 in the runs below, so a fraction can be wrong by about 2 mV, and the residuals remain the figures to judge (``signoff/pending``, offset_threshold_repeat).

Trim model carried from one pair
   In the CI run of e76698a (2026-12-23) offset_trimmed read 8.906 mV at ff sample 5 against 8, with the odd sampler trimmed at -40 C. The CTLE model gave code 15, but the logic kept code 16 on the trim model, and the model carried the odd pair there by a trim step of 1.44 mV, the difference of its pair, so the logic moved the odd trim from its flip at code 6 to code 2. Thresholds of the odd sampler at CTLE code 15 and trim codes 2 to 8 on that sample's header and netlist lay at -12.4, -9.1, -5.9, 0.2, 2.6, 9.6 and 11.0 mV, steps of 1.4 to 7.0 mV about a mean of 3.9 mV, and the even sampler's threshold with its own trim held moved within 2.8 mV as the odd trim and decision changed (runs of the bench's own search code at -40 C, 2026-12-23). One pair's difference is therefore no measure of the trim step, and a CTLE code that the logic moves carries that error over several codes. The merge of the drawn sampler reordered the merged CTLE's devices, which gives every seed other mismatch draws, so the offset bench's runs before that merge had not shown it.

   The trim model now holds an offset for every trim code (``trim_code_mv``). It keeps both measured offsets of the pair, and at mid code the offset of the CTLE model, so the logic's CTLE search, made with both trims at mid, ends on the code at which the pairs were measured. Codes between are interpolated, and beyond the known codes the trim moves by the CTLE step. Where the CTLE model's offset at mid lies on the wrong side of the pair, or the pair holds mid code, that point is dropped, and the CTLE code can still move. On the ten ff samples (``signoff sim`` of the offset bench at ff, 2026-12-23) the CTLE code moved in 4 of 20 trainings against 10 of 20 in the CI run, offset_trimmed came to 4.219 mV (sample 2) against 8.906 mV, offset_frozen to 6.094 mV (sample 1) against 6.094 mV, and the ten samples took 828 CPU s against 837 s in the CI run. At tt and ss the same bench gave offset_trimmed 4.219 mV (sample 4) and 6.094 mV (sample 10) and offset_frozen 5.156 and 7.969 mV, in 844 and 1090 CPU s for the ten samples. The ss sample 10, with the same 6.094 mV as in the CI run, misses offset_trimmed_margin: its odd sampler trims at 125 C to a code 2.26 mV from its threshold with cal_en high, and in the burst state reads 6.09 mV, so the difference between the two states and the threshold's repeatability take most of the margin (``signoff/pending``).

Offset bench decisions at the default reltol
   At ngspice's default reltol of 1e-3 a threshold of the offset bench moved by up to 3 mV with changes that should not move it. On ff sample 2 at -40 C with codes 16, 9 and 7 in the burst state, the odd sampler's residual came to -1.41 mV at 1e-3 and to -4.22 mV at 1e-4 and at 1e-5, and at 1e-4 the residuals were the same with time steps of 10, 5 and 2.5 ps. With cal_en high at CTLE code 15 on ff sample 5, the odd sampler's threshold at trim code 5 spanned 3.0 mV over six codes of the even trim at 1e-3 and 0.75 mV at 1e-4. These are runs of the bench's own search code on the headers and netlists of the ff runs above (2026-12-23). Every deck of the bench now runs at reltol 1e-4. The nominal run at ff took 61 CPU s against 53 s, and the ten ff samples with the former loop 564 against 537 s. The same loop then gave 6.09 mV at ff in place of 7.97 mV, so the earlier figures that moved by a trim code with small changes of the deck (Offset bench CPU, and the delay line's bias in the Clock path) carried the simulator's tolerance.

Sampler latches at balance in the idle-current bench
   An operating point with the sampler clocks low leaves the output latch of each sampler at its balance point, where it draws 8 uA, so the first idle figure read 31 uA at ff. The bias bench takes the idle current from a 20 ns transient that starts from resolved latches.

Offset bench cost
   The cost of one threshold was measured before the bench was written, on the data path with mismatch at tt. With the demultiplexer in place an operating point took 5.6 CPU seconds and one decision (operating point and 1.2 ns of transient) 12.4 s, because its flops are bistable at DC. Without it an operating point takes 0.53 s and one decision 1.9 s, so a threshold of six decisions costs about 11 s. The bench leaves the demultiplexer out and reads each decision on the latch nodes, which the demultiplexer does not load. Both samplers decide in each transient, and every search moves the code or level to the middle of the wider of the two open intervals, so a pair of thresholds costs 5 to 10 decisions. At the second calibration temperature each search starts from the flips found at the first, which saved 10 to 15 decisions at ss and ff, where a sample had taken up to 63 decisions and 151 CPU seconds. A residual case whose temperature and codes repeat another is measured once. With two samples, one run at a time on a loaded machine, the nominal runs took 107, 95 and 115 CPU seconds at tt, ss and ff and the sample runs 87 to 117 (offset bench, 2026-12-20).

   With the trim pairs and reltol 1e-4 the ten samples took 546 CPU s at tt, 832 at ss and 791 at ff, against 435, 480 and 537 s with the loop of 493fc91, and the nominal runs 65, 64 and 55 s against 57, 59 and 53 s (``signoff sim`` of the offset bench, one corner at a time with two runs at once, 2026-12-23). The bench as a whole costs 45 % more (2353 against 1621 CPU s over the three corners). A sample at ss and ff, which calibrates at two temperatures, makes 22 to 24 more decisions, and one at tt about 7: the pairs take about 11 decisions a temperature, and the burst-state search more often measures three cases, because the codes trained at the corner's temperature and at 25 C now differ more often. At the 2012 CPU s of the CI run of 64ca567 the bench would take about 2900 CPU s, about 15 CPU minutes more.

Odd trim reach short with an early read
   With a 0.8 ns clock period and each decision read 0.3 ns after its clock edge, the odd sampler's trim reach at tt came out at 27 mV against 39 mV on the even one, and its step at 3.8 mV. The latch nodes had not finished regenerating, and the odd sampler had started from an evaluating state at the operating point. Each sampler now has its own clock phase of 0.5 ns, both start precharged, and each is read in the last 50 ps of its phase. Both reaches are then 39 to 40 mV at tt.

Mismatch draws follow the deck
   A seed gives each device its draw in the order in which the deck places the devices, so adding two clock inverters ahead of the data path moved the even sampler's CTLE flip for seed 1 from 16 to 13. The three runs of one sample use the same circuit text, and each prints the CTLE output with cal_en high at 25 C, which must agree between them. A seed of this bench therefore names another draw than the same seed in another bench.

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

clock_delay bench cost with a clock lane a setting (open)
   The cell runs measure the settings that the rows and the training need, and compose() fills in the rest. At 2 Gb/s the bench measures the 14 settings of the step rows (fine codes 0 to 7 and both ends of every tap). At 1 Gb/s, where no step row binds, it measures settings 0, 4, 7, 24 and 31 in place of the eight tap ends. The lane and model benches need the phases alone and measure fine codes 0 to 7, 24 and 31 in place of the 14, and the same five settings in lp_mode. A tap that is not measured takes its base and its range by interpolation between the first and the last tap, and a fine code that is not measured lies on straight pieces between the measured fine codes of tap 0. Against cell runs of 20 ns that measured all 14 settings at ss and 125 C (2026-12-21), the phases composed in this way lie within 1.5 ps with the ten training settings at either rate and within 2.5 ps with the five at 1 Gb/s, where the former eight tap ends lay within 2.7 ps.

   The figures below come from the clock_delay bench through ``signoff sim`` (2026-12-21). The former bench was run by its own script on the same headers and netlists, at other times, on a machine shared with other work, and two of its runs at ss gave 715 and 822 CPU s. The phase change is the largest change of any of the 32 phases.

   ====================  =========  ======  =========  ======  =========  ======  ============
   Figure                tt former  tt now  ss former  ss now  ff former  ff now  ss -40 C now
   ====================  =========  ======  =========  ======  =========  ======  ============
   cpu_s                 705        903     715        831     953        1004    811
   step_max_ps           28.57      27.51   38.66      37.46   21.56      21.91   38.68
   range_ps              176.93     176.13  243.32     240.74  134.63     132.90  241.64
   step_min_ps           22.91      23.13   27.94      30.78   17.01      16.35   30.56
   centre_error_ps       0.47       0.47    10.81      10.81   3.57       3.57    0.46
   compose_error_ps      2.46       2.42    0.01       -1.96   0.00       0.00    -3.25
   best_setting          27         27      4          4       0          0       5
   lp_centre_error_ps    3.80       3.80    18.15      18.15   2.32       2.32    7.97
   lp_compose_error_ps   -3.42      -3.91   0.94       0.30    0.40       0.39    -0.04
   lp_best_setting       30         30      6          6       5          5       7
   phase change, 2 Gb/s             -1.05              2.71               3.18
   phase change, 1 Gb/s             -2.81              3.95               -1.97
   ====================  =========  ======  =========  ======  =========  ======  ============

   At 2 Gb/s the phases moved with the increments of the clock lanes (see the clock path). At 1 Gb/s the largest changes lie at fine code 4, which is now measured, and at the ends of taps 1 and 2, which are now interpolated. Every row holds at each corner that was run, and delay_range is a row of ss alone.

   The aim of 300 CPU s a run is not met, and the bench costs about as much as before. The channel runs are the same decks in both benches, yet at tt they took 405 s of the former run's time and 609 s of the new one's, because the machine's load had risen. The cell runs took 301 s in the former run (193 s at 2 Gb/s and 108 s at 1 Gb/s) and 326 s in the new one (224 and 102 s). The four channel runs hold over half of the cost, because the best setting is run through the channel after setting 0 in each mode. A cheaper bench needs fewer channel runs, for instance by letting the run of a predicted best setting serve as the reference, which has not been tried. The changes below were tried and not kept.

   - A 30 ps step cap in the channel runs cost 83 CPU s against 99 at 2 Gb/s (ss, 125 C, not started together), but moved the phase of setting 0 by 4.8 ps (2 Gb/s) and 3.9 ps (1 Gb/s) and the mean crossing by 6.3 and 5.8 ps.
   - KLU in the channel run at 2 Gb/s cost 95 CPU s against 99 for the default solver, in runs started together at ss and 125 C.
   - A 6 ns settle in the cell runs read setting 31 early by 2.6 ps (2 Gb/s) and 2.9 ps (1 Gb/s) against 7 and 8 ns, in cell runs of 20 ns at ss and 125 C.
   - Fewer measured periods in the channel runs, with the whole PRBS sent, moved the mean crossing by up to 2.5 ps at 2 Gb/s, because the last crossings fell out of the run. At 1 Gb/s a run shorter than 18.5 ns held one falling crossing.

Logic
-----

Wake lost when a retune ended on LP-01
   The sequencer armed a wake only in idle, so an LP-01 first seen in the cycle the retune finished reached idle disarmed and the burst was missed. The arm is now kept through calibration and retune and dropped only once a wake is taken. The sequence testbench sweeps the LP-11 gap in 1 ns steps across the end of the retune and misses no burst.

HS-trail counted as errors
   The words between the end of the PRBS7 and the moment LP-11 is seen through the synchronisers reach the counters. Holding each word back by 4 words still let 60 ns of HS-trail add 32 errors to a clean burst in the sequence testbench. The counters now add words in blocks of 16 and drop the two newest blocks when the burst ends.

Incomplete always_comb passed synthesis
   read_slang turns an incomplete ``always_comb`` into a combinational loop rather than a latch, so a check for latch cells alone passed it. The synthesis script now runs ``check -assert`` right after ``proc`` as well.

Icarus refused the first delay retune
   The first form of the delay retune kept its four trial results in one vector indexed by the trial and chose the next trial with a conditional in ``always_comb``. Icarus 13 refuses an enum assigned from a conditional without a cast, and warns that constant selects in an ``always_*`` block make it sensitive to the whole vector, which ``make rtl-check`` must not (``-Wall``, 2026-12-22). Each trial result is now a flop of its own, the next trial is chosen with ``if``, and the new edges are continuous assignments.

Delay code writes lost after reset
   The testbench of ``tests/test_rtl_delay_code.py`` wrote the first setting on the falling edge after ``rst_n`` rose, while the reset synchroniser still held the logic in reset, so the write was lost and setting 0 drove setting 16's code (pytest, 2026-12-22). The testbench now waits four clock cycles after the reset before its first write.

Trained edge late at tt and ss
   In the CI run of 64ca567 the 2 Gb/s lanes sampled 30.2 ps late at tt and 27.4 ps late at ss, while the clock_delay bench's best setting lay within 14 ps of the eye centre at every corner. The model benches at tt, ss and ff and the training of the lane at ss and -40 C (``signoff sim``, 2026-12-23, the model 222 CPU s at tt) give the phase table that the logic trains on, and the noise-free model eye read against it shows where the two part.

   * At tt the 32 settings span 142 to 805 ps after the mean crossing and the eye is 426 ps wide at the first pass's margin, so one eye is cut by setting 0 and the next by setting 31, up to the third pass's margin of about 50 mV. The search falls back on the centre of the cut run 0 to 12, setting 6, 22.9 ps late in the table, where setting 5 lies 0.9 ps from the centre. At ff and -40 C (the settings span 306 to 817 ps) the same happens at the other end: the kept run 19 to 31 gives setting 25, 30.6 ps early, where setting 27 lies 2.3 ps late.
   * The run at the search's margin is not centred on the eye at zero threshold. The channel's tail leaves the late side of the eye taller, so the centre of the open phases moves late with the threshold: 6, 8 and 9 ps at tt, ss and ff at about 50 mV, and 12 ps at tt at 70 mV.
   * At ss the first pass keeps the inner run 13 to 26, whose two middle settings lie 13.7 ps early and 15.7 ps late, and the search took the upper one.
   * The lanes read their settings 6 to 12 ps after the table (Clock path, Stiff bias for the delay line, and ``clock_delay_settle``).

   A fourth pass was tried on the same models: at ff it finds the inner run 23 to 31 and setting 27 (2.3 ps), but at tt the inner run it finds at about 70 mV is centred 12 ps late and gives setting 6 again, and it needs 6100 words of training burst in place of 4600. It was not kept. The search now takes the lower of the two middle settings of an even run, which is nearer the zero-threshold centre on a late-leaning eye and also offsets the lanes' late reading. On the same models it gives settings 5 (0.9 ps), 19 (13.7 ps early), 25 (30.6 ps early) and 21 (5.3 ps late, ss at -40 C) in the table, and lane_lp keeps setting 11. With the lower middle alone the delay retune moved the setting of the temperature ramp case to 15 at 125 C, 28.5 ps early with a step of 28.0 ps (logic bench, 2026-12-23), because an even run's lower middle was one step from the eye centre there. The retune now holds the setting where it lies on either middle setting of an even run, and all 43 cases of the logic bench pass (105 CPU s). The cut runs at tt and ff remain: their cause is a line that spans less than one UI and one eye width, 926 ps at tt at the first pass's margin, so a full eye fits inside it only for some phases of the clock path.

Logic bench
-----------

Simulator path lost under the runner
   The cocotb runner hands the calling process's ``sys.path`` to the simulator as PYTHONPATH and ignores one given in ``extra_env``, so the case modules could not import ``model`` when the bench ran under sign-off. ``benches/icarus.py`` now puts the project root and ``benches`` on ``sys.path`` before each run.

Register writes missed on a clock edge
   The cases wrote registers on time steps that could coincide with a rising edge of ``clk_word``, and a clear of the PRBS7 counters was lost once the power-up writes moved the phase. Writes are now driven from one falling edge to the next, so exactly one rising edge sees ``reg_write`` high.

Idle time-out set again after clearing
   With the pins held off LP-11 the idle timer stays expired and sets its bit every word, and it stops only once LP-11 has passed both synchronisers. The time-out cases return the pins to LP-11 and wait ten words before they clear the bit.

Training burst lost at the reset setting
   The sequencer started the delay search only once the aligner had found the sync byte, which it hunts at the reset setting (16). Where that setting samples near the mean crossing, within 35 ps at 2 Gb/s and 125 ps at 1 Gb/s on the model, the sync byte was missed, the training burst passed unaligned and so did every later one. Two of the ten 2 Gb/s eye positions of the logic bench failed this way. A training burst with no sync byte 64 words into HS entry now goes to HS data on the first non-zero raw word, and its search checks the raw words, which the self-synchronising PRBS7 checker allows.

Delay centre off at 1 Gb/s
   At 1 Gb/s the model eye (0.73 UI, 662 ps at the search's +-2 trim steps) is nearly as wide as the 32 settings (775 ps at tt), so the passing run usually ends at setting 0 or 31 and its centre is not the eye centre. Seven of the ten 1 Gb/s positions of the logic bench ended 54 to 197 ps from the centre against 50 ps and stayed in the bench as listed misses. On the segmented line in lp_mode (50 ps units at tt, 1550 ps in all) the search now keeps only a run that touches neither end and margins again on the CTLE DAC where every run touches one (Receive logic, Delay search). All ten positions end 6 ps from the eye centre, nine after one pass and the position at -100 ps after two, and the listed misses are gone (``benches/logic.py``, 2026-12-22).

Time-out case outlasted by the search
   With the training time-out raised to 6144 words for three passes, the training time-out case still waited 5000 words for its bit and failed. The checker's ``checked`` that it had forced low stayed forced, so the delay retune time-out case after it never saw a retune start and failed too (logic bench, timeout cases, 2026-12-22). The cases now wait over the 13-bit range of the sequencer's timer and release every forced signal when they end, also when they fail.

Model
-----

Operating point of the AC run in gmin stepping
   With the whole rx_data_lane in the deck, every operating point of the front-end AC run went through gmin stepping on the demux flops, and the eight sweeps cost 70 CPU seconds. The run now uses rx_data_lane less its demux, read from the same file so that the wire loads stay the lane's own, and costs 15 CPU seconds at tt with unchanged gains.

Pulse wrapped around its FFT span
   The channel's skin and dielectric loss leave a tail that is still 0.1 % of the peak at 30 ns, so a 40 ns FFT wrapped the tail onto the start of the pulse. The FFT now spans 200 ns, and the kept pulse ends where it falls under 0.1 % of its peak.

Eye cut off at the end of the UI
   At 1 Gb/s the pulse peaks early in a long flat top, so a phase window centred on the peak ended while the eye was still open and the width read 0.874 UI. The window is now centred on the midpoint of the main lobe's half-height crossings.

Jitter wrapped around the UI
   Averaging the error ratio over jitter by rolling it around one UI treated a sample pulled over the edge of the UI as a sample from the other side of the same eye, which left a flat one-UI eye untouched by jitter. The phases now run ten sigma past both ends of the UI, where the same bit is decided from the next bit's slot.

Wake deck over the CPU aim
   The wake deck took 257 CPU seconds at tt, more than the model's whole aim of about 3 CPU minutes of block runs. The model runs it stopped at 400 ns, which gave the same 107 ns at tt for 131 CPU seconds.

Left edge of an eye opening
   ``opening()`` placed the left end of a passing run at the fraction of the step that the right end uses, counted from the wrong grid point, so a width or height could be off by up to one grid step (1 ps at 2 Gb/s, 0.25 mV). The left end now sits where log10 of the error ratio crosses the target between the last failing and the first passing point, and tests hold runs whose ends fall between grid points, in both orders. The search across the end of the UI that ``opening()`` also offered was never used and was removed.

Logic flow
----------

``rx_logic`` goes through the stock OpenROAD flow for ihp-sg13g2 with ``make flow`` (``flow/run.sh``, ``flow/config.mk``, ``flow/constraint.sdc``). The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's sg13g2_stdcell Liberty together, with a 5 % derate early and late. The final report writes the worst setup and hold slack of each corner alone, and the ``flow`` bench reads them together with the detailed router's violation count.

Every run so far has met the five rows. Both ``signoff sim`` runs of the ``flow`` bench on 2026-12-21 gave a worst setup slack of 1.160 ns and a worst hold slack of 0.218 ns at the slow corner, 1.769 ns and 0.072 ns at the fast corner, and no routing violation, in 14 and 16 minutes of wall time and 24 and 27 CPU minutes on two threads. Reading the routed block of the last ``make flow`` run again in OpenSTA, with one corner loaded at a time and the final SPEF, gave the same slow figures and 1.761 ns and 0.070 ns at the fast corner.

.. list-table:: Flow runs
   :header-rows: 1

   * - run (2026-12-21)
     - change
     - setup slow, hold slow, setup fast, hold fast (ns)
     - route violations
   * - ``make flow``, first run
     - first settings
     - 1.160, 0.218, 1.769, 0.101
     - 0
   * - ``make flow``
     - dont_touch on the synchroniser flops and the nets between their stages
     - stopped in global placement (RSZ-3006)
     - none
   * - ``make flow``
     - dont_touch on the nets between synchroniser stages
     - 1.160, 0.218, 1.769, 0.072
     - 0
   * - ``signoff sim``, bench ``flow``
     - the same
     - 1.160, 0.218, 1.769, 0.072
     - 0
   * - ``benches/flow.py`` (2026-12-22)
     - the search's three passes, the delay retune and ``delay_therm``, 3122 cells after ``make rtl`` against 2342
     - 1.171, 0.198, 1.778, 0.051
     - 0

Hold buffer between synchroniser stages
   In the first run the hold repair after the clock tree put a delay cell (sg13g2_dlygate4sd3_1) between the two flops of ``dp_sync``, where it eats the settling time of the first stage. The net between the stages of every synchroniser is now dont_touch from the floorplan on (``flow/keep_synchronisers.tcl``), and the ``flow`` bench fails when a first stage does not drive its second stage directly in ``1_2_yosys.v`` or ``6_final.v``.

Reset net not buffered
   Setting dont_touch on the synchroniser flops themselves stopped global placement with RSZ-3006, because the second flop of ``reset_sync`` drives the reset of every register and its net must be buffered. Only the nets between the stages are dont_touch now.

Hold margin of the synchronisers at the fast corner
   With no buffer allowed between the stages, the second flop of each synchroniser has the least hold slack of the block at the fast corner (70 ps, against the flow's repair margin of 100 ps, which repair_timing reports as RSZ-0064). Both flops of each synchroniser sit on one clock leaf, so the margin is set by the clock-to-output time of the first flop against the hold time of the second. With the delay retune the block grew by a third, and the same path (``dp_sync``) had 51 ps in the flow run of 2026-12-22 (``benches/flow.py``, 393 s of wall time and 686 CPU s on two threads), still met.

CI run time
-----------

``.ci/run`` on commit ba949e5 took 137 minutes on 8 cores (tests, layout and the CTLE configuration 8, the spec check 95 and the faults 34 minutes), and the project's CI stopped it at its limit of two hours. Every ngspice run is single-threaded and signoff runs eight at a time, so the spec check is set by the CPU seconds of all runs (about 41,000 in that run, wake and sampler decks included) and by the longest single run (lane_lp, 2759 CPU s). The faults check gives each of the four faults two of the eight jobs, so it is set by the costliest fault: the input-pair fault reruns the 30 offset samples two at a time, and the degeneration-cap fault the model bench at three corners.

The changes below were each measured before they went in, on decks copied from that CI run (2026-12-21). The figures of the sign-off run that followed them are in the README.

Wake deck
   The deck idled 100 ns from its operating point before the wake and ran 500 ns of burst, of which the settle criterion reads the last 20 windows. The idle before the wake is now 20 ns and the burst 200 ns (stop at 320 ns, as the model's runs already stopped 200 ns into the burst). At tt the deck gave 106 ns with both held offset codes, the same settle time, final common mode and final swing as the 700 ns deck in the CI run, at about 250 in place of 540 CPU s. A 50 ps step limit in place of 25 ps halved the CPU time again but moved the final swing by 5 mV and the settle time by 1 ns, and was not kept.

No wake run before training
   The lanes and the model bench ran the wake deck (about 290 CPU s) only to give the training model its settle time. The logic reads no decision before its 32-word settle wait has passed, twice the wake_settle limit, so a model that is only trained now counts its front end as settled at once (``model/build.py``, TRAINING_SETTLE_NS). The model bench runs the deck once, after training, with the held codes, and its wake row uses that settle time as before. The random decisions that the model draws while the front end settles are no longer drawn, so the noise samples of a training run, and with them a code, may differ by one step from a run with the settle time.

KLU on the large decks
   The lane, clock_lane and delay_change decks use ngspice's KLU solver (``benches/ngspice.py``). On 30 ns of the lane at tt it took 187 in place of 199 to 215 s. On 3 ns of the clock_delay cell run (14 copies of rx_clock_delay) it took 86 in place of 103 s for 1225 in place of 1227 iterations, but in the sign-off run of commit e5d1f89 the operating point of that cell run failed with KLU at ss and -40 C (transient operating point, timestep too small), so the clock_delay decks went back to Sparse 1.3, with which that run had passed in every earlier sign-off run. On the wake deck it saved 4 %, and on the offset bench's short decisions nothing, so the block decks keep Sparse 1.3. The solver moves figures at the level of the step control: the lanes at tt, ss and ff, lane_lp, lane_fast and delay_change printed the same figures as before, while the clock_lane samples moved by up to 1.4 ps (ss sample 9 from 5.09 to 6.45 ps) and the worst sample of each corner stayed at 16.53, 11.73 and 11.95 ps (sign-off run of e5d1f89).

Offset bench CPU
   Each decision of the offset bench is a 1.03 ns transient with its own operating point. On the residual deck of ss sample 1 a decision took 667 Newton iterations, 292 of them in the operating point, whose direct iteration failed before ngspice went on to gmin stepping. ``option noopiter`` starts with gmin stepping and took 100 iterations off each operating point. On tt sample 3, ss samples 1, 5 and 8, ff samples 3 and 7 and the nominal ss run every printed figure was the same as in the CI run, for 7 to 24 % less CPU. A 20 ps step limit in place of 10 ps took a third off the CPU time, but moved a residual by one 0.94 mV step on four of six samples and the ss trim reach by 0.6 mV, so the step stays at 10 ps. A gmin factor of 1000 in place of 10 cut each operating point to about 40 iterations, but residuals moved by one step on three of five samples and the ss trim reach by 0.6 mV, so it was not kept.

Sampler bench CPU
   The sampler bench bisects the threshold of every trim code, 116 transients of 2 ns, each with its own operating point. With ``option noopiter`` its deck at ss and -40 C printed every figure as before (offset step 3.453 mV, trim range 26.04 mV, resolve 389.1 ps, kickback 1.172 mV) for 431 in place of 544 CPU s, the two run side by side.

Sampler threshold search
   The bisection took 11 transients for code 0 and 7 for each later code. From code 2 on, the search now starts at the threshold that the codes already found give if each bit moves the threshold by its own amount (code 5 from codes 4, 1 and 0). It walks out from there in strides of 1, 2, 4 and more cells until the decision flips, and then bisects. The window and the cells (0.098 mV for code 0, 0.094 mV after it) are the bisection's, so a decision that rises monotonically with the input gives the same thresholds from fewer transients. A prediction outside the window falls back to a bisection, and a trim far from binary weights costs up to about twice the bisection's transients. Only the number of transients depends on how the trim is built.

   The resolve run had no maximum step, so ngspice capped its step at the 2 ps print step, and it cost about 50 CPU s. It now runs at a 10 ps step, which moved the resolve time by 0.41 to 0.52 ps and the mean current by up to 0.19 uA. At a 5 ps step the kickback run gave a common-mode kick of 24.15 mV against 25.09 mV at ss and -40 C, so that run keeps 2 ps.

   The runs below were made on the sampler bench's deck with the kit's corner models (2026-12-21), two at a time, and the CPU times and resolve times are given old / new. Only at ss and -40 C were the old and new deck started together. All 16 thresholds, and with them the step and range, came out the same in every pair, and so did the kickback, the clock charge and the input capacitance. The changed bench through ``signoff sim`` at ff printed the same figures as its run below.

   =========  =========  ==========  =========  ==========  ===============  =============
   corner     CPU s      transients  step (mV)  range (mV)  resolve (ps)     kickback (mV)
   =========  =========  ==========  =========  ==========  ===============  =============
   ss, -40 C  368 / 175  116 / 52    3.453      26.04       389.12 / 388.72  1.172
   ss, 125 C  383 / 207  116 / 50    4.297      32.74       336.29 / 335.88  1.079
   tt, 25 C   416 / 181  116 / 54    5.234      39.96       257.72 / 257.26  1.588
   tt, -40 C  379 / 192  116 / 48    4.859      36.73       274.56 / 274.04  1.664
   ff, -40 C  443 / 262  116 / 58    6.078      46.48       200.43 / 199.94  2.231
   =========  =========  ==========  =========  ==========  ===============  =============

Sampler bench at the lane's conditions
   The sampler bench now takes its input common mode and the trims' current from an operating point of the front end (pads, termination, rx_bias, input stage and extracted CTLE in a burst, both samplers as load), and runs the sampler deck on them with the lane's wire on the CTLE outputs and the sampler outputs. With the front end in the sampler deck, switched off after its operating point, the deck at tt took 181 CPU s against 119 s without it, because ngspice still evaluates every device at each time point, and with rx_bias as well as the trims' source against ideal sinks of its measured current it took 119 s against 96 s. The bench is therefore a command, ``benches/sampler.py``, which runs the front end's operating point and then ``benches/sampler.sp`` with the common mode and the trim current that it found (or a common mode set in SIGNOFF_INPUT_CM), and prints the deck's figures.

   The search that predicted each code from bit weights taken at code 0 took 98 transients at ss and -40 C, where the steps shrink from 5.9 mV at the end codes to 5.4 mV at mid code. Predicting each code from the nearest codes found, with a carry into bit 2 or 3 continuing the last step, takes 64 there and 46 to 62 at the other corners, temperatures and forced common modes, where the former prediction takes 46 to 86 (both searches replayed on the thresholds of the runs of 2026-12-22; up to four transients more at tt and ff at 125 C). Both end in the same cells. Run side by side with the bench of 66ddaf4 under ``signoff sim`` at ss and -40 C (2026-12-22), the bench took 151 CPU s against 121 s, for 64 threshold transients against 52. Each transient costs about the same (1.74 s against 1.66 s for ten, same conditions). The largest-step rows add four runs a CI run (tt and ff at 125 C, ss and ff at 25 C), 90 to 127 CPU s each in the runs of 2026-12-22.

   The offset bench at tt with its ten samples, run the same way beside the bench of 66ddaf4, took 366 CPU s against 320 s (the nominal run 45 s against 31 s for 57 decisions against 48, the samples 321 s against 289 s), because the sampler holds more nodes.

Operating point of the clock_lane bench
   Dynamic gmin stepping takes about 2000 Newton iterations for the operating point of a clock_lane sample, 36 of 100 CPU s on tt sample 1, against 4356 iterations for the whole 18 ns transient. Source stepping (``noopiter gminsteps=0``) took 323 to 967 iterations (7 to 18 CPU s) in operating-point runs of the deck on all 30 samples at tt, ss and ff. In pairs started together on ss samples 1 to 3 a sample cost 61, 55 and 55 CPU s in place of 87, 71 and 73.

   The two methods leave the demux flops, the retiming flops of the delay line and the even sampler's latch in different states at t = 0. The clock rewrites the retiming flops within a few periods, but the floating plates of the unselected delay loads start at other levels and relax over far longer (Clock path, floating plates of the unselected delay loads), and the odd phase error follows them. On ss sample 6 it read 8.30 ps with gmin stepping and 9.46 ps with source stepping, and in 40 ns runs the second was still 0.8 ps above the first at 39 ns. Four of the ten ss samples moved by more than 0.3 ps, so the bench first kept gmin stepping. Both starts are states the line can take, and neither reading is the truer one, so the figures carry about 1.2 ps of start dependence at ss with either method. Because the whole CI run must fit 60 minutes, and clock_lane cost 3541 CPU s in the CI run of commit 7f8e0d3, the bench now uses source stepping, with gmin stepping only on a sample where source stepping fails. The largest move is 1.16 ps on ss sample 6, under the 25 ps limit's margin of 8.5 ps on the worst sample.

   The figures below are phase_offset_ps from the clock_lane deck (2026-12-21). The gmin-stepping runs were made on the deck as it is, and the source-stepping runs through ``signoff sim`` at ss (ten samples) and at tt and ff (three samples each), which gave the same figures as the paired runs on ss samples 1 to 3.

   ======  ======  ==================  ====================
   corner  sample  gmin stepping (ps)  source stepping (ps)
   ======  ======  ==================  ====================
   ss      1       6.61                6.91
   ss      2       4.37                4.31
   ss      3       -3.13               -3.13
   ss      4       5.78                5.82
   ss      5       2.82                3.14
   ss      6       8.30                9.46
   ss      7       7.12                7.20
   ss      8       -11.73              -11.37
   ss      9       6.45                6.86
   ss      10      7.18                7.07
   tt      1       10.52               10.54
   tt      2       3.81                3.73
   tt      3       -12.62              -12.66
   ff      1       11.95               11.97
   ff      2       3.80                3.73
   ff      3       -10.72              -10.56
   ======  ======  ==================  ====================

   ``noopiter`` with gmin stepping gave the same operating point to every printed digit on tt sample 1, for 100 iterations (about 1.5 %) less. A gmin factor of 100 in place of 10 left the flops in other states again, and took 3235 iterations on tt sample 1.

Time step of the clock_lane bench (not kept)
   The deck runs at its 20 ps step cap almost everywhere (62 time points a ns on tt sample 1, none rejected), and each of the transmitter's four PWL corners a ns adds steps of 2, 4, 8 and 16 ps. Device evaluation takes 89 % of the CPU time, and the demux holds 694 of the deck's 1213 transistors, so the cost follows the time points and the iterations at each. Two changes were run on tt sample 1 (2026-12-21), each beside the unchanged deck.

   - A 40 ps step cap cut the time points from 1129 to 777 but not the CPU time (82 against 86 s), because each step took more iterations, and the phase error moved from 10.52 to 6.30 ps.
   - A transmitter built from B sources with the same PWL legs sets no breakpoints. It cut the time points to 911 and the transient's CPU time by 18 %, but the phase error moved from 10.52 to 11.08 ps.

   Without a maximum step ngspice caps the step at the 2 ps print step, which is the likely reason why the run without the 20 ps limit under "Cost of a clock_lane sample" was slow.

Reference setting of the clock_delay bench
   Each mode of a clock_delay run made two channel runs, one at setting 0 to place the composed line and one at the best setting to confirm it. The channel run now takes the setting that was best in the CI run of commit 7f8e0d3 at the same corner, temperature and mode (``REFERENCE_SETTING``), and the composed phases are anchored there. Where the composed best is that setting, its run is also the confirmation and the second run is not made; any other best takes its own run as before. At ss both references were the best (settings 4 and 7), the run printed the same centre errors as the CI run of 7f8e0d3 (9.89 and 15.04 ps at 125 C, 4.30 and 9.27 ps at -40 C) and cost 538 CPU s against 906 there, both under a full load (``signoff sim`` at ss, 2026-12-21). Without a second run no compose error is printed for that mode, and the lanes' own sampling error remains the check on the composed phases that training uses.

Channel run's operating point at tt and 125 C
   In the CI run of e76698a (2026-12-23) the clock_delay bench stopped at tt and 125 C: the transient's operating point of its channel run at setting 27 failed at the clock pad's ESD diode after dynamic gmin, true gmin and source stepping had all failed, and every node read NaN. The same deck had passed before the merge of the drawn sampler, which reordered the merged CTLE's devices and with them the matrix. An operating point of that deck alone converged by source stepping, and with ``option noopiter`` it converged by dynamic gmin stepping at once. A channel run whose log names a failed transient operating point is now repeated with noopiter. Every other run keeps its numerics. At tt and 125 C the bench then gave best setting 27 at 4.64 ps from the centre (7.98 ps in lp_mode) in 524 CPU s, where on the former netlist order it gave setting 4 at 6.49 ps (``signoff sim`` of clock_delay at tt with ``--at temp=125``, 2026-12-23).

Order of the rows
   signoff started the benches in the order of the rows, and the project's delay_change bench, whose rows came after the wake and sampler rows, started last and ended the spec check 11 minutes after every other bench. Its rows now come first among the project's rows, then the sampler's.

   The sampler, demux and wake rows now follow the delay_change rows in the order of their runs' length, and the 90 short runs of the input stage come last (``signoff/snapwakerx.toml``). In the CI run of commit 09c162f on this machine the delay_change and flow runs started 11.2 to 11.6 minutes in and ended the spec check at 17.5 and 17.6 minutes, when the runs of the spec check had used 8432 core seconds, 17.6 minutes of all eight cores, so no core stood idle at the end for long.

Two machines
   The CI runs above this entry, and the project's CI, ran on machines on which a run costs about twice its CPU time when every core is busy. The runs below were made on a machine with eight cores of their own, where ``.ci/run`` on a clean clone of commit ec656ce took 29.5 minutes (1768 s: set-up, tests and the CTLE configuration 130 s, the spec check 1356 s, the faults 282 s) against 66.6 minutes (3997 s) for the same commit on the project's CI. CPU seconds on the two kinds of machine differ by about that factor of 2.3, so the tables below compare runs on this machine, and an estimate for the project's CI scales them by it.

Transmitter without breakpoints
   Each leg of the bench transmitter was an independent PWL source, and ngspice sets a breakpoint at every corner of such a source and takes steps of about 2, 4, 8 and 16 ps after it (Time step of the clock_lane bench, above). At 2 Gb/s the clock legs have a corner every 125 ps and the data legs two at every transition. Each leg is now a behavioural source, ``v = pwl(time, ...)`` with the same corners (``benches/transmitter.py``), which gives the same voltage at every time point and sets no breakpoints. Every deck with a transmitter changes: the lanes, clock_lane, delay_change and the clock_delay cell and channel runs, in the lane and model benches too.

   Decks taken from the CI run of commit 7e65e40 were run side by side, each once with the legs as PWL sources and once as behavioural sources, on an otherwise idle machine (2026-12-21): the lane deck at tt cost 508 and 392 CPU s (23 % less), the delay_change deck at ss 409 and 351 (14 %), the clock_delay channel run at ss 54.4 and 45.6 (16 %) and clock_lane ss sample 1 46.3 and 40.5 (13 %). The lane at tt through ``signoff sim`` had cost 424 CPU s against 587 with PWL sources, but those two runs were not made side by side, and neither were the CI runs in the table below, in which the lane stage fell from 415 to 472 s to 267 to 305 s and the lanes, clock_delay and delay_change by 18 to 34 %; the speed of this machine moved between those runs (CI time and CPU of these changes, below).

   Against the same corners with a 1 ps step cap, the far-end differential crossings of a transmitter, its two channels and a 100 ohm load with 150 fF on each pin (60 ns at 2 Gb/s, 2026-12-21) lay late at the decks' 20 ps cap with either kind of source: the clock's by 9.80 ps (PWL) and 11.17 ps (behavioural), and the data's by 1.36 and 4.31 ps on average (PWL, rising and falling) and 1.53 and 5.46 ps (behavioural), up to 13.5 ps on single crossings. The behavioural source thus adds about 1.4 ps to the clock's lag and 0.2 to 1.2 ps to the data's, against a lag that the step cap gives both sources (see Step cap and the channel's delay, below). In the runs that follow, the clock_lane samples at tt moved by up to 0.81 ps (ten samples through ``signoff sim``, paired with the CI run of ec656ce), and the trained delay setting at tt moved from 7 to 8, one fine step (table of moved figures below).

Closed eye ends the model bench early
   In the CI run of ec656ce the fault on eye_width_1g ran the model bench at three corners on two jobs, at 131 to 146 CPU s a run, so the faults check took 282 s against under 45 s for the other three faults. Under the fault the model's 2 Gb/s eye is closed at 1e-12, and training, which centres the delay on that eye, has nothing to find, but the bench still made the clock line's runs before training failed. The bench now reports the wake as not run when the 2 Gb/s eye at the default boost has no width (``benches/model_bench.py``, closed_eye), and the wake row then fails as before for want of its figure. Under the fault a run costs 32 to 33 CPU s, and the faults check took 70 s in the CI run of 09c162f. On an open eye the bench runs as before.

clock_delay away from each corner's own temperature
   The step, range and monotonic rows judge the line at each corner's own temperature, and at the other end of the temperature range only the centre rows do. The bench now measures the 14 settings of the step rows at the corner's own temperature and the ten training settings elsewhere (tt at -40 and 125 C, ss at -40 C, ff at 125 C), four cell runs fewer at 2 Gb/s in four of its seven runs. At ss and -40 C this, with the transmitter above, moved the centre error from 4.30 to 2.99 ps and cost 175 against 239 CPU s (``signoff sim`` against the CI run of ec656ce, 2026-12-21). Where it is printed away from the corner's temperature, step_min_ps comes from the composed line, and no row reads it there.

Step cap and the channel's delay (open)
   The crossings above show that at a 20 ps step cap the channel model's ladder delays the 1 GHz clock by about 10 ps more than at a 1 ps cap, and the data by 1.4 to 5.5 ps on average, more after short runs of bits than after long ones. The clock_delay, clock_lane and lane decks share that cap, and the clock and data lanes cross equal channels, so much of the lag is common to both, but the difference between the clock's and the data's lag (about 5 to 8 ps) enters every sampling phase that these decks measure, and with it the trained setting and the sampling_centre rows. It was found while checking the transmitter above and has not been measured on the whole decks.

CI time and CPU of these changes
   The table gives each bench's runs and CPU seconds as the runs printed them (``cpu_s``). The deck benches print no CPU time, so their column holds the wall time of their runs, which on an idle core is their CPU time. 2e20a7a is the CI run of that commit on the earlier machine (runs as they were then, before the changes of this section); ec656ce and 09c162f are ``.ci/run`` on clean clones on this machine (2026-12-21), the first before the three changes above and the second with them.

   ================  ======================  =================  =================
   bench             2e20a7a, runs (CPU s)   ec656ce (CPU s)    09c162f (CPU s)
   ================  ======================  =================  =================
   lane              3 (about 4200)          3 (1740)           3 (1198)
   lane_lp           1 (1792)                1 (793)            1 (564)
   lane_fast         1 (1268)                1 (519)            1 (342)
   offset            33 (4344)               33 (1046)          33 (941)
   clock_lane        30 (2943)               30 (1184)          30 (928)
   clock_delay       9 (6122)                7 (1706)           7 (1249)
   model             3 (1504)                3 (557)            3 (484)
   delay_change      3 (1892)                3 (1114)           3 (914)
   flow              1 (1125)                1 (589)            1 (581)
   logic             1 (not printed)         1 (35)             1 (32)
   sampler (wall)    5 (not printed)         5 (489)            5 (468)
   demux (wall)      3 (not printed)         3 (323)            3 (358)
   wake (wall)       6 (not printed)         6 (276)            6 (293)
   other decks       (not printed)           (198)              (186)
   ================  ======================  =================  =================

   The command benches took 9283 CPU s in the run of ec656ce and 7233 in that of 09c162f (155 and 121 CPU minutes), and every run of the spec check 10,478 and 8432 core seconds. Benches that the changes did not touch moved by up to 11 % between the two runs (offset -10 %, demux +11 %), which is the spread of one run against another on this machine. The wall time of ``.ci/run`` was 1768 s (29.5 minutes) for ec656ce and 1225 s (20.4 minutes) for 09c162f: the spec check 1356 and 1059 s, the faults 282 and 70 s. Scaled by the factor of 2.26 that ec656ce shows between the project's CI (3997 s) and this machine, 09c162f would take about 46 minutes there, under the 60-minute limit and over the 30-minute aim, which stays open (``signoff/pending``, ci_time). The project's CI has not run 09c162f, and the scaling assumes that this machine ran at the same speed in both runs, which the next runs showed it need not. A second ``.ci/run`` on a clean clone of commit 268be45, which adds only documents and tests to 09c162f, gave the same figures in every row and lane table of the datasheet in 1245 s (the spec check 1070 s, the faults 76 s), and a third on commit 7e65e40, an hour later and with one more line of documents, gave them again in 1594 s (the spec check 1388 s, the faults 81 s), with every bench 21 to 48 % dearer than in the run of 268be45 on the same code. The speed of this machine therefore moves by up to a third between runs, and a whole CI run here compares with another only to within that.

   Estimated from the side-by-side runs instead, the changes take about 13 % off the spec check's work (the lanes about 20 %, clock_delay about 22 % with its four saved cell runs, clock_lane 13 %, delay_change 14 %, the model's clock line about 15 %, the rest unchanged, weighted by their shares of the run of ec656ce), and the faults check falls from 282 to about 75 s. On the project's CI, where ec656ce took 3997 s, that gives about 52 minutes: set-up about 5, the spec check about 44 and the faults about 3. This too is an estimate until the project's CI has run the change.

   Against the plan's budget of 250 CPU minutes, set from runs on the earlier machine, the command benches took 121 CPU minutes in the run of 09c162f and 161 in that of 7e65e40, about 272 and 363 at the factor of 2.26. From the run of 09c162f the benches over their lines of the budget are clock_delay (about 47 CPU minutes against 35), clock_lane (35 against 25), offset (35 against 30), delay_change (34 against 25), flow (22 against 19), the three lanes (45.1 against 45) and the model (18.2 against 18), and lane_lp with lane_fast (34 against 35) is within its line; from the run of 7e65e40 every line is over.

CPU of the common-mode loop, the auxiliary-pair trim and the cold lane
   The CI run of 53474dc (clean clone, empty HOME, eight cores of their own, 2026-12-22) took 1675 s where that of 66ddaf4 took 1438 s on the same machine: the spec check 1465 s against 1246 s, and the faults 82 s against 73 s. The command benches took 9882 CPU s against 8533. The lanes took 2026 CPU s in four runs against 1484 in three, because the lane at ss and -40 C (482 CPU s) is new and every lane deck holds more CTLE and sampler devices (the lane at tt 525 CPU s). The offset bench took 1651 CPU s against 1158 (+43 %), the sampler's added nodes and the CTLE's loop, as the bench of tt run side by side had shown (366 against 320 s). clock_delay took 1524 against 1319 (+16 %), the model 620 against 538 (+15 %), clock_lane 1165 against 1097 (+6 %), and delay_change, which holds neither block, 1047 against 1090. The sampler bench ran nine times for 909 s of wall time against five for 573 s, so each run costs less than the varactor sampler's did (at most 112 s against 134 s). An earlier CI run of 8f7ab39 on the same design was started beside the crossed-corner wake runs for its first minutes and took 1934 s. It stopped on the offset bench at ss sample 3 (Block benches, Offset bench stopped on flips that disagree) and gave every other figure of 53474dc exactly.

Figures moved since the CI run of 2e20a7a
   Every row figure that differs between the CI run of 2e20a7a and that of 09c162f, at the corners where it differs, with the CI run of ec656ce between them (all three ``.ci/run``; ec656ce and 09c162f on clean clones on this machine, 2026-12-21), and the lanes' printed figures. The causes:

   - a: the extracted CTLE as Magic's netlist with its parallel fingers merged (CTLE, Parallel fingers merged).
   - b: the same, through the mismatch draws: a merged device takes one draw where its fingers took ten, so each offset sample is another draw of the CTLE.
   - c: each clock_delay setting run as its own clock lane, the channel runs timed from the channel model's flight with settled crossings, and the reference setting (Clock path, Cell-run copies behind controlled sources and Channel run timed for one channel; Reference setting of the clock_delay bench, above).
   - d: the clock_lane operating point by source stepping (Operating point of the clock_lane bench, above).
   - e: the sampler's resolve run at a 10 ps step (Sampler threshold search, above).
   - f: the transmitter without breakpoints (above).
   - g: clock_delay with the ten training settings away from each corner's own temperature (above).
   - h: the lane compares the received words that fall inside the sent window at every searched latency, and how many do moves by a word with the word clock's phase at the start.

   The centre rows move with the whole line's phase against the eye, and where another setting becomes the best by up to half a step, so causes c and f move them by a few ps each way; every one stays met with at least 13.8 ps of margin. The change_* rows at ss are set by short pulses where a code change meets a clock edge (Clock path), and their width moved by up to 15.2 ps when the clock's arrival moved by about a ps (f); these rows were missed before and are missed now, listed in ``signoff/pending``.

   .. list-table::
      :header-rows: 1

      * - figure
        - corners
        - 2e20a7a
        - ec656ce
        - 09c162f
        - cause
      * - prbs_bits (bits)
        - tt
        - 275
        - 269
        - 275
        - h
      * - ctle_eye (mVppd)
        - ss
        - 182.4
        - 181.2
        - 181.7
        - a, f
      * - energy (pJ/bit)
        - tt
        - 7.604
        - 7.571
        - 7.588
        - a, f
      * - model_agreement (%)
        - tt, ss, ff
        - 2.97, 4.54, 2.42
        - 3.36, 5.27, 2.87
        - 3.19, 4.99, 0.93
        - a, f; it follows the lane's CTLE eye below
      * - ctle_boost (dB)
        - ss, 125 C
        - 10.8441
        - 10.8476
        - 10.8476
        - a
      * - offset_trimmed (mV)
        - tt, ss, ff
        - 6.094, 5.156, 7.969
        - 6.094, 4.219, 7.031
        - 6.094, 4.219, 7.031
        - b; ss and ff one trim step lower, on other samples
      * - offset_frozen (mV)
        - tt, ss, ff
        - 8.906, 29.53, 12.66
        - 7.969, 8.906, 12.66
        - 7.969, 8.906, 12.66
        - b; the ss sample whose samplers read before regenerating at -40 C (CTLE, output common mode) is no longer drawn, and the row is met
      * - trim_range (mV)
        - ss
        - 27.61
        - 26.99
        - 26.99
        - a, within the search's 1 mV resolution
      * - clock_phase (ps)
        - tt, ss, ff
        - 16.53, 11.73, 11.95
        - 16.53, 11.37, 11.97
        - 16.76, 11.86, 12.08
        - d, f
      * - delay_step (ps)
        - ss
        - 38.66
        - 37.46
        - 37.66
        - c (-1.2 ps), f (+0.2 ps)
      * - delay_range (ps)
        - ss
        - 243.3
        - 240.7
        - 241.5
        - c, f
      * - delay_monotonic (ps)
        - tt, ss, ff
        - 22.91, 27.94, 17.01
        - 23.13, 30.78, 16.35
        - 22.89, 30.21, 17.00
        - c: the smallest step at ss is a carry, which each copy on its own lane made 3 ps larger; f
      * - sampling_centre (ps)
        - tt, ss, ff
        - 0.47, 10.81, 3.57
        - 1.17, 9.89, 4.28
        - 0.04, 11.19, 4.07
        - c, f
      * - sampling_centre_cold (ps)
        - tt, ss at -40 C
        - 10.29, 0.46
        - 9.99, 4.30
        - 10.19, 2.99
        - c (ss +3.84 ps), f and g (ss -1.31 ps)
      * - sampling_centre_hot (ps)
        - tt, ff at 125 C
        - 6.98, 0.05
        - 11.42, 0.63
        - 9.83, 1.42
        - c (tt +4.44 ps), f and g (tt -1.59 ps)
      * - sampling_centre_lp (ps)
        - tt, ss, ff
        - 3.80, 18.15, 2.32
        - 6.46, 15.04, 4.70
        - 5.47, 15.05, 5.05
        - c (up to 3.1 ps), f
      * - sampling_centre_lp_cold (ps)
        - tt, ss at -40 C
        - 2.90, 7.97
        - 0.52, 9.27
        - 0.04, 9.46
        - c (tt -2.38 ps), f and g
      * - sampling_centre_lp_hot (ps)
        - tt, ff at 125 C
        - 10.47, 3.82
        - 7.34, 6.96
        - 8.24, 6.52
        - c (tt -3.13, ff +3.14 ps), f and g
      * - eye_width_1g (UI)
        - tt, ss, ff
        - 0.8834, 0.8625, 0.8960
        - 0.8825, 0.8641, 0.8961
        - 0.8825, 0.8641, 0.8961
        - a
      * - eye_width_2g (UI)
        - tt, ss, ff
        - 0.7648, 0.7577, 0.7679
        - 0.7633, 0.7594, 0.7676
        - 0.7633, 0.7594, 0.7676
        - a
      * - change_clk_high (ps)
        - tt, ss, ff
        - 427.8, 194.0, 435.4
        - 427.8, 194.0, 435.4
        - 427.6, 201.4, 435.3
        - f
      * - change_clk_low (ps)
        - tt, ss, ff
        - 292.3, 202.6, 344.1
        - 292.3, 202.6, 344.1
        - 294.4, 187.4, 344.3
        - f
      * - change_clkb_high (ps)
        - tt, ss, ff
        - 349.2, 364.4, 343.6
        - 349.2, 364.4, 343.6
        - 348.7, 368.2, 344.5
        - f
      * - change_clkb_low (ps)
        - tt, ss, ff
        - 409.6, 254.9, 429.6
        - 409.6, 254.9, 429.6
        - 411.4, 246.4, 430.0
        - f
      * - sampler_resolve (ps)
        - tt, ss, ff
        - 257.7, 336.3, 200.4
        - 257.3, 335.9, 199.9
        - 257.3, 335.9, 199.9
        - e
      * - sampler_resolve_cold (ps)
        - tt, ss
        - 274.6, 389.1
        - 274.0, 388.7
        - 274.0, 388.7
        - e; ff no longer runs twice
      * - sampler_step_cold (mV)
        - ff
        - 6.078
        - not run
        - not run
        - ff's own temperature, judged by sampler_step
      * - input_offset (mV)
        - tt, ss, ff
        - no row
        - 1.080, 1.132, 0.987
        - 1.080, 1.132, 0.987
        - new row
      * - lane CTLE eye, printed (mVppd)
        - tt, ss, ff
        - 181.17, 182.40, 158.70
        - 180.52, 181.18, 158.03
        - 180.81, 181.66, 161.07
        - a, f: at ff +3.04 mV with the same codes
      * - lane sampling error, printed (ps)
        - tt, ss, ff
        - 11.4, 38.9, -29.5
        - 10.8, 38.0, -30.2
        - 40.8, 40.0, -24.7
        - f: at tt the trained setting moved from 7 to 8, one fine step; at ff +5.5 ps with the same setting
      * - lane energy, printed (pJ/bit)
        - ss, ff
        - 7.039, 8.617
        - 7.013, 8.574
        - 7.013, 8.576
        - a
      * - lane_lp CTLE eye, energy, sampling error
        - tt
        - 160.03, 10.443, -198.9
        - 159.50, 10.369, -201.8
        - 159.39, 10.370, -199.5
        - a, f
      * - lane_fast CTLE eye, energy, sampling error
        - tt
        - 147.76, 6.369, 8.7
        - 146.81, 6.343, 8.0
        - 150.06, 6.345, 14.9
        - a, f: eye +3.25 mV and sampling +6.9 ps with the same codes


CPU of the segmented, retimed line
   The CI run of a9eb7f5 (clean clone, empty HOME, eight cores of their own, 2026-12-23) took 2294 s where that of 53474dc took 1675 s on the same machine: the spec check 2024 s against 1465 s and the faults 101 s against 82 s. The command benches took 15115 CPU s against 9882.

   =============  ======  =========  =======  =======  =======  ==========================================================
   Bench          runs    53474dc    a9eb7f5  1ccfcc9  dd2c7d4  what changed up to 1ccfcc9
   =============  ======  =========  =======  =======  =======  ==========================================================
   lane           4       2026       2700     2035     2468     the line in the lane deck and in its clock-line runs
   clock_delay    7       1524       2446     2019     2837     the line in each cell run; the run's tail
   offset         33      1651       2081     1570     1916     nothing
   delay_change   3       1047       1796     1370     1506     the line and 16 in place of 5 register flops
   clock_lane     30      1165       1316     1202     1516     the line and the converter's third inverter
   sampler        9       909        1080     816      951      nothing
   lane_lp        1       about 560  1022     799      974      the line, lp_mode's slower stages, the clock-line runs
   flow           1       about 686  899      721      803      the logic's retune and search (3122 cells)
   model          3       620        837      669      772      the line in the clock-line runs
   lane_fast      1       about 340  610      442      533      the line
   total                  9882       15115    11916    14382
   =============  ======  =========  =======  =======  =======  ==========================================================

   The CI run of 1ccfcc9, the same code with later notes (clean clone, empty HOME, 2026-12-23, with one lane_lp run of a scratch tree beside it for its first 16 minutes), took 1922 s: the spec check 1710 s and the faults 78 s, and the command benches 11916 CPU s. Its offset and sampler benches took 5 and 10 % less than in the run of 53474dc, so against that run the line adds about a fifth to the command benches, most of it in clock_delay (+32 %), delay_change (+31 %), lane_lp (+43 %) and lane_fast (+30 %).

   The offset and sampler benches, which this change did not touch, took 26 % and 19 % more than in the run of 53474dc, so this machine ran about a fifth slower in this run, and the line's own share is smaller than the totals suggest: the runs of the final line on 2026-12-22, eight at a time on the same machine, took 462 to 473 CPU s for delay_change (561 to 618 here) and 528 s for the lane at tt (676 here). Against the first retimed form the final line costs less in every bench that was measured on both (CPU of the retimed line, above), and the project's CI ran that form for 2777 s before its datasheet step failed on lane_fast (Two-period window with one edge, above). The 60-minute limit holds on this machine, with 21.8 minutes to spare in the slower run and 28.0 in the faster. At the factor of 2.16 between the two machines that ran 53474dc (27.9 and 60.4 minutes) the run of 1ccfcc9 would take about 69 minutes on the slower one, so the limit is not shown there (``signoff/pending``, cpu_budget and ci_time).

   The CI run of dd2c7d4, the line of 200 uA bias with the clock_delay reference settings of its first run (clean clone, empty HOME, 2026-12-23), took 2203 s: the spec check 1963 s, the faults 91 s and the command benches 14382 CPU s. The run of 3b68242 before it, with the former reference settings, took 2127 s and 13900 CPU s (clock_delay 2860 s). The offset and sampler benches took 22 and 17 % more than in the run of 1ccfcc9, so the machine ran about a fifth slower, and against them the bias adds little. clock_delay rose by 41 %, and beyond the machine's fifth most of that is the run at tt and 125 C, where the composed best moved from the reference setting 27 to 4 and took its own channel run (633 CPU s, against 346 to 410 s for the other six). At the factor of 2.16 the run would take about 79 minutes on the slower machine. The run of 471acf7, the same code with the notes of that run, took 1975 s (spec check 1739 s, faults 77 s) and 12897 CPU s, with the same figures. The run of 64ca567, whose offset bench loads ib_delay with the line's own diode, took 2164 s (spec check 1904 s, faults 85 s) and 14043 CPU s, with offset 2012 s in its 33 runs.

CPU of the trim model and the shared machine
   The CI run of e8c80cb, with the offset bench's trim pairs, its reltol of 1e-4 and the trim model of each code (clean clone, empty HOME, 2026-12-23), took 3446 s and 15978 CPU s of command benches, against 2164 s and 14043 CPU s for 64ca567. For 49 of its 57 minutes three layout extractions of another worker, stuck at full load, and that worker's benches shared the eight cores, so every bench ran slower: the lanes took 2789 against 2556 CPU s, clock_lane 1457 against 1421 and clock_delay 2426 against 2549 with one channel run fewer at tt and 125 C. The offset bench took 3485 CPU s against 2012. In runs of their own, two at a time, its ten samples took 844, 1090 and 828 CPU s at tt, ss and ff (``signoff sim``, 2026-12-23), about 2940 s with the nominal runs, so the load added about a sixth to it. The run time of this run is not a measure of the design, and no unshared run of this code was made.

   The CI runs of b79b801 and 7f8b0fe, the same circuits and benches with changes to the documents and the datasheet's wording alone (clean clones, empty HOME, 2026-12-24, one after the other on one machine with eight cores of its own and no other work), took 2416 and 2816 s (spec check 2104 and 2494 s, faults 104 and 100 s) and 15646 and 18619 CPU s of command benches. In the second run every bench but lane_fast took 15 to 27 % more than in the first: offset 2965 and 3464, clock_delay 2788 and 3358, the four lanes 2537 and 2873, delay_change 1578 and 1937, clock_lane 1473 and 1877, sampler 993 and 1196, lane_lp 992 and 1158, flow 855 and 1051, model 785 and 996, lane_fast 572 and 574, logic 108 and 135 CPU s. Their figure, lane, CTLE and fault tables in the datasheet equal each other and those of e8c80cb. The machine's speed thus moved by a sixth within the hour, so single runs resolve no difference in CPU smaller than that: the 266 CPU minutes of e8c80cb on the shared machine lie between the two, and what the sharing cost it in CPU is not known; in wall time it ran 10.5 to 17.1 minutes longer than these two. The offset bench's rise over 64ca567 (2965 and 3464 against 2012 CPU s) exceeds that spread, and the first run's figure equals that of its runs of their own with the trim pairs and reltol of 1e-4 (about 2940 CPU s), while the second's lies a sixth above it, as most benches' do. The command benches stay over the plan's 250 CPU minutes in both runs, and at the factor of 2.16 the runs would take about 87 and 101 minutes on the slower machine (``signoff/pending``, cpu_budget and ci_time).
