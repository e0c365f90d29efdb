Wheelsum compute-in-memory column
=================================

Wheelsum is one column of a charge-domain compute-in-memory array on IHP SG13G2. Each of its sixteen rows holds a weight bit in an 8T cell, and a row whose weight and input are both one steps the bottom plate of a 20 fF cap_cmim unit from ground to vref (0.6 V). A charge integrator with a 400 fF feedback capacitor sums the charge, so every counted row lowers the output by 30 mV, from the reset level of 0.8 V to 0.32 V at full scale, at 10 MS/s into a 200 fF sampling load.

The integrator is a two-stage Miller op-amp with a PMOS input pair. Its lead resistor Rc is a triode sg13_lv NMOS whose gate comes from a replica stack, so Rc times the second stage's gm is a ratio of sizes and currents and the left-half-plane zero stays near 1.2 times the unity-gain frequency over process and temperature. The op-amp core, with Rc, Cc and the replica, is drawn in KLayout from the kit's device cells, with the input pair and the Rc replica in common-centroid rows, and so are the row (driver, 8T weight cell and unit capacitor, which abut into the column) and Cf (twenty units in a ring of dummies). A 5-bit ratiometric rsil ladder sets the reset level and so trims the offset, and a self-test mode compares zero, half and full-scale patterns with window thresholds in a StrongARM latch. A SystemVerilog sequencer runs the self-test for a production tester.

.. image:: opamp_layout.png
   :alt: drawn op-amp core

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - reference
     - row step, 0.6 V
   * - vcm
     - reference
     - summing-node level, 0.3 V
   * - vrst_hi, vrst_lo
     - reference
     - ends of the trim ladder, 0.808 V and 0.792 V
   * - ibias
     - bias
     - 10 uA drawn from the pin by the tester, for the op-amp and its replica, with 0.5 to 10 pF on the pin
   * - clk
     - input
     - conversion clock, 10 MHz, high for at least 45 ns (reset) and low for 55 ns (compute)
   * - x[15:0]
     - input
     - row inputs
   * - wl[15:0], din, we
     - input
     - weight write: a cell takes din while its word line and we are high
   * - trim[4:0]
     - input
     - offset trim code, 16 is the centre
   * - test, pattern[1:0]
     - input
     - self-test mode and its row pattern
   * - wl_all
     - input
     - writes ones into every cell, forcing din and the write enable
   * - thr_sel
     - input
     - latch threshold, vth_lo when low and vth_hi when high
   * - vth_lo, vth_hi
     - reference
     - window thresholds of the self-test
   * - out
     - output
     - column output, 0.8 V less 30 mV a counted row, into a 200 fF load
   * - decision
     - output
     - latch decision, high when out is above the selected threshold

The column's xschem symbol, xschem/column.sym, carries these pins in the order of the .subckt line of circuits/column.sp and in the groups of this table: supplies and references at the top and bottom, inputs on the left and the two outputs on the right. It is placed from the kit's xschem setup (xschemrc of the PDK, PDK=ihp-sg13g2, XSCHEM_USER_LIBRARY_PATH on the project's xschem folder) and netlists as one instance of the subcircuit column, so the deck must include circuits/column.sp.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corners judged
   * - Supply
     - 1.08 to 1.32 V
     - 1.08, 1.2 and 1.32 V
   * - Temperature
     - 0 to 85 C
     - 0, 27 and 85 C
   * - Process
     - tt, ss, ff, sf, fs
     - typical, slow_cold, fast_hot, sf_cold, fs_hot
   * - Sampling load on out
     - 200 fF, on out from the clk fall to the sampling instant at least
     - cap_cmim, on out throughout, in every bench

The figures do not cover a load that joins out after the clk fall while holding another voltage, such as a sampler that holds its last sample and starts its next track late in the compute phase.

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rsil and cap_cmim), fast_hot (ff, 1.32 V, 85 C, bcs rsil and cap_cmim), sf_cold (sf, 1.08 V, 0 C) and fs_hot (fs, 1.08 V, 85 C). The benches feed the supply, references, clock and inputs through source impedances with 0.2 ns edges.

Conversion
----------

