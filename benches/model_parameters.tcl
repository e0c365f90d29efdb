package provide model_parameters 1.0

namespace eval model_parameters {
    variable reset_level 0.8
    variable nominal_row_step_mv 30.0
    variable full_count 16
}

proc model_parameters::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "'$value' is not a number"
    }
    return $value
}

# output at zero rows and code 16 against the 0.8 V reset level
proc model_parameters::offset_mv {out_zero} {
    variable reset_level
    number $out_zero
    return [expr {($out_zero - $reset_level) * 1000.0}]
}

# output step of the first counted row
proc model_parameters::row_step_mv {out_zero out_one} {
    variable nominal_row_step_mv
    number $out_zero
    number $out_one
    set step [expr {($out_zero - $out_one) * 1000.0}]
    if {$step < 0.5 * $nominal_row_step_mv || $step > 2.0 * $nominal_row_step_mv} {
        error [format "row step %.4f mV is outside half to twice %.1f mV" $step $nominal_row_step_mv]
    }
    return $step
}

# full-scale swing over sixteen first-row steps, less one
proc model_parameters::gain_error {out_zero out_full row_step_mv} {
    variable full_count
    foreach value [list $out_zero $out_full $row_step_mv] {
        number $value
    }
    if {$row_step_mv <= 0} {
        error "row step must be positive, got $row_step_mv"
    }
    set error [expr {($out_zero - $out_full) * 1000.0 / ($full_count * $row_step_mv) - 1.0}]
    if {abs($error) > 0.5} {
        error [format "gain error %.4f is beyond one half" $error]
    }
    return $error
}

# single time constant that reaches 1 % of a step when the transistors last do
proc model_parameters::tau_ns {start_ns t_hundredth_ns} {
    number $start_ns
    number $t_hundredth_ns
    if {$t_hundredth_ns <= $start_ns} {
        error "the 1 % crossing at $t_hundredth_ns ns does not follow the step at $start_ns ns"
    }
    return [expr {($t_hundredth_ns - $start_ns) / log(100.0)}]
}

# the model's "count N out V" lines, as a list indexed by count
proc model_parameters::read_sweep {text} {
    variable full_count
    set outputs [dict create]
    foreach line [split $text \n] {
        if {![regexp {^count\s+(\S+)\s+out\s+(\S+)\s*$} $line -> count value]} {
            continue
        }
        if {![string is integer -strict $count] || $count < 0 || $count > $full_count} {
            error "model line has a bad count: '$line'"
        }
        if {[catch {number $value}]} {
            error "model line has no number: '$line'"
        }
        if {[dict exists $outputs $count]} {
            error "model printed count $count twice"
        }
        dict set outputs $count $value
    }
    set result {}
    for {set count 0} {$count <= $full_count} {incr count} {
        if {![dict exists $outputs $count]} {
            error "model printed no output for count $count"
        }
        lappend result [dict get $outputs $count]
    }
    return $result
}

# largest difference of two sweeps in mV, and the count where it lies
proc model_parameters::worst_difference {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "sweeps of [llength $model] and [llength $transistors] outputs cannot be compared"
    }
    set worst -1.0
    set where -1
    set count 0
    foreach a $model b $transistors {
        number $a
        number $b
        set difference [expr {abs($a - $b) * 1000.0}]
        if {$difference > $worst} {
            set worst $difference
            set where $count
        }
        incr count
    }
    return [list $worst $where]
}
