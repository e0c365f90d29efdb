# known-answer decks for the measurements in the benches
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]
cd $root

# deck, figure, expected value (or absent), tolerance
set cases {
    loop_margin_worst_first.sp phase_margin_deg 48.222 0.3
    loop_margin_worst_first.sp crossover_mhz 17.889 0.2
    loop_margin_worst_last.sp phase_margin_deg 65.965 0.3
    loop_margin_worst_last.sp crossover_mhz 8.946 0.2
    loop_margin_no_crossover.sp phase_margin_deg absent 0
    settling_exponential.sp settling_ns 25.376 0.1
    settling_exponential.sp step_mv 480 0.1
    settling_exponential.sp sample_error_mv 0 0.05
    settling_ringing_upper_last.sp settling_ns 28.181 0.1
    settling_ringing_lower_last.sp settling_ns 30.332 0.1
    settling_ringing_late.sp settling_ns 52.109 0.1
    settling_ringing_late.sp sample_error_mv 2.749 0.05
    settling_single_pole_slow.sp settling_ns 76.128 0.25
    settling_single_pole_slow.sp sample_error_mv 14.113 0.1
    settling_short_step.sp settling_ns absent 0
    settling_short_step.sp step_mv 400 0.1
    settling_drifting.sp settling_ns absent 0
    settling_drifting.sp sample_error_mv absent 0
    inl_bumps.sp inl_mv 2.0 0.01
    inl_dip.sp inl_mv 3.0 0.01
    inl_gain_error.sp inl_mv 0 0.01
    inl_gain_error.sp full_scale_mv 470 0.01
    inl_previous_count.sp inl_mv 1.344 0.01
    column_measure_one_miss.sp worst_error_mv 4.0 0.01
    column_measure_one_miss.sp wrong_decisions 1 0
    column_measure_worst_first.sp worst_error_mv 6.0 0.01
    column_measure_worst_first.sp wrong_decisions 0 0
    random_measure_one_miss.sp worst_error_mv 2.5 0.01
    random_measure_worst_first.sp worst_error_mv 2.5 0.01
    power_measure_resistors.sp compute_power_mw 0.12625 0.0001
    power_measure_resistors.sp supply_current_ua 100 0.01
    settling_no_step.sp settling_ns absent 0
    inl_dead_output.sp inl_mv absent 0
    random_measure_dead_output.sp worst_error_mv absent 0
    memory_measure_zero_worst.sp memory_mv 0.4 0.005
    memory_measure_zero_worst.sp memory_zero_mv -0.4 0.005
    memory_measure_zero_worst.sp memory_half_mv 0.2 0.005
    memory_measure_zero_worst.sp memory_full_mv -0.1 0.005
    memory_measure_zero_worst.sp first_conversion_mv 0.3 0.005
    memory_measure_first_worst.sp memory_mv 0.45 0.005
    memory_measure_first_worst.sp first_conversion_mv -0.45 0.005
    memory_measure_first_worst.sp memory_full_mv 0.3 0.005
    memory_measure_dead_output.sp memory_mv absent 0
    recharge_measure_settled.sp recharge_ns 33.905 0.01
    recharge_measure_settled.sp sum_settle_ns 28.519 0.01
    recharge_measure_settled.sp reset_margin_ns 16.881 0.01
    recharge_measure_settled.sp sum_error_mv -0.0034 0.001
    recharge_measure_settled.sp previous_out 0.32 0.0001
    recharge_measure_unfinished.sp sum_settle_ns 61.494 0.01
    recharge_measure_unfinished.sp reset_margin_ns -16.094 0.01
    recharge_measure_unfinished.sp sum_error_mv 0.5 0.001
    recharge_measure_no_rst_fall.sp recharge_ns absent 0
    recharge_measure_no_rst_fall.sp sum_settle_ns absent 0
    recharge_measure_no_rst_fall.sp reset_margin_ns absent 0
    recharge_measure_no_rst_fall.sp sum_error_mv absent 0
    recharge_measure_drifting.sp reset_margin_ns absent 0
    recharge_measure_drifting.sp sum_error_mv absent 0
    charge_measure_known.sp reset_charge_fc 0.24 0.005
    charge_measure_known.sp rst_charge_fc 0.2 0.005
    charge_measure_known.sp pre_charge_fc 0.04 0.005
    charge_measure_known.sp sum_capacitance_ff 800 0.5
    charge_measure_known.sp finite_gain_shift_mv -0.5 0.001
    charge_measure_known.sp zero_offset_mv -1.6 0.001
    charge_measure_known.sp sum_to_out_factor 2 0.001
    charge_measure_known.sp offset_residual_mv 0 0.001
    charge_measure_larger.sp reset_charge_fc 0.74 0.005
    charge_measure_larger.sp rst_charge_fc 0.7 0.005
    charge_measure_larger.sp offset_residual_mv 1.25 0.001
    charge_measure_no_edge.sp reset_charge_fc absent 0
    charge_measure_no_edge.sp rst_charge_fc absent 0
    charge_measure_no_edge.sp offset_residual_mv absent 0
    charge_measure_no_edge.sp sum_capacitance_ff 800 0.5
    open_loop_flat.sp gain_low_db 66.021 0.01
    open_loop_flat.sp gain_high_db 66.021 0.01
    open_loop_resonant.sp gain_low_db absent 0
    open_loop_resonant.sp gain_high_db absent 0
    open_loop_saturating.sp gain_low_db 63.134 0.01
    open_loop_saturating.sp gain_high_db absent 0
    row_charge_known.sp row_charge_one_fc 12.0 0.01
    row_charge_known.sp row_charge_zero_fc 0.2 0.01
    row_charge_known.sp row_charge_ratio 1.0 0.001
    row_charge_large_unit.sp row_charge_ratio 0.8333 0.001
    row_charge_lost_write.sp row_charge_one_fc absent 0
    row_charge_lost_write.sp row_charge_ratio absent 0
    row_charge_lost_write.sp row_charge_zero_fc 0.2 0.01
    capacitance_known.sp feedback_capacitance_ff 408 0.01
    capacitance_known.sp unit_capacitance_ff 20 0.01
    capacitance_known.sp feedback_to_units 1.02 0.0001
    capacitance_open_unit.sp feedback_capacitance_ff 400 0.01
    capacitance_open_unit.sp unit_capacitance_ff absent 0
    capacitance_open_unit.sp feedback_to_units absent 0
}

