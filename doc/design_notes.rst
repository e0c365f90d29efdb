Design notes
============

This file records the design changes made against the column plan and every design failure met while the transistor cut and the op-amp layout were built, each with its cause and its fix. Figures are from the schematic unless the extracted core is named, from the runs named beside them.

Changes to the plan
-------------------

Test control drives the write enable
   The plan let wl_all raise every word line with din forced high, but the write driver only drives the bit lines while we is high, and test_control had no output for it. With the four self-test pins alone the bit lines would float and sixteen cells would fight. test_control now has we_out = we or wl_all, next to din_out = din or wl_all, and the write driver takes both.

Test control decodes the test pattern
   The row drivers take one pattern bit each. test_control now decodes pattern[1:0] into pat_lo (rows 0 to 7, high for 01 and 10) and pat_hi (rows 8 to 15, high for 10 only), so the row drivers need no second pattern line.

Integrator as one block with a split op-amp output
   The op-amp, its three switches and Cf form the integrator block. Its op-amp output (amp_out) and the node that S_rst and S_cmp hang on (amp_load) are separate ports. The column joins them on one net, and the loop-gain benches put the two-sided break between them, so the benches measure the same netlist that the column uses.

Compensation zero near 1.2 times the unity-gain frequency
   The first cut set Rc to 2.7u/2u, which put the zero near 0.8 gm1/Cc. With all weights zero the loop gain above such a zero levels off just above one, which is the case the plan's review removed. Rc and its replica device M9 are now two 3.25u/2u units each, drawn as one common-centroid row (Rc, M9, M9, Rc) with dummies at its ends, and M6 is five 4u/1u units, each the size of M10. The zero_ratio bench prints the zero's place from the operating point as 1/(gm1 (Rc - 1/gm6)), with every unit found by its nets so that it reads the extracted core as well as the schematic, and a row of the project's own holds it between 1.0 and 1.4. On the extracted core it lies between 1.10 (slow_cold) and 1.26 (fast_hot) over the five corners, and between 1.03 and 1.33 over 16 mismatch seeds at those two corners, which a second row holds to the same bounds (zero_ratio runs of 2026-12-25). The price is phase margin in reset: 47.2 degrees at fast_hot on the extracted core (loopgain_reset run of 2026-12-25), against 49 degrees in the first cut.

Open-loop gain of 66 dB
   The plan asks for at least 66 dB at out = 0.32 V. The first cut, a pmos pair on a 2u/2u nmos mirror, gave 53.6 (fast_hot) to 58.5 dB at 0.32 V and 54.5 to 60.0 dB at 0.8 V on the extracted core (open_loop runs of 2026-12-26), because the nmos devices of this process have a low output resistance at these lengths. A cascoded nmos mirror alone reached only 65 dB at fast_hot, where n1 sits one m6 gate voltage (0.29 V) above vss and must hold two saturation voltages of about 0.15 V, and the pair's own output conductance then limited the gain. The first stage is now cascoded on both sides: pmos cascodes of 4u/0.3u with their gates on vss above the pair, and a wide-swing cascode mirror (4u/0.5u under 16u/0.5u) whose gate bias comes from one ibias unit into a replica of the cascodes on a triode m14. The second stage, Rc, its replica and Cc are unchanged. A first try with 10u/1u pmos cascodes and an 8u/1u mirror lost 15 degrees of phase margin and 18 in reset to the poles at the pair's drains and at d1, and the smaller devices recovered them. The schematic's summed widths put x4 about 20 mV above the extracted core's, so m14 was sized on the extracted netlist. With 2.2u the gain was 67.2 dB at fast_hot, but at the crossing of ff, 1.08 V and 85 C it read 65.96 dB at out = 0.8 V, where the second stage's pmos load has only 0.28 V across it (make crossings, 2026-12-26). With 2.4u it reads 66.79 and 66.08 dB there, and 66.45 and 65.97 dB with 2.6u (open_loop runs of 2026-12-26, extracted core), so m14 is 2.4u. On the extracted core the gain is then 67.06 (fast_hot) to 71.47 dB at 0.32 V and 67.67 (fs_hot) to 72.50 dB at 0.8 V, and a row of the project's own holds both to 66 dB at every corner. At fast_hot and fs_hot the nmos cascodes run up to 49 mV below the model's saturation voltage in the schematic's bias_op, and the gain figures include this. The cascode bias adds 10 uA from the supply.

Trim range as built
   Five bits of 0.5 mV give 32 levels about code 16, so the trim reaches -8.0 mV at code 0 and +7.5 mV at code 31. The specification's range of plus and minus 8 mV is met on the negative side only, and the step of 0.5 mV is kept.

Reset of 45 ns
   The plan gave the reset 30 ns of the 100 ns period. At the start of reset the op-amp must move its output from the last result (0.32 to 0.8 V) to the summing-node level, and either that step (after a low count) or the rows' fall (after a high count) kicks the summing node by up to a quarter of a volt. The op-amp slews for about 6 ns and then rings out with the 47 to 53 degrees of the reset loop, so the summing node needs about 30 ns to come within 0.1 mV (reset_recharge bench, after a full-scale conversion: 29.6 ns at typical, 29.6 ns at slow_cold and 31.9 ns at fast_hot, runs of 2026-12-25 with the extracted core). clk is now high for 45 ns and low for 55 ns. The compute phase keeps more than twice the settling that it needs (24.7 ns worst, at fast_hot, against a held compute phase since 'Settling judged against its own sampling instant'), the sampling instant stays at 98 ns of the period, and the sequencer's constraints give the clock a 45 ns high time.

Row driver of twelve devices
   The first row driver chose x or the pattern bit with four gates and drove the output stage through two inverters, 24 devices a row and 384 in the column. Two transmission gates now make the choice and the row-phase NAND drives the output stage directly, so a row driver has 12 devices. The row line still settles to 1 mV of vref within 1.7 ns at fs_hot (column_slice with 16 seeds, run of 2026-12-26), and the control_logic bench finds no wrong output at typical and slow_cold. The smaller row is meant for the drawn row, and it also shortens every whole-column simulation, since ngspice evaluates every PSP device at every step.

