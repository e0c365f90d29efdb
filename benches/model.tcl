set root [pwd]
source [file join $root benches trim.tcl]
source [file join $root benches model_parameters.tcl]
source [file join $root benches row_stimulus.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set work $::env(SIGNOFF_DIR)

# the whole column's record, which feeds no parameter: every count once, first conversion included
set order {6 13 2 16 8 0 11 4 15 1 9 14 3 10 5 12 7}

# block benches that give the parameters
set blocks {
    open_loop benches/blocks/open_loop.sp
    row_charge benches/blocks/row_charge.sp
    feedback_cap benches/blocks/feedback_cap.sp
    switch_charge benches/blocks/switch_charge.sp
    integrator_step benches/blocks/integrator_step.sp
    reset_full benches/blocks/reset_recharge.sp
    reset_zero benches/blocks/reset_recharge.sp
    ladder benches/model/ladder.sp
}

# bench parameters of a block run, after the deck's own
set block_parameters {reset_full {previous_rows 1} reset_zero {previous_rows 0}}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc extract {script} {
    if {[catch {uplevel 1 $script} value]} {
        fail $value
    }
    return $value
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A block bench with the corner's header and netlist after its title. Its measurement includes
# are typed in, because ngspice reads variables of an included control block too early.
proc write_block {name path parameters} {
    global work
    set lines [split [string trimright [read_file $path] \n] \n]
    if {[string tolower [lindex $lines end]] ne ".end"} {
        fail "$path does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    set result [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(benches/include/\S+)} $line -> included]} {
            lappend result [string trimright [read_file $included] \n]
        } else {
            lappend result $line
        }
    }
    foreach {parameter value} $parameters {
        lappend result ".param $parameter = $value"
    }
    lappend result ".end"
    write_file [file join $work $name.sp] [join $result \n]
}

# the transistor record: row r high in every conversion whose count exceeds r
proc write_record {name order} {
    global work
    # every plate is driven, so 3e-4 is tight enough
    set lines [list "whole-column record, every count once in a scrambled order" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include circuits/column.sp" ".include benches/include/bench_sources.sp" \
        ".include benches/include/column_fixture.sp" ".option method=gear reltol=3e-4"]

    # weights written to one, then the rows changed 12 ns into each reset
    lappend lines "vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)"
    for {set row 0} {$row < 16} {incr row} {
        lappend lines [row_stimulus::source_line $row $order 100]
    }
    lappend lines "vlow low 0 0" "vtrimhigh trimhigh 0 {vdd}" "vthlo vth_lo 0 0.5" "vthhi vth_hi 0 0.5" \
        "vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)"

    set ports "clk"
    for {set row 0} {$row < 16} {incr row} { append ports " x$row" }
    append ports [string repeat " low" 16]
    append ports " low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd"
    lappend lines "xfixture $ports column_fixture"

    set conversions [llength $order]
    lappend lines ".control" "save out" "tran 0.5n [expr {$conversions * 100}]n"
    set conversion 0
    foreach count $order {
        set time [expr {$conversion * 100 + 98}]
        lappend lines "let out_count_$count = -1" "meas tran out_count_$count find v(out) at=${time}n" \
            "if out_count_$count gt 0" "  echo \"out_count_$count = \$&out_count_$count\"" "end"
        incr conversion
    }
    lappend lines ".endc" ".end"
    write_file [file join $work $name.sp] [join $lines \n]
}

# each run in the background, ngspice writing its own log
proc start {name command} {
    global work
    set log [file join $work $name.log]
    if {[lindex $command 0] eq "ngspice"} {
        set command [linsert $command 1 -o $log]
    }
    return [list $name $log [open "|$command 2>@1" r]]
}

proc finish {run} {
    lassign $run name log channel
    set output [read $channel]
    set status [catch {close $channel} message]
    if {$output ne ""} {
        set file [open $log a]
        puts -nonewline $file $output
        close $file
    }
    if {$status} {
        fail "$name failed: $message (see $log)"
    }
    return $log
}

proc figures {log} {
    if {[catch {trim::read_figures $log} result]} {
        fail $result
    }
    return $result
}

proc figure {figures name} {
    if {[catch {trim::require $figures $name} value]} {
        fail $value
    }
    return $value
}

# block runs, the record and the model's build, side by side
extract {model_parameters::check_order $order}
set runs {}
foreach {name path} $blocks {
    set parameters {}
    if {[dict exists $block_parameters $name]} {
        set parameters [dict get $block_parameters $name]
    }
    write_block $name $path $parameters
    lappend runs [start $name [list ngspice -b [file join $work $name.sp]]]
}
write_record record $order
lappend runs [start record [list ngspice -b [file join $work record.sp]]]
set build [file join $work model_build]
lappend runs [start build [list verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY \
    --top-module sweep_bench -Mdir $build model/column_model.sv model/sweep_bench.sv]]
set logs [dict create]
foreach run $runs {
    dict set logs [lindex $run 0] [finish $run]
}
foreach name [concat [dict keys $blocks] record] {
    set block($name) [figures [dict get $logs $name]]
}

# parameters
set feedback_ff [figure $block(feedback_cap) feedback_capacitance_ff]
set sum_to_out [figure $block(switch_charge) sum_to_out_factor]
set row_step [extract {model_parameters::row_step_mv [figure $block(row_charge) row_charge_one_fc] $feedback_ff}]
set zero_row_step [extract {model_parameters::zero_row_step_mv [figure $block(row_charge) row_charge_zero_fc] $feedback_ff}]
set beta [extract {model_parameters::feedback_factor $sum_to_out}]
set inverse_gain [extract {model_parameters::inverse_gain [figure $block(open_loop) gain_low_db] \
    [figure $block(open_loop) gain_high_db]}]
set gain_error [extract {model_parameters::gain_error $inverse_gain $beta}]
set offset [extract {model_parameters::offset_mv [figure $block(switch_charge) zero_offset_mv]}]
set tau [extract {model_parameters::tau_ns [figure $block(integrator_step) settling_ns] \
    [figure $block(integrator_step) step_mv]}]
set reset_tau [extract {model_parameters::reset_tau_ns [figure $block(reset_full) recharge_ns]}]
set memory [extract {model_parameters::memory [figure $block(reset_full) sum_error_mv] \
    [figure $block(reset_zero) sum_error_mv] $sum_to_out \
    [figure $block(reset_full) previous_out] [figure $block(reset_zero) previous_out]}]
set trim_step [extract {trim::step_mv [figure $block(ladder) tap_mid] [figure $block(ladder) tap_low]}]

# the model's record with those parameters
set arguments [list \
    +offset_mv=$offset +row_step_mv=$row_step +zero_row_step_mv=$zero_row_step +gain_error=$gain_error \
    +tau_ns=$tau +reset_tau_ns=$reset_tau +memory=$memory +trim_step_mv=$trim_step]
set index 0
foreach count $order {
    lappend arguments +count$index=$count
    incr index
}
set model_log [file join $work model.log]
if {[catch {exec [file join $build Vsweep_bench] {*}$arguments > $model_log 2>@1} message]} {
    fail "model run failed: $message (see $model_log)"
}
set model [extract {model_parameters::read_sweep [read_file $model_log]}]

# the transistors' record, by count
set transistors {}
for {set count 0} {$count <= 16} {incr count} {
    lappend transistors [figure $block(record) out_count_$count]
}

lassign [extract {model_parameters::worst_difference $model $transistors}] worst where
puts [format "offset_mv = %.4f" $offset]
puts [format "row_step_mv = %.4f" $row_step]
puts [format "zero_row_step_mv = %.5f" $zero_row_step]
puts [format "gain_error_pct = %.4f" [expr {100.0 * $gain_error}]]
puts [format "feedback_factor = %.4f" $beta]
puts [format "tau_ns = %.4f" $tau]
puts [format "reset_tau_ns = %.4f" $reset_tau]
puts [format "memory_ppm = %.2f" [expr {1e6 * $memory}]]
puts [format "trim_step_mv = %.4f" $trim_step]
puts "worst_count = $where"
puts [format "worst_difference_mv = %.4f" $worst]