set work [file join $root build tests]
file mkdir $work
set init [file join $work init]
file mkdir $init

# signoff puts the bench includes into the deck, and ngspice reads variables of an included control block too early
proc inline {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+(benches/include/\S+)} $line -> included]} {
            set channel [open $included r]
            lappend result [string trimright [read $channel] \n]
            close $channel
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

set passed 0
set failed 0
set figures_of [dict create]
foreach {deck figure expected tolerance} $cases {
    if {![dict exists $figures_of $deck]} {
        set source [file join $root tests cases $deck]
        set flat [file join $work $deck]
        set channel [open $flat w]
        puts $channel [inline $source]
        close $channel
        set log [file join $work [file rootname $deck].log]
        if {[catch {exec env SPICE_USERINIT_DIR=$init ngspice -b $flat > $log 2>@1} message]} {
            puts "FAILED $deck: ngspice: $message"
            dict set figures_of $deck {}
        } else {
            dict set figures_of $deck [trim::read_figures $log]
        }
    }
    set figures [dict get $figures_of $deck]
    if {$expected eq "absent"} {
        set ok [expr {![dict exists $figures $figure]}]
        set seen [expr {$ok ? "absent" : [dict get $figures $figure]}]
    } elseif {[dict exists $figures $figure]} {
        set seen [dict get $figures $figure]
        set ok [expr {abs($seen - $expected) <= $tolerance}]
    } else {
        set seen missing
        set ok 0
    }
    if {$ok} {
        incr passed
        puts "ok     $deck $figure = $seen"
    } else {
        incr failed
        puts "FAILED $deck $figure = $seen, expected $expected"
    }
}
puts "ngspice tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
