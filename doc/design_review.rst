Design review
=============

The column plan was reviewed before any circuit was designed, and the findings below were fixed in the plan. A second set of cases was raised against the plan later and checked against the first transistor cut. Each finding has the test or run that covers it. Results are from the schematic, at the corners named, in the runs given in the last column: the whole sign-off run (``signoff run signoff/wheelsum.toml``) and the short runs kept as make targets, all of 2026-12-25.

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
     - Offset row over 0, 27 and 85 C on 16 seeds: 0.96 mV worst after trim (limit 2 mV). ``make ladder-taps`` (schematic, runs of 2026-12-25 at typical at 0 and 85 C, and at slow_cold and fast_hot): the tap moves against the divider ratio by at most 0.85 uV at typical and 1.30 uV at fast_hot (code 16), at codes 0, 16 and 31.
   * - 2
     - S_cmp passing 0.56 V at slow_cold, 1.08 V is tens of kOhm with short devices, a pole near the crossover, and the loop was judged only at 0.32 and 0.8 V.
     - serious
     - S_cmp with a 8u/1u nmos and a 8u/0.13u pmos. The loop is judged at 0.32, 0.56 and 0.8 V for both weight patterns.
     - ``make switch-ron`` (slow_cold): 1.83 kOhm at worst, at 0.60 V (budget 3 kOhm). Phase-margin rows at every corner: 68.4 degrees worst.
   * - 3
     - A zero placed for the all-ones crossover leaves the all-zeros and reset loops crossing far above it.
     - serious
     - The zero is set against gm1/Cc and the loop is judged at both patterns and in reset. The first cut puts it near 0.8 gm1/Cc (see the design notes).
     - Phase-margin rows: 68.4 to 69.4 degrees over five corners, spread 1.07 degrees. Reset-stability row: 49.1 degrees worst at fast_hot (limit 45).
   * - 4
     - In test mode the latch was strobed while out was already moving back to the reset level.
     - serious
     - The phase generator skips every other reset and strobes the latch in its place. The latch has nmos and pmos input pairs at 0.3 um.
     - Self-test row at every corner: no wrong decision. ``make latch-decisions`` (slow_cold, 0.30, 0.56 and 0.82 V at 5 mV overdrive): no wrong decision, 1.70 ns worst decision time.
   * - 5
     - wl_all and thr_sel reached no block, so a checkerboard left the full pattern at 0.56 V.
     - moderate
     - test_control ORs wl_all into every word line, forces din and the write enable, and selects the threshold with two switch cells.
     - Column bench: checkerboard, then ones through wl_all alone, full scale at 0.320 V at typical. Mac row 4.46 mV worst at fast_hot (limit 15 mV).
   * - 6
     - The reset recharge of out through tap, mux and S_pre took most of the reset time.
     - moderate
     - Tap under 0.4 kOhm, a pmos tree and a 16u S_pre.
     - ``make reset-recharge`` (slow_cold, from 0.32 V): within 0.1 mV in 16.98 ns (budget 20 ns).
   * - 7
     - The CPU time of the benches had no count and overran the 30-minute aim.
     - moderate
     - A count of periods for every bench, four parallel random sets, and an offset code computed from one measured step and confirmed by one run.
     - The whole sign-off run took 10 minutes of spec simulation on 8 cores.
   * - 8
     - Replica stack headroom at slow_cold depends on device lengths.
     - open in the plan
     - Rc and its replica device at 2 um, so their thresholds are low.
     - ``make bias-op`` (slow_cold, 1.08 V): vrc 202 mV below vdd (budget 150 mV), replica source 42 mV clear of triode, tail 64 mV clear.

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
     - Settling row: 20.6 ns worst at fs_hot. The measurement has known-answer decks (exponential and ringing steps).
   * - 2
     - Phase margin, its spread and settling are binding on the extracted core, and no configuration judges them there.
     - not built yet
     - A configuration of kind analog for the drawn op-amp core, with the same limits and the extracted core placed in the column for settling.
     - Listed in the open items as opamp_layout and opamp_analog_configuration.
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