A conversion takes one period of clk. The phase generator derives the switch phases with non-overlap gaps from its own inverter delays.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Events
   * - clk rises
     - S_cmp opens, then S_rst and S_pre close and the row lines fall. The op-amp sits in unity feedback and the output plate of Cf is held at the ladder's tap.
   * - clk falls
     - S_rst opens, then S_pre, then S_cmp closes and the rows whose weight and input are one step to vref.
   * - next clk rise
     - the output has settled and is sampled by the load, which must have been on out since the clk fall (the benches keep it on out throughout and read the output at 98 ns of the period).

clk must be high for at least 45 ns, the high time of every sign-off bench. A shorter reset leaves the summing node short of its final level when S_rst opens, and the next output then depends on the previous count. With 2 pF on the ibias pin the memory bench gives 0.22 mV at 45 ns (fast_hot), 0.28 mV at 42.5 ns (fast_hot) and 0.31 mV at 40 ns (fs_hot), against 0.5 mV (memory bench at the five corners, the sign-off run of commit bbcf315 for 45 ns and runs of 2026-12-26 for the others, extracted core). Only the memory row was run below 45 ns, so the datasheet's figures hold for 45 ns.

The capacitance on the ibias pin sets how fast the op-amp's bias line recovers from the kick of each reset. Over 0.5 to 10 pF the memory of the previous conversion peaks at 1 or 2 pF and falls to 0.025 to 0.054 mV at 10 pF. Its largest value is 0.23 mV, at 1 pF and fast_hot, against 0.22 mV at 2 pF there (memory bench at 0.5, 1, 3, 5 and 10 pF and the five corners, runs of 2026-12-26 on commit bbcf315, and the sign-off run for 2 pF, extracted core). The memory bench runs at 2 pF, the worst point with the first-cut op-amp, and every other bench at 1 pF.

Row inputs and weights must change only while clk is high, when the row lines are low. The output is

    out = 0.8 V + offset + (trim - 16) x 0.5 mV - 30 mV x count x (1 + gain error)

where count is the number of rows whose weight and input are both one. A conversion carries at most 0.24 mV of the one before it. With 2 pF on the ibias pin, a zero, half or full-scale output after a full-scale conversion and the same output after a zero one differ by 0.20, 0.22, 0.24, 0.20 and 0.17 mV at most at typical, slow_cold, fast_hot, sf_cold and fs_hot, and the first conversion after power-up lies as close to a later one (memory bench, sign-off run of the clean-clone CI run of 2026-12-26 on commit 262be39, extracted core, row and Cf). The 45 ns reset is what lets the summing node settle before S_rst opens. With a 30 ns reset the same difference was 1.1 mV at typical and 3.2 mV at fs_hot.

.. image:: output_vs_count.png
   :alt: output against row count at the five corners

Trim
----

The ladder is 32 equal rsil units between vrst_hi and vrst_lo, so each tap is a ratio of units and the rsil temperature coefficient cancels. Code 16 gives 0.8 V. By design the trim reaches -8.0 mV at code 0 and +7.5 mV at code 31 in nominal steps of 0.5 mV, since five bits give 32 levels about code 16. The ladder alone, simulated at codes 16 and 0 in the model bench, gives a step of 0.4917 to 0.4937 mV over the five corners, a little under 0.5 mV because the references' 10 ohm source resistance carries the ladder's current (schematic, sign-off run below).

Self-test
---------

In test mode the rows take their inputs from pattern[1:0] instead of x.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - pattern
     - Rows
     - Ideal output
   * - 00
     - none
     - 0.800 V
   * - 01
     - rows 0 to 7
     - 0.560 V
   * - 10
     - all sixteen
     - 0.320 V
   * - 11
     - none (treated as 00)
     - 0.800 V

The tester sets vth_lo and vth_hi 15 mV either side of the pattern's ideal output. While test is high the phase generator skips every other reset, so that out holds its settled value through a whole period and the latch is strobed at the clk rise whose reset is skipped. A toggle that moves only at clk fall and is held cleared while test is low sets the order: the first clk rise after test goes high resets, the second strobes, and so on. The latch decides within 11 to 17 ns of the strobe (latch bench at the five corners, schematic, runs of 2026-12-25) and holds its decision until the next one. test, pattern and thr_sel must change only while clk is low, and at least 1 ns after the clk fall, because the toggle samples test through a latch that closes at that fall.