Trim tree of pmos gates
   The tree's nmos devices, 0.5u beside pmos of 20u to 56u, carry no current at 0.8 V, and removing them left the tree's resistance at code 16 unchanged at slow_cold (1378.5 Ohm) and 3 Ohm higher at fast_hot (trim_taps runs of 2026-12-25). The tree is now 62 pmos devices.

Threshold select as a cell of its own
   The two threshold switches and their drivers are the cell threshold_select, which test_control instantiates. The latch_window bench loads the latch with that cell alone instead of the whole of test_control.

Solver tolerance
   Most benches now use reltol 3e-4 instead of 1e-4, which takes about a quarter off their simulation time: every whole-column bench where each plate is driven (inl, memory, settling, power, offset and the model's runs), the column bench, and the latch and column_slice benches, whose rows count decisions and cells in error. On the same decks 3e-4 moved the memory figure at typical from 0.165 to 0.170 mV, the INL at fast_hot from 0.032 to 0.029 mV, the settling time at fast_hot from 24.39 to 24.65 ns and the latch's offset sigma at 0.32 V and slow_cold from 1.613 to 1.621 mV, and it changed no decision and no cell state (runs of 2026-12-25 and 2026-12-26, extracted core where the op-amp is in the bench). Where half the plates float (the column bench after its checkerboard write) it moved one output at fast_hot by 0.27 mV, far inside the 15 mV limit. column_random uses 2e-4, because at 3e-4 every one of its runs stopped with a time step too small during its first weight write (clean-clone CI run of 2026-12-26); at 2e-4 its worst error at typical moved from 0.956 to 0.942 mV. The loop benches keep 1e-4 and now sweep 100 kHz to 3 GHz at 20 points a decade, which moved the phase margins of the five corners by at most 0.03 degree. latch_trip takes 0.2 ns steps instead of 50 ps, strobes at 5 ns instead of 20 ns and brackets plus and minus 16 mV in nine halvings, the same 62.5 uV resolution as before; its sigmas at slow_cold with 16 seeds did not change. latch_window and column_slice take 1 ns steps instead of 0.2 ns; at fs_hot with 16 seeds no decision or cell state changed and the cells' write times moved by at most 0.01 ns (runs of 2026-12-26). The whole-column benches keep the 0.5 ns time step, because a 2 ns largest step moved the memory figure at fast_hot from 0.26 to 0.07 mV.

Sign-off run time
   A clean-clone CI run must stay within 2.5 CPU-hours, since a later machine may have only 2 cores. The clean-clone CI run of 2026-12-26 on commit 262be39 (8 cores), the first with the row and Cf drawn and extracted in every bench, took 879 s of wall time and 6176 CPU-seconds as bash's `times` printed them at the end of .ci/run, and the runs of commits 1e9ecc0 and a6ba723, with the same benches and no timing wrapper, 957 s and 6549 CPU-seconds, and 1018 s and 7073 CPU-seconds. The run of commit b9151a1, whose row had 32 transistors where the schematic has 20 because its 8u and 2u devices were drawn in 1u fingers, took 1171 s and 8177 CPU-seconds, and the last run with schematic rows and Cf (commit 16576ac) 825 s and 5825 CPU-seconds. Earlier clean-clone runs took 4983 CPU-seconds (commit 05160ff, before the block benches of the model and the cascoded op-amp), 8307 (d71ea07) and 9638 (bbad3d9, on another machine), so the same decks have cost up to twice as much from one run to another. The clean-clone CI runs of commits 24a7383 and 0eadb36 on another 8-core machine, with the benches of 262be39, took 8687 CPU-seconds (with a make column run beside it for part of the run) and 9595 CPU-seconds alone (1364 s of wall time), which is 7 % over the 2.5 CPU-hours. No bench was changed for it. The shares below were logged in the 262be39 run by a wrapper around ngspice that recorded each run's user and system time, 5796 CPU-seconds in all; the remaining 380 s of that run are the flow, the Verilator and Icarus builds, KLayout, Magic, Netgen, xschem and the tests. The whole-column benches cost about 10 CPU-seconds a simulated 100 ns period, so their periods are counted: memory 8 a corner, inl 17, column 15.3, offset 9 a seed (3 at 27 C, and 3 at each of 0 and 85 C), the model's record 17 a corner, column_random 8 a pattern set, settling 2 and power 1. The configurations of the row and Cf add about 35 CPU-seconds (row_charge at five corners, feedback_cap's ac points and the summing node's couplings read from the netlists), and their DRC, LVS and extraction take seconds.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20

      * - Bench
        - Runs
        - CPU-seconds
      * - offset, 16 seeds at typical
        - 32
        - 1224
      * - model, five corners, with its block benches
        - 45
        - 1107
      * - inl
        - 5
        - 621
      * - column
        - 5
        - 602
      * - loopgain, five corners and 16 seeds
        - 21
        - 390
      * - latch_trip, 16 seeds at two corners
        - 32
        - 322
      * - memory
        - 5
        - 314
      * - column_slice, 16 seeds at two corners, sixteen extracted rows
        - 32
        - 294
      * - column_random
        - 4
        - 286
      * - the neighbour_input fault (model at typical)
        - 9
        - 214
      * - latch_window, 16 seeds at two corners
        - 32
        - 145
      * - core_loopgain (signoff/opamp.toml)
        - 5
        - 92
      * - settling
        - 5
        - 64
      * - row_charge (signoff/column_row.toml)
        - 5
        - 34
      * - loopgain_reset
        - 5
        - 29
      * - the compute_switch_length fault
        - 1
        - 22
      * - power
        - 1
        - 18
      * - zero_ratio
        - 37
        - 15
      * - open_loop
        - 5
        - 3
      * - feedback_cap (signoff/feedback_cap.toml)
        - 5
        - 1

   Against the run before the d71ea07 one (28 min 21 s on 8 cores, and about 13,000 CPU-seconds as the review estimated it) the warm-up conversions are gone, the settling bench stops at the sampling instant instead of 340 ns, the power bench averages one period, the model's sweep is one run, the model fault is judged at typical alone, the latch_trip bench strobes at 5 ns, brackets plus and minus 16 mV and takes 0.2 ns steps, the latch_window bench strobes every 60 ns with the threshold_select cell alone, latch_window and column_slice take 1 ns steps, the row driver and the trim tree have 254 fewer devices, and most benches use the tolerance of 'Solver tolerance'. Since then the settling bench holds its compute phase to 200 ns, latch_trip reads its decision 20 ns after the strobe and ends each run at 26 ns, which left every trip point of 16 seeds at slow_cold and at fast_hot unchanged (runs of 2026-12-26), and the column bench ends at 1.53 us, just after its last decision is read. A largest step of 0.5 ns in latch_trip stopped one seed at fast_hot with a time step too small, so it keeps 0.2 ns.

The row as one drawn leaf block
   The row was a parent of weight_cell and row_driver, which the sign-off lists as leaf cells, so a drawn row would have hidden them. circuits/column_row.sp now holds the row's 20 devices and its unit in one flat subcircuit, and weight_cell.sp and row_driver.sp are gone. layout/column_row.py draws it as one cell of 26.13 by 5.10 um (133.3 um2), the pitch being the unit's 4.8 um Metal5 plate and the 0.24 um space to the next. From left to right the row holds the driver in a vdd well, the output pmos in its own well on vref, and the cell under the unit, and each device is one finger or one pair of fingers on a shared drain, turned on its side where the pitch leaves no room for its width. test, pattern_bit, row, vref, bl, vdd, vss and blb run through on Metal2 and sum on TopMetal1 over the unit, so rows stack by abutment with no mirroring, and x and wl enter from the left on Metal3. The clocked lines stay at least 15 um from sum. A stack of sixteen rows passed the kit's DRC with no error and matched sixteen instances in LVS (336 devices and 41 ports), in a check run by hand outside CI. In the column, pattern_bit carries pat_lo in rows 0 to 7 and pat_hi in rows 8 to 15, so the column's own layout must break the line between rows 7 and 8.

Cf drawn with dummies
   layout/feedback_cap.py draws the twenty units in a 4 by 5 array inside a ring of 22 dummy units, all at a 5.3 um pitch, so every active unit has the same neighbours. The 0.5 um between the top and vss Metal5 is about twice the wide-metal space and halved their coupling against the smallest pitch (10.5 fF against 19.2 fF). The summing-node plates are the units' top plates (TopMetal1), the side that the rows use, and are joined by one TopMetal2 line a column of units, because TopMetal1 straps gave 7.5 fF of sum-to-top coupling against 5.1 fF. The bottom plates are bridged only at the outer edges of each column of units, since a full Metal5 fill added about 0.4 fF to Cf. The dummies have both plates on vss, which LVS drops as shorted devices, so feedback_cap gained a vss pin. The array is 32.98 by 41.64 um (1373.3 um2).

Plate edges of the unit
   The extracted unit's top plate also couples to the edge of its own bottom plate, 0.144 fF beyond the kit's model of a lone unit, and any TopMetal1 connection to the top plate crosses the 0.6 um Metal5 margin that MIM.c sets. The first bounds of the row's and Cf's ratio rows (0.99 to 1.01 against kit units, and Cf at most 440 fF) were written before either block was drawn and left no room for that edge, which bare units alone exceed at fast_hot. Both ratio rows were restated before any landing as 1.00 to 1.02, and Cf's bound as 449 fF, and since the step of a row rests on the ratio of the two, which carry the same edges, a row of the column holds the model's row step, the extracted row's charge over the extracted Cf, to 30 mV within 1 %. The drawn row delivers 1.39 to 1.71 % more than a kit unit at 0.6 V and Cf is 1.15 to 1.40 % above twenty units, so the row step is 30.07 to 30.09 mV over the five corners (model bench of the clean-clone CI run of commit 262be39).

Switch parameter names
   The switch cell's NMOS length is the parameter lnmos, because ngspice reads ln as its logarithm function and stops on l={ln}.

Design failures
---------------

Tail out of saturation at slow_cold
   Cause: with 6u/1u pmos mirror units and a 8u/1u input pair the tail device had 4 mV less drain-source voltage than its saturation voltage at slow_cold, 1.08 V (bias_op). Fix: the pmos units were widened to 10u/1u and the input pair to 16u/1u, which gives 64 mV of margin at slow_cold.

Weight cell leaking into a floating plate
   Cause: a long nmos in the plate gate (1u/0.5u) leaks about 9 nA a micron with 0.6 V across it, which put 0.35 fC on the unit of a weight-zero row at fast_hot. Fix: the pmos (3u/0.2u) carries the 0.6 V level, and a short 0.3u nmos only pulls the plate back to ground, so a weight-zero row moves under 0.004 fC (column_slice).

Charge injection of the switches with skewed phases
   Cause: with on_b taken from one inverter and on from the next, on_b led by an inverter delay, and S_cmp injected 3.5 fC (8.8 mV on Cf). Fix: the phase generator makes every complement through an always-on transmission gate in place of an inverter, so both gates of a pair move together and the half-size dummies cancel the channel charge. The worst injection left was 0.9 fC at fast_hot (switch_charge, which then drove the switches from ideal sources). The bench now runs the integrator with its op-amp, sixteen rows and the ladder through the phase generator, and reads the charge itself on the summing node (see 'Reset charge read from the output offset'): 0.043 to 0.143 fC over the five corners (runs of 2026-12-26, extracted core).

Slow reset recharge
   Cause: vtrim sags to about 0.67 V when S_pre closes, so the tree's resistance limits the recharge, which took 19.7 ns at slow_cold. Fix: wider tree devices (20u to 56u at the five levels), S_pre at 16u and shorter rsil units; the recharge takes 17.0 ns at slow_cold (reset_recharge, which then drove the switches from ideal sources).

Ladder tap resistance at fs_hot
   Cause: 2u by 12u rsil units gave a 440 Ohm tap at fs_hot, where rsil is highest. Fix: 2u by 10.5u units give 391 Ohm. The ladder now draws 10 to 13 uA instead of 10 uA.

Latch kickback turned into an offset
   Cause: the threshold node and the column output recover from the same common-mode kick at different rates (2 kOhm and 200 fF against 1 kOhm and 10 fF), and the latch decides in about 200 ps, while the difference lasts. With 1 um inputs it decided wrongly at 5 mV and slow_cold. Fix: 0.3 um input devices cut the kick by four, and a 1 kOhm rsil with a 200 fF cap_cmim on the inn side matches the two inputs, so 1 mV decides correctly at slow_cold and fast_hot (latch).

Latch offset under mismatch
   Cause: the first latch's 1u/0.3u input devices were sized for kickback, and their area set an offset that made 5 of 16 mismatch seeds decide wrongly at 10 mV of overdrive at slow_cold and at fast_hot (latch runs with 16 seeds). Fix: a dynamic preamplifier with 20u/1u nmos and 12u/1u pmos pairs, folded through 3u/3u mirrors into triode loads, now sits ahead of the StrongARM, whose own input pair is 4u/1u. A delay line fires the StrongARM 11 to 17 ns after strobe rises, once the preamplifier has settled, and strobe low turns every path off. The latch_trip bench finds the trip point by bisection at 0.32, 0.56 and 0.80 V. Over 16 seeds its sigma is 1.0 to 1.6 mV at slow_cold and fast_hot, with 2.7 mV the largest offset met, and no seed decides wrongly at 10 mV (latch_trip, latch_window and latch runs on the schematic of 2026-12-25).

Latch window bench too slow
   Cause: the first latch_window bench strobed through the phase generator in test mode, one strobe every other period, and took 2.5 minutes a run, too long for 16 seeds at two corners. Fix: the bench drives strobe from an inverter every 100 ns, as the phase generator's output stage does, and keeps test_control for the threshold select. A run takes 38 s. It now strobes every 60 ns, 30 ns high as in the latch bench, loads the latch with the threshold_select cell alone and takes 1 ns steps, and a run takes about 6 s; with 16 seeds at slow_cold, fast_hot and fs_hot no decision is wrong (runs of 2026-12-25 and 2026-12-26).

ngspice control language
   Cause: in control blocks `>` and `<` redirect output, `!` starts a history substitution, a vector named time replaces the analysis scale, and an included control block has its variables substituted while it is read. Fix: comparisons use gt, lt and ne, sample times are held in sample_time, and the measurement blocks are kept free of these forms. signoff copies the includes into each deck, and the known-answer tests do the same.

Zero placed lower in the drawn core
   Cause: the schematic drew M6 as one 20u/1u device and the layout as five 4u/1u fingers. The wide device has a lower threshold than the 4u/1u M10, so the schematic's n1 sat 35 mV below the replica's nr, which gave Rc more gate drive than the replica intended. The extracted core, whose units all match M10, put the zero at 0.93 gm1/Cc where the schematic put it at 1.25 (zero_ratio runs). Fix: the schematic now holds M6 as the five units that are drawn, and Rc and M9 were widened to two 3.1u/2u units each to bring the zero back to 1.08 to 1.24 gm1/Cc on the extracted core (then to 3.25u, see the next note).

Zero below gm1/Cc under mismatch
   Cause: with 3.1u/2u units the zero sat at 1.08 gm1/Cc at slow_cold, and the mismatch between Rc and M9 (sigma 0.044) took one of 16 seeds to 0.99 (zero_ratio run with 16 seeds at slow_cold). Fix: 3.25u/2u units raise the zero by about 2 percent at every corner, so 16 seeds give 1.03 to 1.18 at slow_cold and 1.20 to 1.33 at fast_hot. The zero_mismatch row holds both corners between 1.0 and 1.4.

Bias probes on the extracted netlist
   Cause: the extraction renumbers every device, so the bias_op bench's device probes (@n.xamp.xm2 and the like) find nothing on the extracted core. Fix: the zero_ratio bench is a command of its own that reads the configured netlist, finds the input, second-stage and Rc units by their nets, and sums their gm and gds. bias_op stays a schematic bench (make bias-op).

Floating mirror strips
   Cause: in the first draw of the mirror row the d1 strips were not joined to each other, so d1 floated on part of the row. Fix: a Metal1 bar joins every d1 strip across the row.

Implant notches in the pair rows
   Cause: one pSD rectangle a device left notches narrower than pSD.b between the input units and their dummies. Fix: one pSD rectangle covers each whole row.

d1 to n1 coupling
   Cause: the d1 and n1 Metal3 runs were first drawn close together, with 2.1 fF between them in the extraction. Fix: d1 and n1 run at the two ends of the pair.

Rc units over the upper tie strip
   Cause: widening the Rc and M9 units from 1.8u to 3.1u and later 3.25u pushed their Activ into the upper vss tie strip, and LVS found one nmos more in the layout than in the schematic. Fix: every row above the Rc row is placed from the height of the Rc units.

Schematic fault that no longer reached the core
   Cause: the first planted circuit fault joined the gate of Rc to nr in circuits/opamp.sp, but with the drawn core in the configuration every column bench simulates the extracted core, so the patch no longer changed what was judged. Fix: the circuit fault now shortens the nmos of S_cmp in circuits/integrator.sp, which stays schematic, and the phase-margin row at slow_cold catches it. The layout fault moves a drain of the input pair in the layout script, and LVS catches it.


First conversion after the operating point
   Cause: every bench starts from a DC operating point in the reset phase, and with the 30 ns reset the first conversion after it lay 1.3 mV (typical) to 3.3 mV (fs_hot) away from every later conversion with the same inputs (five-conversion decks at typical and fs_hot, schematic with the extracted core, 2026-12-25). The operating point is a settled reset, and every later reset was not (see 'Memory of the previous conversion'). The benches then left the first conversion out, which hid the memory and gave the offset and INL figures of the kindest history. Fix: the 45 ns reset. The memory row now compares the first conversion with a zero after a zero at every corner, and with the difference at most 0.29 mV (fast_hot, 2 pF on the ibias pin, sign-off run of the clean-clone CI run of 2026-12-26 on commit 7cc393e, extracted core) no bench leaves a conversion out.

Model parameters from one history
   Cause: the model bench took the offset, the row step and the gain error from counts 0, 1 and 16 of a whole-column run with the same history as the row-count sweep it was judged on, so the model was a line through three points of that sweep and its agreement figure was the sweep's own bow, which could not fail. Fix: every parameter now comes from a block bench at the same corner, and the whole-column record feeds none. The row step is the charge that one row delivers into a held summing node (row_charge) over Cf from an AC bench (feedback_cap). The gain error is -1/(1 + A beta), with 1/A the mean of the inverse open-loop gains at out = 0.32 V and 0.8 V (open_loop) and beta from the summing node's charge balance in switch_charge. The offset is switch_charge's zero-row output, the settling time constant the integrator's full-scale step (integrator_step), the trim step the ladder alone, and the memory the reset's residue after a full-scale and after a zero conversion (reset_recharge). The record is every count from 0 to 16 once in the order 6, 13, 2, 16, 8, 0, 11, 4, 15, 1, 9, 14, 3, 10, 5, 12, 7, first conversion included, each count after one at least five away.

Memory of the previous conversion
   Cause: at the start of reset S_rst joins the op-amp output, still at the last result, to the summing node, and the rows fall on the same edge. After a zero conversion the output sits at 0.8 V and pulls the summing node up to 0.54 V within 5 ns; after a full-scale one the rows' fall pulls it down by about 0.24 V. The op-amp slews and rings out through the reset loop, and with a 30 ns reset the summing node was still 0.2 to 1.5 mV from its final level when S_rst opened, by an amount that depends on the previous count. That residue reaches the output multiplied by (Cf + Cs + Cp)/Cf, 2.06 at typical (see 'Reset charge read from the output offset'). Diagnostic decks that saved the summing node, the op-amp output, ibias and vrc through a zero, zero, full, full, zero sequence found this (2026-12-25, extracted core, not kept): a conversion after a full-scale one read 1.10 mV below the same conversion after a zero one at typical and 3.15 mV above it at fs_hot. Tried on the same decks: a 40 ns reset left 0.18 mV at typical and 0.56 mV at fs_hot; a 40 ns reset with a 6u S_rst left 0.20 mV at fs_hot and 0.24 mV at slow_cold; a 45 ns reset left 0.09 to 0.23 mV over the five corners. A wider S_rst raised the reset loop's margin by only 1 degree (loopgain_reset at fast_hot, 47.2 to 48.3 degrees for 2u to 8u). What remains with the 45 ns reset is the op-amp's bias line: the ibias pin carries 1 pF of the tester's pin and about 1 pF of gates behind a 10 uA diode, it is kicked by the output's swing through the gate-drain capacitance of the second stage's load, and it recovers with a time constant near 20 ns. With that pin's capacitance cut to 0.1 pF in a diagnostic run, the memory at typical fell from 0.15 to 0.02 mV. Fix: clk is high for 45 ns (see 'Reset of 45 ns'). The memory bench runs zero, zero, full, full, zero, half, full and half-scale conversions and prints the largest difference between a count after a full-scale and after a zero conversion, and between the first conversion and a zero after a zero. Its row of the project's own holds it to 0.5 mV at every corner. With 1 pF on the ibias pin the sign-off run gave 0.18, 0.18, 0.26, 0.18 and 0.09 mV at typical, slow_cold, fast_hot, sf_cold and fs_hot (clean-clone CI run of commit d71ea07). Because the pin's capacitance sets how the bias line recovers, the memory bench was run at 0.5, 1, 2, 3, 5 and 10 pF at the five corners: the memory peaks at 2 pF at four corners (0.286 mV at fast_hot) and at 10 pF at fs_hot (0.139 mV), and it is smallest at 10 pF at the other four (runs of 2026-12-26, extracted core). The datasheet gives the pin 0.5 to 10 pF, and the memory bench runs at 2 pF: 0.19, 0.20, 0.29, 0.23 and 0.09 mV at the five corners (sign-off run of the clean-clone CI run of 2026-12-26 on commit 7cc393e, extracted core). At 2 pF a clk high time of 42.5 ns still holds the row (0.25 mV worst, at slow_cold), and 40 ns misses it at fs_hot (0.57 mV). With the cascoded op-amp (see 'Open-loop gain of 66 dB') the memory is 0.17 to 0.22 mV at 2 pF over the five corners (sign-off run of commit bbcf315), its peak over the pin's range lies at 1 pF at fast_hot and fs_hot (0.226 mV at worst) and at 2 pF elsewhere, and clk high times of 42.5 and 40 ns leave at most 0.28 and 0.31 mV (memory runs of 2026-12-26, extracted core).

Offset drift to 85 C
   Cause: the offset after trim of 1.93 mV at 85 C was given to the drift of the op-amp's finite gain, but it came from the same unfinished reset. The residue on the summing node at the end of a 30 ns reset depends on how fast the reset loop slews and rings, and so on temperature and on each seed's mismatch, and a trim chosen at 27 C cannot follow it. With nominal devices at typical a zero after a zero moved by -0.35 mV to 0 C and -0.92 mV to 85 C against 27 C, while the first conversion after the operating point, whose reset had settled, moved by +0.07 and -0.31 mV (diagnostic decks of 2026-12-25). The review's run with S_rst at 0.5 um length (-9.2 to -9.6 mV at 85 C) fits this cause, since a longer switch slows the reset loop further; that case was not rerun here. Fix: the 45 ns reset. What is left is the finite gain: the summing node moves by 0.47 mV at 27 C and 0.63 mV at 85 C between the end of reset and the sampling instant at zero rows, as the op-amp output moves from the summing-node level to 0.8 V, and that shift reaches the output 2.06 times larger (see 'Reset charge read from the output offset'). The switch_charge bench, which runs the integrator with its op-amp, its sixteen rows and the ladder through the phase generator, gives -1.03, -1.06 and -1.36 mV at zero rows at 0, 27 and 85 C (typical, run of 2026-12-25, extracted core), the same drift as the whole column. The offset bench now judges zero rows after a full-scale and after a zero conversion at 0, 27 and 85 C on 16 seeds, and a row of the project's own holds the worse to 1 mV: 0.41 to 0.59 mV over the 16 seeds, the worst at 85 C after a full-scale conversion, and -0.46 to -0.28 mV at 85 C after a zero one (sign-off run of the clean-clone CI run of 2026-12-26, extracted core). Since the first stage was cascoded for 66 dB (see 'Open-loop gain of 66 dB') the summing node moves by only -0.03 mV at zero rows at typical (switch_charge), the offset moves by -0.06 to +0.04 mV from 27 to 85 C over the 16 seeds, and the row reads 0.16 to 0.43 mV (sign-off run of the clean-clone CI run of 2026-12-26 on commit bbcf315, extracted core).

Stock flow timed a symmetric clock
   Cause: after global routing the stock flow writes its own SDC with the clock rebuilt without its waveform, so every later step, 6_report.json included, timed clk as 50 ns high. On a trial design the flow read 38.9 ns of setup slack where the 30 ns high time leaves 18.9 ns. Fix: rtl/flow/restore_clock.tcl reads the design's constraints again before that SDC is written, and the flow's own slacks now agree with the corner slacks that the flow bench reads from 6_final.odb (9.495 ns setup, 0.117 ns hold, flow run of 2026-12-25).

Test raced the phase generator's toggle
   Cause: the sequencer's flops take the falling edge of clk, and the phase generator's toggle samples test through a latch that closes at that same fall. A test rising within the latch's hold window would set the toggle at once, so the first rise after test would strobe an output that was never reset. Fix: the constraints ask test, pattern and thr_sel to move at least 1 ns after the clk fall, and the flow pads them with delay cells (test arrives 1.24 ns after the fall at the fast corner, 0.24 ns of hold slack).

Numbers that Tcl takes for doubles
   Cause: `string is double` accepts inf, nan and hexadecimal, so a figure printed as nan or an unconstrained slack printed as INF would have read as a number. Fix: the figure readers of the benches and the flow accept plain decimals only, with tests for nan, inf and INF.

Settling judged against its own sampling instant
   Cause: the settling bench took its final value at the sampling instant (98 ns) and looked for the last crossing of the 3 mV band before it, so any smooth tail read at most 52.9 ns, under the 60 ns limit. A single-pole tail of 15 ns, still 14 mV short at 98 ns, would have read as settled. Fix: clk is held low after the first reset, the settled value is the mean output over 180 to 200 ns, and no figure is printed unless that mean moved by less than 0.3 mV against the 20 ns before it. settling_ns is judged against the settled value, only for a step within 15 mV of 480 mV, and sample_error_mv, the output at 98 ns against the settled value, has a row of the project's own at 3 mV. The measure's known-answer cases give 76.0 ns for the 15 ns single-pole tail, 52.1 ns for a tail that leaves the band at 38 ns and re-enters at 52 ns, and no figure for a 400 mV step or a drifting output. The column settles in 19.7 to 24.7 ns, and its output at the sampling instant is 0.001 to 0.034 mV from the settled value (settling runs of 2026-12-26 at the five corners, extracted core).

Recharge judged against the end of its own reset
   Cause: reset_recharge judged out and the summing node against their levels 0.5 ns before S_rst opens, so a reset that had not finished would still have settled to its own end value. Fix: the reset after the full-scale conversion is held for 300 ns, and the references are the mean over its last 50 ns, kept only if it lies within 10 uV of the mean 100 ns earlier. The instant at which S_rst opens in a normal 45 ns reset is taken from the first period's clk fall to rst fall delay, since the phase generator acts on clk edges only. The bench prints the summing node's error at that instant (sum_error_mv) beside the margins, and its known-answer cases include a tail still 0.5 mV away, which gives a margin of -16.1 ns. The summing node settles 8.6 ns before S_rst opens at fs_hot and 13.4 to 16.2 ns before at the other corners, and it is within 0.013 mV of its held level at that instant (reset_recharge runs of 2026-12-26, extracted core). The held reference moved the margins of the earlier bench by at most 0.33 ns.

Reset charge read from the output offset
   Cause: switch_charge reported -0.4 times the zero-row output offset as the reset's charge, but most of that offset is the finite gain's shift of the summing node, so a charge-injection regression of half a femtocoulomb could hide in it. Fix: the bench reads the charge on the summing node. Once S_rst opens the summing node is isolated, and with the row plates driven and out on the other plate of Cf its charge is Q = (Cf + Cs + Cp) Vs - Cf Vo, where Cs is the sixteen row units and Cp the op-amp input, S_rst and the wiring. Between the end of reset (0) and the sampling instant (1) the charge changes only by the charge q that the reset's switches leave, so

   Vo1 - Vo0 = (Vs1 - Vs0)/beta - q/Cf, with 1/beta = (Cf + Cs + Cp)/Cf.

   The op-amp sets where the summing node ends, whatever charge it holds, so Vs1 - Vs0 is the finite-gain shift and q reaches out through Cf alone. The bench takes each opening edge's charge as (Cf + Cs + Cp) times the step of the summing node less Cf times the step of out, with Cf + Cs + Cp from a second, 50 ns run that adds a 2 fC pulse to the isolated summing node and Cf from the kit's unit at the corner. It prints the charge, the finite-gain shift and the balance left over. At typical Cf + Cs + Cp is 825 fF, so 1/beta is 2.06 (2.04 to 2.09 over the five corners), the reset leaves 0.095 fC (0.043 to 0.143 fC) and the summing node moves by -0.46 mV (-0.43 to -0.84 mV). Of the output's move at typical the finite-gain shift gives -0.96 mV and the charge -0.24 mV, against a zero-row offset of -1.06 mV. The 0.12 to 0.18 mV that the balance leaves over the corners is the op-amp's bias line, which at the sampling instant still holds the input pair's tail 0.8 mV below its reset level; with the ibias pin's capacitance cut to 0.1 pF in a diagnostic run it fell to 0.014 mV (switch_charge runs of 2026-12-26, extracted core). A known-answer case with 0.5 fC more charge reads 0.5 fC more.

INL order that turned the memory into gain
   Cause: the INL order 0, 16, 1, 15, 2, 14 and so on makes each count's previous count a linear function of the count (17 - k below 9 and 16 - k above), and the first conversion behaves like one after full scale, so the memory of the previous conversion became a gain error that the end-point line removed. For outputs carrying 0.1 mV a previous count, that order leaves 0.1 mV of INL. Fix: the counts run in the fixed shuffle 9, 4, 10, 16, 8, 3, 12, 1, 15, 0, 5, 13, 6, 11, 2, 14, 7, in which every count follows one at least five counts away and the previous count lies up to 13.4 counts off the end-point line. benches/inl_stimulus.tcl checks both properties when it writes the stimulus, and the known-answer case with 0.1 mV a previous count reads 1.34 mV. The column's INL is now 0.07 to 0.18 mV over the five corners, against 0.03 to 0.05 mV in the earlier order (inl runs of 2026-12-26, extracted core).

Open-loop gain read through a resonant fixture
   Cause: bias_op read the open-loop gain at 100 Hz through a DC-only loop of 1 GH into 0.7 pF, which resonates near 6 Hz, so part of out still returned to inn and the reading was not the open-loop gain. Fix: the open_loop bench holds inn with 1 F behind the same 1 GH, whose resonance lies near 5 uHz, reads the gain at 10 Hz, and keeps a reading only if the gain at 100 Hz agrees within 0.1 dB and out lies within 20 mV of its level. Its known-answer cases read 66.02 dB for a gain of 2000 with a 20 kHz pole, nothing through the 0.7 pF fixture, and nothing at 0.8 V for an output that saturates at 0.6 V. The first cut's core read 53.6 (fast_hot) to 58.5 dB at out = 0.32 V and 54.5 to 60.0 dB at 0.8 V (open_loop runs of 2026-12-26, extracted core).

Row charge integrated from the current
   Cause: row_charge first read the row's charge by integrating the current of a 0 V source on the held summing node after the run, and read 11.89 fC where the unit's 20.02 fF times the plate's 0.6 V step is 12.01 fC, because the current's narrow spikes are integrated from too few output points. Fix: the summing node is held by a 1 nF capacitor to vcm, whose charge the simulator integrates with its own time steps, and the charge is read as the capacitor's voltage change times 1 nF: 12.012 fC at typical (row_charge runs of 2026-12-26, schematic).

Memory share from the reset residue
   Cause: reset_recharge after a full-scale conversion leaves the summing node within 0.002 mV of its held level when S_rst opens, which would predict almost no memory, yet the memory bench finds a conversion after a full-scale one 0.17 to 0.18 mV below the same conversion after a zero one at typical. After a zero conversion the op-amp's output has to swing from 0.8 V to the summing node's level in the reset, against only 0.32 V after full scale, so the harder reset is the one after a zero conversion. Fix: the model takes its memory from the residue after both histories, -0.040 mV after a zero and -0.002 mV after a full-scale conversion at typical, so the share is 163 ppm of the previous output's distance from the reset level, or 0.08 mV after full scale. The rest of the measured memory, about 0.1 mV, is the op-amp's bias line recovering in the compute phase, which no block bench of the reset sees and the model does not carry (reset_recharge and memory runs of 2026-12-26 at typical, extracted core of the first cut). With the cascoded op-amp the share is 198 ppm at typical, 0.10 mV after a full-scale conversion, against 0.20 mV in the memory bench (sign-off run of commit bbcf315).

Reset of the sequencer while clk is high
   Cause: rst_n cleared every flop of the sequencer at once, so a tester reset while clk was high dropped test inside the clk-high phase, where the column's toggle rule does not allow it to change. Output latches open while clk is low were tried first: the stock flow mapped them to sg13g2_dllrq_1 and routed them cleanly, but a flop launched at the fall into a latch that opens at the same fall always borrows time, so OpenSTA read 0 ns of setup slack at both corners and hid the real margin. Fix: test, pattern, thr_sel and wl_all come from falling-edge flops with no asynchronous reset, cleared at the clk fall by the reset that is released through two flops. The tester's outputs thr_req, thr_pattern, done and pass still clear at once. The sequencer bench asserts resets 10 ns into clk high during the write, the half pattern and the full-scale strobe, and finds the column controls unchanged until the fall and cleared after it. The old sequencer fails six of its checks. The Icarus reset test counts unknown bits and, since this change, bits off their expected values.

Output error read as a wrong unit
   Cause: with 66 dB of gain the random-pattern output error fell to 0.307 mV, and the sign-off judged that a figure so far under its 15 mV limit was not printed in mV, so the clean-clone CI run of commit 65c73cf failed the mac_typical row. Fix: the column and column_random benches list worst_error_mv as printed, as the settling and INL benches do for theirs (clean-clone CI run of commit bbcf315: 0.31 mV, met).

Two ways of holding the rows low
   Cause: switch_charge grounded the rows' row-phase input for its zero conversion, while reset_recharge held the row inputs low with the row phase running, as a zero conversion of the column does, so the model took its offset and its memory after two kinds of zero conversion. Fix: the three integrator benches (switch_charge, integrator_step, reset_recharge) take the phase generator, the weights and the fixture from one include, and a zero conversion holds the row inputs low in each. The model's parameters at typical did not move at the printed precision (model run of 2026-12-26 on commit 0014fe8 against the sign-off run of bbcf315).

Zero-weight row moved by its own plate gate
   Cause: with a weight of zero both plate-gate devices are off and the plate floats near 0 V, and in the drawn row rx couples to plate by 0.342 fF, mostly between the source and drain strips of the 3u pmos of the gate. A zero-weight row with its input high then delivered 0.169 to 0.187 fC over the five corners, against 0.007 fC in the schematic, and the column bench read up to 4.47 mV low at typical in the conversions where rows of weight zero have their inputs high (row_charge and column runs of 2026-12-26, extracted row). A first drawing with the pmos upright in three fingers, rx and plate strips interleaved, gave 0.51 fF and 0.259 fC. Fix: the pmos is drawn as one finger turned on its side (0.34 fF), and a 0.2 um Metal4 line from drive_b, which falls from vdd exactly when rx rises to vref, ends 1.6 um under the unit's bottom plate and couples 0.180 fF to it, so the two charges cancel on a floating plate. The zero-weight charge is -0.0065 to +0.0114 fC at the five corners and 0.026 fC at ff, 1.08 V and 85 C, where the smaller supply swing cancels less (row_charge runs of 2026-12-26, extracted row). The line moves a weight-one plate too, but the gate holds that plate on rx. It adds 0.0057 fF from sum to drive_b and shields qb's track from sum (0.0068 to 0.0032 fF).

Design rules met in drawing the row
   Cause: the first drawing of the row hit Cnt.g, Cnt.d and M1.c1 where poly and Metal1 gate bars ended at the last gate, so the end contacts stood out of them, Gat.b where 0.15 um poly stubs met 0.30 um pads, M1.b between a pad and the bit via pad, and M2.b where two via pads 0.37 um apart left a notch, and LVS refused the three estimated wire loads as ideal capacitors. Fix: the gate bars run 0.15 um (poly) and 0.13 um (Metal1) past the end gates, the stubs are as tall as the pads, the bit and x tracks moved, and the wire loads left the row's schematic. A displacement written as db.DTrans(x, y) with integer arguments is read by KLayout as a rotation code, so the script places with DVector.

Stray bottom plate in a wider Cf
   Cause: at a 6.0 um pitch the Via4 cuts of Cf's top exit fell off their Metal4 strap, and LVS found a bottom-plate net of its own. Fix: the strap is sized from the Metal5 edges of the units it joins, and the array keeps a 5.3 um pitch.

Cf read by instance in switch_charge
   Cause: switch_charge read Cf as twenty times the capacitance of one unit by its instance path in the integrator, which an extracted array renames. Fix: the bench carries a second Cf and a kit unit between held plates and reads them with the same ac measurement as the feedback_cap bench, before its transient. At typical it reads 400.32 fF on the schematic as the instance did.

Kit xschem setup under another kit
   Cause: the machine sets PDK to another kit, and the kit's xschemrc takes its own folder from PDK, so xschem in batch mode stopped when the rc file sourced a folder of the wrong kit. xschem also exits with status 10 when its own electrical rule check finds an undriven input. Fix: the symbol test runs xschem with PDK=ihp-sg13g2, HOME inside its own build folder and XSCHEM_USER_LIBRARY_PATH on xschem/, and labels each pin of its schematic with ipin, opin or iopin by the pin's direction.

Row drawn in narrow fingers
   Cause: the first drawing of the row split its 8u output pmos into eight 1u fingers and its 2u devices into 1u fingers, since a 1u finger fits the tiers of a 5.10 um row upright. Magic extracts every finger as a transistor of its own, so the extracted row had 32 transistors where the schematic has 20, and every whole-column bench became about 25 % slower (one 100 ns period of the power bench at typical: 28.82 CPU-seconds against 23.05 with schematic rows, runs of 2026-12-26 side by side), which took the clean-clone CI run of commit b9151a1 to 8177 CPU-seconds, within a tenth of the 9,000 budget. Fix: the output pmos is two 4u fingers and the row-phase gate's devices 2u fingers, each pair on a shared drain and turned on its side, the output nmos one 2u finger, so the extracted row has 21 transistors in the same outline. The period then took 18.05 CPU-seconds in a run alone, and the clean-clone CI run of commit 262be39 6176 CPU-seconds.

Well spacing that the deck did not report
   Cause: in the redrawn row the vdd and vref wells stood 1.78 um apart, under the 1.8 um of NW.b1 for wells on different nets, and the kit's DRC deck as the sign-off runs it reported no error. Why the deck passed that gap was not examined. Fix: the output stage moved so that the gap is 1.88 um, measured by hand on the layout, and layout/column_row.py keeps the reason beside the placement.

make column in a fresh clone
   Cause: the drawn blocks' GDS files were written only by make layout, which make test reached first by the order of its prerequisites, so the README's first command, make column, stopped in a fresh clone at "there is no file build/gds/column_row.gds" (run of 2026-12-26 on commit 24a7383). Fix: each GDS file is a make target built from its layout script, and every target that runs benches, make column and make test's sign-off among them, has the layouts as a prerequisite (commit 8d5802b).
