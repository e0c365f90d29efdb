Design review
=============

The column plan was reviewed before any circuit was designed, and the findings below were fixed in the plan. A second set of cases was raised against the plan later and checked against the first transistor cut, and the first transistor cut was then read as a whole, which gave six repairs. Each finding has the test or run that covers it. The op-amp core is the extracted layout in every column bench, and every other block is its schematic. Results come from the runs given in the last column: the whole sign-off run (``signoff run signoff/wheelsum.toml`` in the clean-clone CI run of 2026-12-26, commit d71ea07, unless another run is named), the crossing runs (``make crossings``) and the short runs kept as make targets.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A trim ladder hung from the reset level on a constant current moves with the rsil temperature coefficient, about 2 mV over 27 to 85 C at a high code.
     - serious
     - Ratiometric ladder of 32 equal rsil units between vrst_hi and vrst_lo, so every tap is a ratio of units.
     - Offset row over 0, 27 and 85 C on 16 seeds, after a zero and after a full-scale conversion: 0.59 mV worst after trim, at 85 C (limit 2 mV, extracted core, see findings 17 to 19). ``make ladder-taps`` (schematic with the pmos tree, runs of 2026-12-26 at typical at 0 and 85 C, and at slow_cold and fast_hot): the tap moves against the divider ratio by at most 0.84 uV at typical and 1.30 uV at fast_hot (code 16), at codes 0, 16 and 31.
   * - 2
     - S_cmp passing 0.56 V at slow_cold, 1.08 V is tens of kOhm with short devices, a pole near the crossover, and the loop was judged only at 0.32 and 0.8 V.
     - serious
     - S_cmp with a 8u/1u nmos and a 8u/0.13u pmos. The loop is judged at 0.32, 0.56 and 0.8 V for both weight patterns.
     - ``make switch-ron`` (slow_cold): 1.83 kOhm at worst, at 0.60 V (budget 3 kOhm). Phase-margin rows at every corner: 59.8 degrees worst, at fast_hot (extracted core of the cascoded op-amp, clean-clone CI run of commit bbcf315).
   * - 3
     - A zero placed for the all-ones crossover leaves the all-zeros and reset loops crossing far above it.
     - serious
     - The zero is set against gm1/Cc and the loop is judged at both patterns and in reset. A row of the project's own holds the zero between 1.0 and 1.4 gm1/Cc.
     - Phase-margin rows: each corner's lowest margin over all-one and all-zero weights at out = 0.32, 0.56 and 0.8 V lies within 59.8 to 62.9 degrees, a spread of 3.1 degrees. That grid holds the all-zero states below 0.8 V, which no conversion reaches, and over the states that conversions reach the spread is larger (datasheet, 'Results'). Reset-stability row: 47.3 degrees worst at fast_hot (limit 45). Zero-placement row: 1.12 to 1.28 gm1/Cc (all on the extracted core of the cascoded op-amp, clean-clone CI run of commit bbcf315).
   * - 4
     - In test mode the latch was strobed while out was already moving back to the reset level.
     - serious
     - The phase generator skips every other reset and strobes the latch in its place. The latch has a dynamic preamplifier with nmos and pmos input pairs ahead of the StrongARM.
     - Self-test row at every corner: no wrong decision. ``make latch-decisions`` (slow_cold, 0.30, 0.56 and 0.82 V at 5 mV overdrive): no wrong decision, 16.1 ns worst decision time from the strobe, of which 11 to 17 ns is the designed firing delay.
   * - 5
     - wl_all and thr_sel reached no block, so a checkerboard left the full pattern at 0.56 V.
     - moderate
     - test_control ORs wl_all into every word line, forces din and the write enable, and selects the threshold with two switch cells.
     - Column bench: checkerboard, then ones through wl_all alone, full scale at 0.320 V at typical. Mac row 5.00 mV worst at fs_hot (limit 15 mV).
   * - 6
     - The reset recharge of out through tap, mux and S_pre took most of the reset time.
     - moderate
     - Tap under 0.4 kOhm, a pmos tree and a 16u S_pre.
     - ``make reset-recharge`` (slow_cold, after a full-scale conversion, with the op-amp and the summing node's loads since finding 17): out within 0.1 mV of its level in a reset held for 300 ns 23.3 ns after S_pre closes, and the summing node 29.4 ns after the clk rise, 16.2 ns before S_rst opens (run of 2026-12-26, since finding 24). The earlier bench, from ideal sources, gave 16.98 ns against a budget of 20 ns; with the op-amp in place out also follows the summing node's recovery through Cf.
   * - 7
     - The CPU time of the benches had no count and overran the 30-minute aim.
     - moderate
     - A count of periods for every bench, four parallel random sets, and an offset code computed from one measured step and confirmed by one run.
     - The whole CI run took 1170 s of wall time and 8307 CPU-seconds on 8 cores (see finding 23).
   * - 8
     - Replica stack headroom at slow_cold depends on device lengths.
     - open in the plan
     - Rc and its replica device at 2 um, so their thresholds are low.
     - ``make bias-op`` (slow_cold, 1.08 V, schematic): vrc 234 mV below vdd (budget 150 mV), replica source 74 mV clear of triode, tail 63 mV clear.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Status
     - Fix
     - Test or run, and result
   * - 1
     - A settling bench that takes its final value at the end of the compute phase hides an output still moving there.
     - fixed
     - The settling bench holds clk low for 310 ns after the step, takes the final value 305 ns after the clk fall and measures from that fall.
     - Settling row: 24.5 ns worst at fast_hot (extracted core). The measurement has known-answer decks (exponential and ringing steps).
   * - 2
     - Phase margin, its spread and settling are binding on the extracted core, and no configuration judges them there.
     - fixed
     - The op-amp core is drawn by layout/opamp.py. signoff/opamp.toml judges it alone (DRC, LVS and the core loop-gain row), and signoff/wheelsum.toml places the extracted core in every column bench.
     - signoff/opamp.toml: SIGNOFF PASS. Every locked row of the column is met with the extracted core (Results in the README).
   * - 3
     - A test-mode toggle with no defined start lets the sequencer read a stale decision.
     - already handled
     - The toggle is held cleared while test is low and flips only at clk fall, so the first clk rise after test goes high resets and the second strobes. test must change while clk is low.
     - phase_gen bench at five corners: no sequence error. Self-test row at every corner: no wrong decision. The sequencer rule is in its open item.
   * - 4
     - wl_all opens every cell but leaves the write driver off, so sixteen cells fight on floating bit lines.
     - already handled
     - test_control drives we_out = we or wl_all.
     - Column bench writes ones through wl_all with we and din low, then counts 16: 0.320 V at typical, mac row met at every corner.
   * - 5
     - Thresholds change with each pattern, and the sequencer and the tester have no handshake.
     - not built yet
     - The sequencer gets a per-pattern request output and a thresholds-ready input, and waits for it before a decision.
     - Listed in the open item of the sequencer.

Review of the first transistor cut
----------------------------------

The first transistor cut met every row on nominal devices. Read as a whole, its netlists, benches and runs gave the six repairs below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The self-test latch's 1u/0.3u inputs gave an offset that made 5 of 16 mismatch seeds decide wrongly at 10 mV of overdrive at slow_cold and at fast_hot, against windows of 15 mV of which the column's own error uses up to 4.5 mV.
     - serious
     - A dynamic preamplifier with 20u/1u nmos and 12u/1u pmos pairs ahead of the StrongARM, which fires 11 to 17 ns after strobe rises. A trip-point bench (latch_trip) finds the offset by bisection at 0.32, 0.56 and 0.80 V.
     - Rows latch_offset_low, _mid and _high (16 seeds at slow_cold and fast_hot): sigma 1.61 mV worst, at 0.32 V and slow_cold (limit 2 mV). Row latch_window_mismatch: no wrong decision. ``make latch-mismatch`` (16 seeds at 10 mV): no wrong decision at either corner, decision time 11.2 to 16.2 ns, kickback on inp 26 to 30 mV over the strobe.
   * - 2
     - The compensation zero sat near 0.8 gm1/Cc, so with all weights zero the loop gain above it levelled off above one.
     - serious
     - Rc and M9 as two 3.25u/2u units each and M6 as five 4u/1u units. The zero_ratio bench prints 1/(gm1 (Rc - 1/gm6)) from the operating point of the extracted core, and bias_op prints it for the schematic.
     - Row zero_placement: 1.10 (slow_cold) to 1.26 (fast_hot) on the extracted core (limit 1.0 to 1.4). Row zero_mismatch: 1.03 to 1.33 over 16 seeds at slow_cold and fast_hot. ``make bias-op``: 1.12 at slow_cold on the schematic.
   * - 3
     - The loop benches left the latch off out, so the loop was not broken with the whole closed-loop load.
     - moderate
     - The strongarm_latch hangs on out with its strobe low in the loop fixture of both phases.
     - Phase-margin and reset-stability rows, as in the plan review above, with the latch in place.
   * - 4
     - switch_ron sized the threshold switch 1u/0.13u where test_control uses another size, and the latch bench kept a failed measure's value from the previous strobe.
     - moderate
     - switch_ron's threshold switch has the sizes of test_control (1u/0.5u nmos, 2u/0.2u pmos). The latch bench clears every measure before each strobe and counts a failed one.
     - switch_ron at slow_cold (the corner of ``make switch-ron``, run here by ``make crossings``): threshold switch 11.9 kOhm at worst. latch at slow_cold (the corner of ``make latch-decisions``): no wrong decision, no failed measure.
   * - 5
     - Five bits of 0.5 mV give 32 levels, so the trim is not a symmetric 8 mV either side.
     - minor
     - The step is kept, and the range as built is stated.
     - README and design notes: -8.0 mV at code 0 to +7.5 mV at code 31, about code 16.
   * - 6
     - Multi-line comments in strongarm_latch.sp and phase_generator.sp, a summary header on benches/offset.tcl and a semicolon in circuits/integrator.sp.
     - minor
     - Shortened to labels and one-line reasons, header removed.
     - Read in the files named.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges, outside the sign-off (``make crossings``, benches/crossings.toml, nominal devices, run of 2026-12-26 on commit 65c73cf, with the cascoded op-amp). The column benches (settling, memory) and the loop and gain benches use the extracted op-amp core and every other bench is schematic. fast_hot_low_supply is ff at 1.08 V and 85 C. slow_cold_fast_passives is ss at 1.08 V and 0 C with the bcs rsil and cap_cmim, and fast_hot_slow_passives is ff at 1.32 V and 85 C with the wcs ones. No block stopped working and no row was missed. An earlier run with m14 at 2.2u, on commit 5dd4f02, missed the open-loop gain row at out = 0.8 V at fast_hot_low_supply with 65.96 dB, and m14 was widened to 2.4u (design notes, 'Open-loop gain of 66 dB').

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - slow_cold
     - fast_hot_low_supply
     - slow_cold_fast_passives
     - fast_hot_slow_passives
     - Limit
   * - open_loop, gain at out = 0.32 and 0.8 V (dB)
     - 71.5, 72.4
     - 66.8, 66.1
     - 71.5, 72.4
     - 67.1, 68.6
     - at least 66 (own row)
   * - loopgain, phase margin (deg)
     - 62.8
     - 59.4
     - 57.5
     - 65.2
     - at least 55
   * - loopgain_reset, phase margin (deg)
     - 54.3
     - 46.2
     - 47.9
     - 53.6
     - at least 45
   * - settling (ns)
     - 25.8
     - 26.1
     - 24.2
     - 27.3
     - at most 60
   * - memory (mV)
     - 0.21
     - 0.28
     - 0.21
     - 0.19
     - at most 0.5
   * - zero_ratio (x gm1/Cc)
     - 1.12
     - 1.26
     - 1.12
     - 1.28
     - 1.0 to 1.4
   * - row_charge, charge of a weight of one and of zero (fC)
     - 13.17, -0.001
     - 10.84, 0.013
     - 10.84, -0.001
     - 13.18, 0.015
     - reported
   * - switch_ron, S_cmp worst (kOhm)
     - 1.83
     - 0.85
     - 1.83
     - 0.62
     - budget 3
   * - switch_ron, threshold switch worst (kOhm)
     - 11.9
     - 4.34
     - 11.9
     - 2.95
     - reported
   * - trim_taps, worst tap against the divider ratio (uV)
     - 0.30
     - 2.61
     - 0.26
     - 1.49
     - reported
   * - reset_recharge after full scale, out to 0.1 mV after S_pre closes and summing node to 0.1 mV after the clk rise (ns)
     - 24.0, 29.4
     - 25.0, 31.8
     - 24.0, 29.0
     - 20.5, 26.2
     - before S_rst opens near 45
   * - phase_gen, sequence errors and least gap (ns)
     - 0, 1.20
     - 0, 1.08
     - 0, 1.20
     - 0, 0.85
     - no error
   * - latch, wrong decisions and decision time (ns)
     - 0, 16.1
     - 0, 14.1
     - 0, 13.9
     - 0, 13.4
     - no error
   * - latch_window, wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - column_slice, cells in error
     - 0
     - 0
     - 0
     - 0
     - 0
   * - control_logic, wrong outputs
     - 0
     - 0
     - 0
     - 0
     - 0

The least margins are the open-loop gain at out = 0.8 V at fast_hot_low_supply, 0.08 dB above the project's own 66 dB, where the second stage's pmos load has 0.28 V across it, and the compute-phase phase margin at slow_cold_fast_passives, 2.5 degrees above the specification's 55 degrees, because the bcs cap_cmim lowers Cc and raises the crossover while the slow second stage keeps its pole. The reset loop at fast_hot_low_supply keeps 1.2 degrees, and it is also where the summing node takes longest to recover in reset, 31.8 ns, which leaves 13.6 ns before S_rst opens. The row's charge follows the cap_cmim corner (10.84 fC with bcs, 13.18 fC with wcs), as Cf does, so the row step holds its ratio.

Mismatch
--------

These rows run with fixed seeds in the sign-off of the clean-clone CI run of 2026-12-26 on commit bbcf315, with the cascoded op-amp, on the shortest bench that shows each case.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 34

   * - Row
     - Case
     - Limit
     - Result and least margin
   * - offset (the specification's)
     - output offset after trim, 16 seeds at typical over 0 to 85 C
     - at most 2 mV
     - 0.43 mV worst (seed 9 at 85 C, after a full-scale conversion), 1.57 mV of margin (extracted core)
   * - offset_in_use
     - the same runs, judged after a zero and after a full-scale conversion
     - at most 1 mV
     - 0.43 mV worst, 0.57 mV of margin (extracted core)
   * - loop_mismatch
     - compute-phase phase margin, 16 seeds at typical
     - at least 55 deg
     - 62.1 to 63.6 deg, 7.1 deg of margin (extracted core)
   * - zero_mismatch
     - lead zero over gm1/Cc from the operating point, 16 seeds at slow_cold and fast_hot
     - 1.0 to 1.4
     - 1.05 (slow_cold) to 1.35 (fast_hot), 0.05 of margin at each bound (extracted core)
   * - weight_cell_mismatch
     - a write of each value and a hold through compute periods, 16 seeds at sf_cold and fs_hot
     - no cell in error
     - no cell in error in 32 runs (extracted rows, clean-clone CI run of commit 262be39); with schematic rows the slowest write of all sixteen cells through wl_all took 0.41 ns
   * - latch_window_mismatch
     - 0.80, 0.56 and 0.32 V, 10 mV inside and outside each window threshold, 16 seeds at slow_cold and fast_hot
     - no wrong decision
     - no wrong decision in 32 runs. The largest offset met by latch_trip is 2.7 mV, so 7.3 mV of the 10 mV overdrive is left (schematic)
   * - latch_offset_low, _mid, _high
     - trip point at 0.32, 0.56 and 0.80 V, 16 seeds at slow_cold and fast_hot
     - sigma at most 2 mV
     - sigma 1.62, 1.10 and 1.25 mV worst, 0.38 mV of margin at 0.32 V and slow_cold (schematic)

Three blocks whose accuracy rests on matching were also run with 16 seeds outside the sign-off (runs of 2026-12-26). The open-loop gain of the cascoded core at its hot corners is 66.83 to 67.43 dB at out = 0.32 V and 68.31 to 68.91 dB at 0.8 V at fast_hot, and 67.51 to 68.27 dB and 67.34 to 68.39 dB at fs_hot (open_loop, extracted core). One row delivers 11.94 to 12.05 fC at sf_cold and 11.95 to 12.05 fC at fs_hot for a weight of one (sigma 0.030 fC, 0.25 %), every seed wrote both values, and a zero-weight row delivers under 0.009 fC (row_charge, schematic). The drawn row delivers 12.13 to 12.26 fC at sf_cold and at fs_hot (sigma 0.035 fC), every seed wrote both values, and a zero-weight row delivers 0.007 to 0.018 fC (row_charge with 16 seeds, runs of 2026-12-26 on commit 262be39, extracted row). The drawn Cf spreads by a sigma of 0.24 to 0.29 fF (0.065 %) over 16 seeds at typical, slow_cold and fast_hot (feedback_cap, runs of 2026-12-26 on commit a6ba723, extracted array). Its ratio to twenty kit units then reads 1.007 to 1.022, and the row's ratio to a kit unit 1.006 to 1.019, because each bench's single reference unit carries a mismatch of its own (sigma 0.27 %); the rows on both ratios are judged without mismatch. Cf over twenty row units is 0.9967 to 1.0068 at typical (sigma 0.23 %, feedback_cap, schematic), so a row's step spreads by about 0.07 mV from seed to seed.

Review of the model, the sequencer and the flow
-----------------------------------------------

The model, the sequencer and its flow were read against the column's netlists and the phase generator, and each case below was run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 11
     - The benches start from a DC operating point, and the first conversion after it lies 1.3 mV (typical) to 3.3 mV (fs_hot) from every later one. A model fitted to it reads the row step as 32.7 mV at fs_hot, and the offset bench judged a start-up figure.
     - serious
     - First fixed by leaving the first conversion out; that hid the memory of finding 17, and since the 45 ns reset no bench leaves a conversion out.
     - Memory row (finding 17): the first conversion lies within 0.29 mV of a zero after a zero at every corner (2 pF on the ibias pin, clean-clone CI run of commit 7cc393e). Model bench: 0.06 to 0.26 mV between model and transistors over the five corners, first conversion included (limit 5 mV), and 29.8 mV at typical with the planted fault that wires one row to its neighbour's input.
   * - 12
     - The tester may take many microseconds to settle the thresholds. A sequencer that raised test as soon as it asked would strobe against the previous pattern's thresholds.
     - serious
     - Four-phase handshake: thr_req names the pattern, test and thr_sel wait for thr_ready through two flops, and the next request waits for thr_ready to fall.
     - sequencer bench: thresholds ready after 50 us gives a correct pass, the handshake checker counts no error, and no strobe or test step comes before thr_ready (failures = 0 in the same sign-off run, and 18 failed checks with the planted fault that expects the wrong value against the low threshold).
   * - 13
     - The toggle rule: the first clk rise after test resets and the second strobes. A sequencer that read the decision after the first rise, or changed test, pattern or thr_sel while clk is high, would judge an output that was never reset or move the rows within a conversion.
     - serious
     - Every sequencer flop takes the clk fall. Each threshold gets its own reset and strobe, and the decision is read at the fall after the strobing rise.
     - sequencer bench (with the 45 ns high time since finding 17): no output moved while clk was high, and a good column passes while stuck decisions, a 20 mV offset and a 4 percent gain error fail (failures = 0 in the same sign-off run, and 18 failed checks with the planted fault that expects the wrong value against the low threshold). On scratch copies, stepping on the rising edge gave 134 failed checks and reading the high threshold one fall early gave 14.
   * - 14
     - test from a falling-edge flop moves just after the clk fall, when the phase generator's toggle latch closes, so a fast path could set the toggle at once.
     - moderate
     - The constraints ask test, pattern and thr_sel to move at least 1 ns after the fall, and the stock flow pads them.
     - flow bench: hold slack 0.117 ns worst, at the fast corner, and setup slack 24.495 ns with the 45 ns high time, with 151 cells and no routing violation. test reaches the column 1.24 ns after the fall at the fast corner.
   * - 15
     - The stock flow's own SDC after global routing drops the 30 ns high time, so its later steps timed a 50 ns high phase and overstated setup slack by 20 ns on a trial design.
     - moderate
     - A global-route hook reads the design's constraints again, and the flow bench reads each corner's slack from 6_final.odb itself.
     - flow bench: the flow's own slacks agree with the corner slacks to 1 ps. tests/flow_reports_test.tcl (20 cases).
   * - 16
     - A tester reset in the middle of a test must leave no state behind, and no output may be unknown after reset.
     - moderate
     - rst_n clears every flop at once and is released on a clk fall through two flops.
     - sequencer bench: a reset during the half pattern clears the outputs and the next start passes. sequencer_reset in Icarus: unknown_outputs = 0 over five checks from 1 ns after rst_n falls to 24 clk periods after release.

Review of the signed-off column
-------------------------------

The column with its drawn core, model, sequencer and datasheet was run again in a clean clone and read as a designer would, with conversions taken after a zero, a half-scale and a full-scale one. Findings 20 to 23 were closed by the later work on the op-amp's gain, the model and the sequencer, in the clean-clone CI run of 2026-12-26 on commit bbcf315.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 17
     - Every conversion remembered the one before it: after a full-scale conversion an output moved by about -1.1 mV at typical, -2.6 mV at fast_hot, +3.1 mV at fs_hot and +0.7 mV at slow_cold against the same output after a zero one. The summing node was still slewing and ringing from the kick at the start of reset when S_rst opened 30 ns later.
     - serious
     - clk high for 45 ns and low for 55 ns, so the summing node settles before S_rst opens (design notes, 'Memory of the previous conversion'). A memory bench of the project's own takes zero, half and full-scale outputs after a zero and after a full-scale conversion, and the first conversion against a zero after a zero.
     - Memory row, at most 0.5 mV at every corner: 0.18, 0.18, 0.26, 0.18 and 0.09 mV at typical, slow_cold, fast_hot, sf_cold and fs_hot with 1 pF on the ibias pin, and 0.19, 0.20, 0.29, 0.23 and 0.09 mV with 2 pF since finding 26 (clean-clone CI run of commit 7cc393e). reset_recharge after a full-scale conversion, against a reset held for 300 ns (finding 24): the summing node is within 0.1 mV 29.4 to 36.9 ns after the clk rise over the five corners, 8.6 ns (fs_hot) or more before S_rst opens (runs of 2026-12-26).
   * - 18
     - The offset and INL benches judged each conversion after a zero or a neighbouring count and left the first conversion out, the kindest history.
     - serious
     - The offset bench reads zero rows after a full-scale and after a zero conversion at 0, 27 and 85 C and judges the worse. The INL took 0, 16, 1, 15, 2, 14 and so on, and since finding 25 a fixed shuffle. No bench leaves the first conversion out.
     - Offset row: 0.59 mV worst after trim over 16 seeds (limit 2 mV), at 85 C after a full-scale conversion. INL row: 0.053 mV worst, at typical, in that order, and 0.18 mV worst, at fast_hot, in the shuffle of finding 25 (limit 7.5 mV, clean-clone CI run of commit 7cc393e). inl_measure has known-answer cases in the new order.
   * - 19
     - The offset after trim, 1.93 mV against 2 mV, was put down to the finite gain's drift. Runs with two seeds gave a drift bound to S_rst and to the seed, not linear in temperature.
     - serious
     - The cause is the reset residue of finding 17, which depends on temperature and mismatch; the 45 ns reset removes it. What is left is the finite gain's drift, about -0.3 mV from 27 to 85 C (design notes, 'Offset drift to 85 C'). A row of the project's own holds the offset after trim to 1 mV.
     - Offset row of the project's own, at most 1 mV, 16 seeds, either history: 0.59 mV. switch_charge, the integrator with its op-amp and real loads: -1.03, -1.06 and -1.36 mV at zero rows at 0, 27 and 85 C (typical, run of 2026-12-25).
   * - 20
     - The model took offset, step and gain error from counts 0, 1 and 16 of a whole-column run with the same history as the sweep it is judged on, so it is a line through three points of that sweep.
     - serious
     - Every parameter comes from a block bench at the same corner: the row step from one row's charge into a held summing node over Cf from an AC run, the gain error from the open-loop gain and the feedback factor, the offset from the integrator's switches at the end of reset, the time constant from the integrator's step, the memory from the reset's residue after both histories, the trim step from the ladder alone. The judged record is the model bench's own, every count once in a scrambled order with the first conversion (design notes, 'Model parameters from one history').
     - Model rows: 0.21 to 0.35 mV over the five corners (limit 5 mV, model and extracted core). The planted fault that wires one row to its neighbour's input reads 30.06 mV at typical, with the block parameters unchanged. tests/model_parameters_test.tcl: 50 cases, among them known answers, both orders, a swapped charge and capacitance, an ascending order and garbled inputs.
   * - 21
     - bias_op read the open-loop gain at 100 Hz through a DC fixture that resonates near 6 Hz, and the plan's 66 dB is not reached.
     - moderate
     - The open_loop bench reads the gain at 10 Hz through a fixture that resonates near 5 uHz, at out = 0.32 V and 0.8 V, and keeps a reading only if the gain at 100 Hz agrees. The first stage is cascoded on both sides, pmos cascodes above the pair and a wide-swing nmos cascode mirror biased from ibias, and the second stage, Rc and Cc are as before. A row of the project's own holds at least 66 dB at both levels at every corner (design notes, 'Open-loop gain read through a resonant fixture' and 'Open-loop gain below the plan's budget').
     - Open-loop gain rows: 67.06 (fast_hot) to 71.47 dB at 0.32 V and 67.67 (fs_hot) to 72.50 dB at 0.8 V (extracted core; the first cut gave 53.6 to 60.0 dB). With 16 seeds at fast_hot and fs_hot, 66.83 dB worst (runs of 2026-12-26). The phase margin (59.8 to 62.9 degrees), the reset loop (47.3 degrees worst), settling (26.6 ns worst) and the zero (1.12 to 1.28, and 1.05 to 1.35 over 16 seeds) hold in the same run. signoff/opamp.toml: SIGNOFF PASS. At the crossing of ff, 1.08 V and 85 C: 66.79 and 66.08 dB.
   * - 22
     - The sequencer's reset is asynchronous, so a reset while clk is high drops test outside the clk-low window that the toggle rule needs.
     - minor
     - test, pattern, thr_sel and wl_all come from falling-edge flops with no asynchronous reset, cleared at the clk fall by the reset, while the tester's outputs still clear at once. Output latches were tried and dropped, since their time borrowing read 0 ns of setup slack (design notes, 'Reset of the sequencer while clk is high').
     - sequencer bench: resets 10 ns into clk high during the write, the half pattern and the full-scale strobe leave the column controls unchanged until the fall and cleared after it, every following start passes, a latch deciding 17 ns after the strobe passes, and one deciding 50 ns after it is read as a failure with six stale reads (failures = 0; the earlier sequencer fails six checks). Reset test: no unknown and no wrong output bit. Flow: 158 cells, no violation, setup 24.452 ns, hold 0.119 ns.
   * - 23
     - The CI run took about 13,000 CPU-seconds, near 108 minutes on a 2-core machine against a 120-minute limit.
     - moderate
     - The periods of every bench are counted and what no figure used is cut: the warm-up conversions, the settling bench's 240 ns after the sampling instant, the model's split sweep, the model fault's four extra corners, the latch benches' idle time. A 12-device row driver and a pmos-only trim tree take 254 devices out of the column, and most benches use reltol 3e-4, which moved no figure that was compared by more than 0.3 mV or 0.3 ns (design notes, 'Solver tolerance' and 'Sign-off run time').
     - Clean-clone CI runs: 8307 CPU-seconds (commit d71ea07), 4983 (commit 05160ff), 6507 (commit bbcf315, with the block benches of the model) 6344 (commit e8196bf) and 5825 (commit 16576ac, 825 s of wall time on 8 cores) by bash's ``times``.

Review of the benches
---------------------

The landed reset and offset work was run again in a clean clone and its benches were read as a designer would. The circuit met every row, but one locked row's bench could not fail and three figures did not measure what their names say. The rows named below were then judged in the clean-clone CI run of 2026-12-26 on commit 7cc393e, whose verdict is SIGNOFF PASS on both configurations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 24
     - The settling bench took its final value at the sampling instant and sought the last band crossing before it, so any smooth tail read under 52.9 ns and a 15 ns single-pole tail, 14 mV short at 98 ns, would have passed. reset_recharge judged the summing node against its own level 0.5 ns before S_rst opens.
     - serious
     - The settling bench holds clk low after the first reset and judges the step against its settled value, only for a step within 15 mV of 480 mV. sample_error_mv, the output at 98 ns against the settled value, has a row of the project's own at 3 mV. reset_recharge holds the reset for 300 ns and judges against the held levels (design notes, 'Settling judged against its own sampling instant' and 'Recharge judged against the end of its own reset').
     - Settling row: 19.7 to 24.7 ns over the five corners (limit 60 ns). sample_error row: 0.034 mV worst, at fast_hot (limit 3 mV). Known-answer cases in tests/ngspice_tests.tcl: the 15 ns single-pole tail reads 76.0 ns and fails the row, a tail that re-enters the band at 52 ns reads 52.1 ns, and a 400 mV step or a drifting output gives no figure. reset_recharge at the five corners: the summing node settles 8.6 ns (fs_hot) to 16.2 ns before S_rst opens, and a case still 0.5 mV away reads a margin of -16.1 ns (runs of 2026-12-26, extracted core).
   * - 25
     - The INL order 0, 16, 1, 15 and so on made the previous count a linear function of the count, so the memory of the previous conversion became gain that the end-point line removed.
     - moderate
     - A fixed shuffle, first conversion included, in which the previous count lies up to 13.4 counts off the end-point line and every count follows one at least five away. benches/inl_stimulus.tcl checks both when it writes the stimulus.
     - Known-answer case with 0.1 mV a previous count: 1.34 mV of INL (0.1 mV in the earlier order). INL row: 0.07 to 0.18 mV over the five corners (limit 7.5 mV; inl runs of 2026-12-26, extracted core).
   * - 26
     - The memory of the previous conversion depends on the capacitance at the ibias pin, which the benches held at 1 pF, and the datasheet gave no range for it.
     - moderate
     - The datasheet's pins table gives 0.5 to 10 pF for the ibias pin, and the memory bench runs at 2 pF, the worst point of that range.
     - Memory bench over 0.5, 1, 2, 3, 5 and 10 pF at the five corners: 0.286 mV worst, at 2 pF and fast_hot (limit 0.5 mV; runs of 2026-12-26, extracted core). With the cascoded op-amp the peak lies at 1 pF at fast_hot and fs_hot and at 2 pF at the other corners, 0.226 mV at worst (1 pF, fast_hot) against 0.219 mV at 2 pF, where the bench still runs (runs of 2026-12-26 on commit bbcf315).
   * - 27
     - switch_charge reported -0.4 times the zero-row output offset as the reset's charge, though most of that offset is the finite gain's shift, so half a femtocoulomb of extra injection could hide in it. The notes gave the factor from the summing node to out as 1.7 in one place and 2.2 in another.
     - moderate
     - The bench reads each opening edge's charge as the summing node's step times its capacitance, which a 2 fC calibration pulse measures, prints the finite-gain shift apart, and checks the charge balance. The notes derive one factor, (Cf + Cs + Cp)/Cf (design notes, 'Reset charge read from the output offset').
     - switch_charge at the five corners: 0.043 to 0.143 fC, a factor of 2.04 to 2.09, finite-gain shift -0.43 to -0.84 mV on the summing node (runs of 2026-12-26, extracted core). Known-answer case with 0.5 fC more charge: 0.5 fC more.
   * - 28
     - The offset after trim at 27 C is computed, but the README and the datasheet worded it as a run. The datasheet gave no minimum clk high time, though a 40 ns reset left 0.56 mV of memory at fs_hot.
     - minor
     - Both documents say that the 27 C figure is computed and how it compares with a run at the chosen code. The datasheet states the minimum clk high time with its run.
     - 27 C at the chosen code on seeds 1 to 3 at typical: within 4.4 uV of the computed figure after either history (run of 2026-12-26, extracted core). Memory bench at 2 pF with clk high for 40, 42.5 and 45 ns: 0.57 mV at 40 ns and fs_hot, 0.25 mV worst at 42.5 ns and 0.29 mV worst at 45 ns (runs of 2026-12-26, extracted core).

The drawn row and Cf against the plan's budgets
-----------------------------------------------

The plan's drawn column sets budgets for the summing node, the ladder's tap, the column's area and the CPU time of extracted blocks. The row and Cf are the first blocks of the column drawn after the op-amp core, and the budgets that they touch were read from their extracted netlists and their runs, in the clean-clone CI run of 2026-12-26 on commit 262be39 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Budget
     - Plan
     - Drawn row and Cf
   * - Summing node's parasitic capacitance
     - at most 60 fF in all
     - 0.556 fF a row (8.9 fF for sixteen) and 8.3 fF in Cf, apart from the plates' own coupling, each held by a row of the project's own to a sixth of the budget. The whole summing node measures 853 fF at typical (switch_charge), of which about 730 fF are the extracted units and Cf, so the op-amp's input pair, the undrawn switches and their estimated wiring hold about 120 fF, twice the plan's budget. That budget stays open for the drawing of the rest of the column.
   * - Coupling of the summing node to a switching line
     - below 0.05 fF a line
     - 0.0061 fF to rx, the largest in a row, and none to the lines that run through all sixteen rows (rows of the project's own at 0.05 and 0.003 fF). The row's clocked lines stay at least 15 um from sum.
   * - Row pitch and column area
     - a pitch of about 4.5 um for the unit plus the cell and driver, the column within about 60 by 220 um
     - 5.10 um pitch, set by the unit's 4.8 um bottom plate, 26.13 um wide, so sixteen rows take 26.13 by 81.6 um. Cf takes 32.98 by 41.64 um with its ring of dummies.
   * - Extracted CPU
     - each drawn block's extraction measured in CPU a period before it joins the column's benches
     - One simulated 100 ns period of the whole column (power bench at typical) took 23.05 CPU-seconds with schematic rows, 28.82 with the first drawn row, whose 8u and 2u devices were drawn in 1u fingers (32 transistors against the schematic's 20), and 18.05 with the row drawn in 21 transistors (runs of 2026-12-26 on commits a02bba9, b9151a1 and 262be39; the first two ran side by side). The clean-clone CI runs took 8177 and 6176 CPU-seconds with the two drawings of the row.

The zero-weight row was the one case that the extraction turned into a failure: the plate gate's own strips coupled rx onto a floating plate and moved it by 0.17 to 0.19 fC, against a row of the project's own at 0.06 fC, and the column bench read up to 4.47 mV low at typical. A drawn drive_b line under the plate cancels it (design notes, 'Zero-weight row moved by its own plate gate').