Self-test sequencer
-------------------

rtl/sequencer.sv runs the self-test between the tester and the column. Every flop is clocked on the falling edge of clk, so its column outputs move only while clk is low, and the stock flow pads test, pattern and thr_sel to move at least 1 ns after the fall. start and thr_ready are synchronised by two flops. rst_n clears thr_req, thr_pattern, done and pass at once. test, pattern, thr_sel and wl_all come from flops with no asynchronous reset, which the reset clears at the first clk fall with rst_n low, so a reset asserted while clk is high leaves them unchanged until that fall, and clk must run during reset. After power-up the tester's outputs are known once rst_n is asserted and the column controls from the first clk fall after it. A reset asserted just before a fall may reach the column controls one period later. The reset is released on a clk fall through two flops.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the column's clk
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a test from idle or from a finished test, and is ignored while a test runs
   * - thr_ready
     - input
     - the tester has set the thresholds of the requested pattern
   * - decision
     - input
     - the column's decision
   * - thr_req, thr_pattern[1:0]
     - output
     - threshold request and the pattern it names
   * - test, pattern[1:0], thr_sel, wl_all
     - output
     - the column's self-test controls
   * - done, pass
     - output
     - the result, held until the next start or reset

A test runs as follows.

1. wl_all is held high for one period with test low, which writes ones into every cell.
2. For each of the zero, half and full-scale patterns, the sequencer waits for thr_ready to be low, raises thr_req with thr_pattern naming the pattern, and waits for thr_ready high. This four-phase handshake lets the tester take as long as it needs to settle the thresholds.
3. It then raises test with thr_sel low. The next clk rise resets, the one after strobes, and the decision is read at the following clk fall. A good column is above vth_lo.
4. thr_sel goes high, and after one more reset and strobe the decision is read again. A good column is below vth_hi.
5. test, thr_sel and thr_req fall together, and the pattern steps on.
6. After the full-scale pattern, done rises with pass high if all six decisions were as expected.

Once thr_ready is seen, a pattern takes four clk periods, and the synchronisers add two or three periods each way.

Results
-------

