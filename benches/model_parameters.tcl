package provide model_parameters 1.0

namespace eval model_parameters {
    variable reset_level_mv 800.0
    variable nominal_row_step_mv 30.0
    variable full_count 16
    variable settling_band_mv 3.0
    variable recharge_band_mv 0.1
    variable full_scale_mv 480.0
}

proc model_parameters::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "'$value' is not a number"
    }
    return $value
}

# output step of a charge into Cf
proc model_parameters::charge_step_mv {charge_fc feedback_ff} {
    number $charge_fc
    number $feedback_ff
    if {$feedback_ff <= 0} {
        error "feedback capacitance must be positive, got $feedback_ff fF"
    }
    return [expr {1000.0 * $charge_fc / $feedback_ff}]
}

# row step: one row's charge into a held summing node over Cf
proc model_parameters::row_step_mv {charge_fc feedback_ff} {
    variable nominal_row_step_mv
    set step [charge_step_mv $charge_fc $feedback_ff]
    if {$step < 0.5 * $nominal_row_step_mv || $step > 2.0 * $nominal_row_step_mv} {
        error [format "row step %.4f mV is outside half to twice %.1f mV" $step $nominal_row_step_mv]
    }
    return $step
}

# a row whose weight is zero couples only through its floating plate
proc model_parameters::zero_row_step_mv {charge_fc feedback_ff} {
    variable nominal_row_step_mv
    set step [charge_step_mv $charge_fc $feedback_ff]
    if {abs($step) > 0.1 * $nominal_row_step_mv} {
        error [format "zero-weight step %.4f mV is over a tenth of %.1f mV" $step $nominal_row_step_mv]
    }
    return $step
}

# feedback factor Cf/(Cf + Cs + Cp) from the summing node's factor onto out
proc model_parameters::feedback_factor {sum_to_out} {
    number $sum_to_out
    if {$sum_to_out < 1.0 || $sum_to_out > 4.0} {
        error "summing-node factor $sum_to_out is outside 1 to 4"
    }
    return [expr {1.0 / $sum_to_out}]
}

# mean of 1/A over the output span, from the gains at its two ends
proc model_parameters::inverse_gain {gain_low_db gain_high_db} {
    number $gain_low_db
    number $gain_high_db
    foreach gain [list $gain_low_db $gain_high_db] {
        if {$gain < 20.0 || $gain > 140.0} {
            error "open-loop gain $gain dB is outside 20 to 140 dB"
        }
    }
    return [expr {(pow(10.0, -$gain_low_db / 20.0) + pow(10.0, -$gain_high_db / 20.0)) / 2.0}]
}

# closed-loop gain error -1/(1 + A beta)
proc model_parameters::gain_error {inverse_gain beta} {
    number $inverse_gain
    number $beta
    if {$inverse_gain <= 0 || $beta <= 0} {
        error "gain error needs a positive 1/A and feedback factor, got $inverse_gain and $beta"
    }
    return [expr {-$inverse_gain / ($inverse_gain + $beta)}]
}

# offset at zero rows and code 16, after a zero conversion
proc model_parameters::offset_mv {zero_offset_mv} {
    number $zero_offset_mv
    if {abs($zero_offset_mv) > 20.0} {
        error "offset $zero_offset_mv mV is beyond 20 mV"
    }
    return $zero_offset_mv
}

# single time constant that settles the full-scale step into the band when the integrator does
proc model_parameters::tau_ns {settling_ns step_mv} {
    variable settling_band_mv
    number $settling_ns
    number $step_mv
    if {$settling_ns <= 0} {
        error "settling time must be positive, got $settling_ns ns"
    }
    if {$step_mv <= 2.0 * $settling_band_mv} {
        error "step of $step_mv mV is too small to settle into $settling_band_mv mV"
    }
    return [expr {$settling_ns / log($step_mv / $settling_band_mv)}]
}

# out recharged from full scale to within 0.1 mV of the tap
proc model_parameters::reset_tau_ns {recharge_ns} {
    variable recharge_band_mv
    variable full_scale_mv
    number $recharge_ns
    if {$recharge_ns <= 0} {
        error "recharge time must be positive, got $recharge_ns ns"
    }
    return [expr {$recharge_ns / log($full_scale_mv / $recharge_band_mv)}]
}

# Share of the previous output's distance that the next conversion keeps. The summing node
# is off its held level by the residue when S_rst opens, and out then carries minus the
# residue over beta. The reset is run after a full-scale and after a zero conversion.
proc model_parameters::memory {residue_full_mv residue_zero_mv sum_to_out previous_full previous_zero} {
    foreach value [list $residue_full_mv $residue_zero_mv $sum_to_out $previous_full $previous_zero] {
        number $value
    }
    set distance [expr {1000.0 * ($previous_full - $previous_zero)}]
    if {abs($distance) < 100.0} {
        error [format "previous outputs %.1f mV apart are too close to read a memory" $distance]
    }
    set share [expr {-($residue_full_mv - $residue_zero_mv) * $sum_to_out / $distance}]
    if {abs($share) > 0.01} {
        error [format "memory %.5f of the previous output is beyond 1 %%" $share]
    }
    return $share
}

# order of the record's conversions: every count once, each after one at least five away
proc model_parameters::check_order {order} {
    variable full_count
    set counts {}
    for {set count 0} {$count <= $full_count} {incr count} {
        lappend counts $count
    }
    if {[lsort -integer $order] ne $counts} {
        error "the order must hold every count from 0 to $full_count once"
    }
    set previous {}
    foreach count $order {
        if {$previous ne {} && abs($count - $previous) < 5} {
            error "count $count follows $previous, fewer than five counts away"
        }
        set previous $count
    }
    return $order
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