The figures below come from the sign-off run of the clean-clone CI run of 2026-12-26 on commit 262be39 (`signoff run signoff/wheelsum.toml`). The settling bench holds clk low after its reset and judges the full-scale step against the output settled over 180 to 200 ns, and its sample error is the output at 98 ns of the period against that settled value. In the rows marked extracted, the op-amp core, the sixteen rows and Cf are their extracted layouts with wiring capacitance, and every other block (the integrator's switches, the trim ladder, the latch and its threshold select, the phase generator, the test control and the write driver) is its schematic with estimated wire loads. Rows marked extracted core hold the op-amp core alone as its extracted layout. Rows marked model come from the real-number model in Verilator, and rows marked logic from the sequencer's own benches and its stock flow.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 16 18

   * - Quantity
     - Limit
     - Result
     - Where
     - Source
   * - Phase margin, compute phase
     - at least 55 deg
     - 59.9 deg
     - fast_hot
     - extracted
   * - Phase-margin spread over the five corners
     - at most 12 deg
     - 3.1 deg
     - between the corners' lowest margins (below the table)
     - extracted
   * - Phase margin in reset
     - at least 45 deg
     - 46.9 deg
     - fast_hot
     - extracted
   * - Settling to 3 mV of a 480 mV step
     - at most 60 ns
     - 27.4 ns
     - fs_hot
     - extracted
   * - INL, counts 0 to 16
     - at most 7.5 mV
     - 0.20 mV
     - fast_hot
     - extracted
   * - Offset after trim, 0 to 85 C, 16 seeds
     - at most 2 mV
     - 0.43 mV
     - typical, seed 9, 85 C
     - extracted
   * - Offset before trim, 27 C, 16 seeds
     - reported
     - -0.31 to -0.04 mV
     - typical
     - extracted
   * - Compute-mode power
     - at most 0.35 mW
     - 0.142 mW
     - typical
     - extracted
   * - Output error, random weights and inputs
     - at most 15 mV
     - 0.81 mV
     - typical
     - extracted
   * - Output error, written weights and directed counts
     - at most 15 mV
     - 1.81 mV
     - fast_hot
     - extracted
   * - Wrong self-test decisions
     - 0
     - 0
     - every corner
     - extracted
   * - Model against a scrambled transistor record of counts 0 to 16
     - at most 5 mV
     - 0.37 mV
     - fs_hot
     - model and extracted
   * - Memory of the previous conversion, 2 pF on ibias
     - at most 0.5 mV (own row)
     - 0.24 mV
     - fast_hot
     - extracted
   * - Output at the sampling instant against its settled value
     - at most 3 mV (own row)
     - 0.031 mV
     - fast_hot
     - extracted
   * - Offset after trim, after either previous count
     - at most 1 mV (own row)
     - 0.43 mV
     - typical, seed 9, 85 C
     - extracted
   * - Row step, the extracted row's charge over the extracted Cf
     - 29.7 to 30.3 mV (own row)
     - 30.07 to 30.09 mV
     - slow_cold and fast_hot
     - extracted row and Cf
   * - Op-amp open-loop gain at out = 0.32 V and 0.8 V
     - at least 66 dB (own rows)
     - 67.06 and 67.67 dB
     - fast_hot and fs_hot
     - extracted core
   * - Weight cells in error after a write of each value and a hold, 16 seeds
     - 0 (own row)
     - 0
     - sf_cold and fs_hot
     - extracted rows
   * - Failed checks of the sequencer bench
     - 0
     - 0
     - one run
     - logic, around the model
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - one run
     - logic, Icarus
   * - Sequencer outputs off their expected values under reset
     - 0 (own row)
     - 0
     - one run
     - logic, Icarus
   * - Routing and antenna violations of the sequencer
     - 0
     - 0
     - one run
     - logic, stock flow
   * - Sequencer setup slack, 5 % derate
     - at least 0
     - 24.452 ns
     - slow
     - logic, stock flow
   * - Sequencer hold slack, 5 % derate
     - at least 0
     - 0.119 ns
     - fast
     - logic, stock flow

The phase-margin spread is the difference between the largest and the smallest of the five corners' lowest margins, each the least over all-one and all-zero weights at out = 0.32, 0.56 and 0.8 V. A conversion with every weight zero leaves out at 0.8 V, so the all-zero states at 0.32 and 0.56 V are never reached in use, and at every corner but fast_hot the lowest margin lies at all-zero weights and 0.56 V. The figure is therefore not how far the margin of one operating state moves over the corners. Over the four states that conversions reach (all-one weights at the three levels and all-zero weights at 0.8 V), the corners' lowest margins lie between 59.9 deg (fast_hot) and 68.0 deg (slow_cold). That spread of 8.1 deg is within the specification's 12 deg but not within its stretch target of 8 deg. One such state alone spreads by 3.1 to 8.6 deg over the corners, most at all-one weights and 0.32 V. These margins are the loopgain bench's at each weight and level in the sign-off run of the clean-clone CI run of commit 24a7383 on 2026-12-26 (extracted), whose spread figure was 3.1 deg as above.

Every accuracy figure includes the first conversion after power-up. The offset is judged at zero rows after a zero and after a full-scale conversion at 0, 27 and 85 C, and the worse counts. At 27 C the trimmed figure is computed, not simulated: it is the untrimmed output moved by the chosen code times the ladder step that the same run measures on vtrim. At 0 and 85 C the column runs at the chosen code. A run of the column at the chosen code and 27 C on seeds 1 to 3 at typical agreed with the computed figure within 4.4 uV after either history (run of 2026-12-26 with the extracted core and schematic rows). Before trim the 16 seeds lie within 0.31 mV of zero, so fifteen keep code 16 and one takes code 17, and the trim leaves at most 0.23 mV at 27 C after a zero conversion. The output after a full-scale conversion sits 0.15 to 0.21 mV lower, the memory of the previous conversion, and from 27 to 85 C the offset moves by -0.03 to +0.06 mV, since the op-amp's gain of at least 67 dB leaves the finite-gain shift small (design notes, 'Offset drift to 85 C'). The INL takes the counts in the fixed shuffle 9, 4, 10, 16, 8, 3, 12, 1, 15, 0, 5, 13, 6, 11, 2, 14, 7, in which each follows one at least five counts away and the previous count does not follow the count along a line, so the end-point line cannot take the memory of the previous conversion for gain.

.. image:: loop_gain.png
   :alt: loop gain in the compute phase at fast_hot

.. image:: settling.png
   :alt: settling of the full-scale step at fast_hot

The plots are drawn by doc/plots.tcl (``make plots``, run of 2026-12-26 on commit bbcf315) from fresh inl, loopgain and settling runs with the extracted core. The output against row count is shown at the five corners with each corner's deviation from its end-point line. Each count there follows another in the INL's shuffle, so the deviation carries the memory of the previous conversion: count 5, which follows a zero conversion, lies highest. The loop gain is the compute phase at fast_hot, the corner of the least margin, at out = 0.56 V for all weights one and all weights zero. The settling plot is the full-scale step at fast_hot.

Drawn blocks
------------

The op-amp core, the row and Cf are drawn by scripts of the project's own in layout/ from the kit's device cells, and each is judged alone by a sign-off configuration with DRC (the kit's KLayout deck), LVS, extraction of wiring capacitance and rows of its own at the five corners. All three gave SIGNOFF PASS in the clean-clone CI run of 2026-12-26 on commit 262be39, and the figures below come from it (extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 56

   * - Block
     - Size
     - Area
     - Rows of the block alone
   * - opamp
     - 
     - 1107.1 um2
     - phase margin of the core in the compute-phase feedback network 58.9 deg at worst, at fast_hot (at least 55)
   * - column_row
     - 26.13 by 5.10 um
     - 133.3 um2
     - charge into a held summing node after a write of one 11.03 (fast_hot) to 13.36 fC (slow_cold), within 10.5 to 13.5; after a write of zero -0.006 to +0.012 fC, within 0.06; after a write of one over a kit unit's capacitance times vref 1.014 to 1.017, within 1.00 to 1.02
   * - feedback_cap
     - 32.98 by 41.64 um
     - 1373.3 um2
     - 366.6 (fast_hot) to 444.2 fF (slow_cold), within 360 to 449; over twenty kit units 1.012 to 1.014, within 1.00 to 1.02

.. image:: column_row_layout.png
   :alt: drawn row

The row holds the input select and the row-phase gate in a vdd well, the output stage's pmos in a well of its own on vref with its nmos below, and the weight cell under the unit capacitor. test, pattern_bit, row, vref, bl, vdd, vss and blb run through it on Metal2 and sum on TopMetal1 over the unit, so sixteen rows stack by abutment at a 5.10 um pitch, and x and wl enter on Metal3 from the left. In the column pattern_bit carries pat_lo in rows 0 to 7 and pat_hi in rows 8 to 15, so the line is broken between rows 7 and 8. A zero-weight plate floats, and rx couples 0.34 fF onto it through the plate gate's own strips, so a Metal4 line from the row-phase gate's output, which falls as rx rises, ends under the unit's bottom plate and couples 0.18 fF of the opposite step. A sixteen-row stack passed the kit's DRC and matched sixteen instances in LVS, in a check run by hand (not in CI).

.. image:: feedback_cap_layout.png
   :alt: drawn feedback capacitor

Cf is a 4 by 5 array of the row's unit inside a ring of 22 dummy units with both plates on vss, all at a 5.3 um pitch, so every active unit has the same neighbours. The summing-node plates are the units' top plates (TopMetal1), as in the rows, joined by TopMetal2 lines, and the bottom plates join at the outer edges of each column of units and leave on Metal4.

Every unit's top plate also couples to the edge of its own bottom plate, which the kit's model of a lone unit leaves out. A row therefore delivers 1.4 to 1.7 % more than a kit unit stepped by vref and Cf lies 1.2 to 1.4 % above twenty kit units, so the row step is 30.07 to 30.09 mV over the five corners (model bench, from the extracted row's charge and the extracted Cf). From the extracted netlists, sum couples at most 0.0061 fF to a line that moves in the row (rx) and nothing to the lines that run through all sixteen rows, and its other wiring capacitance is 0.556 fF a row and 8.3 fF in Cf. Rows of the project's own hold these to 0.05, 0.003, 0.625 and 10 fF, the last two a sixth each of the plan's 60 fF for the summing node's parasitic capacitance.

Model
-----

model/column_model.sv is a real-number model of the column with its pins (out, vth_lo and vth_hi as real levels). It builds in Verilator and keeps the column's weight write, its wl_all write and the test-mode toggle. In the compute phase its output approaches

    target = start - (row step x count + zero-row step x zero count) x (1 + gain error)

with a single time constant tau, where count is the number of rows whose weight and input are both one and zero count the number whose input is one and weight zero. In reset the output returns to

    reset level = 0.8 V + offset + (trim - 16) x trim step

with the recharge time constant, and the next conversion starts from the reset level plus memory x (previous output - reset level).

Every parameter comes from a block bench at the corner of the run, in the model bench (benches/model.tcl):

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Block bench
     - Equation
   * - row step
     - row_charge, feedback_cap
     - Q1/Cf, with Q1 the charge that one row delivers into a summing node held at vcm after a write of one (the row driver, the weight cell and the unit with its plate wiring), and Cf the twenty units from an AC run
   * - zero-row step
     - row_charge, feedback_cap
     - Q0/Cf, the charge of a row whose weight is zero, through its floating plate
   * - gain error
     - open_loop, switch_charge
     - -1/(1 + A beta), with 1/A the mean of the inverse open-loop gains at out = 0.32 V and 0.8 V, and 1/beta = (Cf + Cs + Cp)/Cf from the summing node's charge balance
   * - offset
     - switch_charge
     - out at zero rows and code 16 at the sampling instant, less 0.8 V, after a zero conversion: the charge that the reset's switches leave and the finite gain's shift
   * - tau
     - integrator_step
     - the full-scale step's settling time to 3 mV over ln(step/3 mV)
   * - recharge time constant
     - reset_recharge
     - the time from S_pre closing to out within 0.1 mV over ln(480 mV/0.1 mV)
   * - memory
     - reset_recharge after a full-scale and after a zero conversion
     - -(residue after full scale - residue after zero) x (1/beta) over the difference of the two previous outputs, with the residue the summing node's distance from its held level when S_rst opens
   * - trim step
     - the ladder alone
     - the tap's move from code 16 to code 0 over 16

The model is judged on a whole-column transistor record that feeds no parameter: every count from 0 to 16 once, in the order 6, 13, 2, 16, 8, 0, 11, 4, 15, 1, 9, 14, 3, 10, 5, 12, 7, first conversion included, each count after one at least five counts away. The model runs the same record, and the worst difference at the sampling instant is the model agreement.

The parameters at each corner and the worst difference from the transistor record, from the model bench of the sign-off run of the clean-clone CI run of 2026-12-26 on commit 262be39 (block benches with the extracted core, row and Cf where they hold them, and schematic otherwise):

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 7 7 9 9 9 13

   * - Corner
     - Offset (mV)
     - Row step (mV)
     - Zero-row step (mV)
     - Gain error (%)
     - beta
     - tau (ns)
     - Recharge tau (ns)
     - Memory (ppm)
     - Trim step (mV)
     - Worst difference (mV)
   * - typical
     - -0.18
     - 30.089
     - -0.007
     - -0.057
     - 0.475
     - 5.08
     - 2.63
     - 203
     - 0.4924
     - 0.19 (count 6, first)
   * - slow_cold
     - +0.03
     - 30.070
     - +0.010
     - -0.053
     - 0.481
     - 5.12
     - 2.87
     - 258
     - 0.4927
     - 0.34 (count 6, first)
   * - fast_hot
     - -0.42
     - 30.091
     - -0.016
     - -0.087
     - 0.468
     - 5.14
     - 2.87
     - 267
     - 0.4927
     - 0.28 (count 6, first)
   * - sf_cold
     - -0.06
     - 30.071
     - +0.019
     - -0.058
     - 0.474
     - 5.03
     - 2.78
     - 204
     - 0.4917
     - 0.35 (count 14)
   * - fs_hot
     - -0.15
     - 30.077
     - +0.029
     - -0.086
     - 0.475
     - 5.35
     - 3.29
     - 234
     - 0.4937
     - 0.37 (count 16)

The offset is the untrimmed output at code 16 of the nominal devices. The gain error is the finite gain's alone, -0.05 to -0.09 %, since the row step already carries the ratio of the drawn row's charge to the drawn Cf. The memory is the share of the previous output's distance from the reset level that the next conversion keeps, 203 ppm at typical or 0.10 mV after a full-scale conversion, which the reset's residue on the summing node gives. The memory bench finds about twice that in the whole column, because the op-amp's bias line still recovers in the next compute phase, which no reset bench sees (design notes, 'Memory share from the reset residue'). The worst difference, 0.19 to 0.37 mV, lies at the first conversion at three corners: after the operating point the column behaves as after a full-scale conversion, and the model starts as after a zero one. With one row's input wired to its neighbour's pin in a copy of the column netlist, the difference rises to 30.13 mV at typical, while every block parameter stays as it was, which the sign-off's planted fault shows.

Records too long for the sign-off run on the model at the typical corner's parameters (``make model-records``, run of 2026-12-26 on commit 262be39, with the parameters of a model bench run at typical that equal those of the sign-off run: block benches on the extracted core, row and Cf).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Record
     - Result
   * - 100000 conversions of random weights (rewritten row by row every 16 conversions) and random inputs, seed 1, against 0.8 V less 30 mV a counted row
     - worst error 1.09 mV (count 12), rms error 0.48 mV
   * - zero-row output at every trim code, against 0.8 V
     - -8.06 mV at code 0, -0.18 mV at code 16, +7.21 mV at code 31, every step within 0.008 mV of 0.5 mV and rising

These are figures of the model alone. The random record holds the model's equation, its memory term included, against the ideal count, so its error is the offset, the gain error and the memory of the parameters, and since the row and Cf are drawn mostly the row step's 0.3 % above 30 mV (0.38 mV worst and 0.22 mV rms with schematic rows and Cf, run of commit bbcf315). The trim sweep gives the trim range as built with the ladder step of the transistors, -7.88 to +7.39 mV about code 16.
Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from a .noise analysis of the compute phase (benches/noise.sp, ``make noise``, runs of 2026-12-26 on commit bbcf315 with the extracted core of the cascoded op-amp). The loop is closed at all weights one, the lowest feedback factor, with out held at 0.56 V by a DC-only path and the 200 fF load in place. The kT/C terms are computed, not simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Output noise, 1 kHz to 10 GHz (uV rms)
     - Input-referred density at 1 MHz (nV/sqrt(Hz))
     - kT/C of the 200 fF load (uV rms)
     - kT/C of Cf, 400 fF (uV rms)
   * - typical
     - 464.7
     - 32.0
     - 143.9
     - 101.8
   * - slow_cold
     - 414.2
     - 30.5
     - 137.3
     - 97.1
   * - fast_hot
     - 539.3
     - 35.6
     - 157.2
     - 111.2
   * - sf_cold
     - 444.4
     - 30.1
     - 137.3
     - 97.1
   * - fs_hot
     - 499.7
     - 36.0
     - 157.2
     - 111.2

The integrated figure includes the flicker noise below about 1 MHz, which the reset of every conversion partly removes, so it overstates the noise of a sampled output. The first stage's cascodes and their bias add about 13 % to it against the first cut (412.5 uV at typical). Added in power to the kT/C of Cf's reset, the estimate is at most 0.55 mV rms (fast_hot), below 2 % of one row's 30 mV step.

Implementation of the sequencer
-------------------------------

The sequencer goes through the kit's stock OpenROAD flow for ihp-sg13g2 (rtl/flow/run_flow.tcl) with the column's clock, 100 ns with 45 ns high, slow and fast corners, and a 5 % derate on early and late paths. In the same sign-off run the flow gave 158 cells with no routing or antenna violation, a worst setup slack of 24.452 ns (slow corner, the decision input that arrives 20 ns after the clk rise and is taken at the fall) and a worst hold slack of 0.119 ns (fast corner, the removal check of the released reset). The flow's delay cells on test, pattern and thr_sel place them at least 1.22 ns after the clk fall at the fast corner (1.85 ns at the slow corner), against the 1 ns that the column's toggle needs, and wl_all, which has no such rule, 0.29 ns after it (OpenSTA on the routed design of a flow run of 2026-12-26). Output latches open while clk is low were tried for the column controls and dropped, because a flop launched at the fall into a latch that opens at the same fall always borrows time, and the flow then reads 0 ns of setup slack. LVS of the sequencer's layout is not run, because the flow's LVS step does not run as installed.
