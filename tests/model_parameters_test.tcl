package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model_parameters.tcl]

set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test row-step-nominal {12 fC into 400 fF is a 30 mV step} {
    format %.4f [model_parameters::row_step_mv 12.0 400.0]
} 30.0000

test row-step-small {11.64 fC into 400 fF is 29.1 mV} {
    format %.4f [model_parameters::row_step_mv 11.64 400.0]
} 29.1000

test row-step-swapped {charge and capacitance swapped are refused} -body {
    model_parameters::row_step_mv 400.0 12.0
} -returnCodes error -match glob -result {row step*}

test row-step-double {a step of twice the row's charge is refused} -body {
    model_parameters::row_step_mv 24.4 400.0
} -returnCodes error -match glob -result {row step*}

test row-step-no-capacitor {a feedback capacitance of zero is refused} -body {
    model_parameters::row_step_mv 12.0 0
} -returnCodes error -match glob -result {feedback capacitance*}

test row-step-garbled {a charge that is no number is refused} -body {
    model_parameters::row_step_mv {} 400.0
} -returnCodes error -match glob -result {*not a number}

test zero-step-known {0.02 fC into 400 fF is 0.05 mV} {
    format %.4f [model_parameters::zero_row_step_mv 0.02 400.0]
} 0.0500

test zero-step-negative {a zero-weight row may pull the other way} {
    format %.4f [model_parameters::zero_row_step_mv -0.04 400.0]
} -0.1000

test zero-step-written-one {a zero-weight row that delivers a whole unit is refused} -body {
    model_parameters::zero_row_step_mv 12.0 400.0
} -returnCodes error -match glob -result {zero-weight step*}

test beta-known {a summing-node factor of 2 is a feedback factor of 0.5} {
    format %.4f [model_parameters::feedback_factor 2.0]
} 0.5000

test beta-inverted {a factor below one, a feedback factor read the wrong way up, is refused} -body {
    model_parameters::feedback_factor 0.5
} -returnCodes error -match glob -result {*outside 1 to 4}

test beta-nan {a factor printed as nan is refused} -body {
    model_parameters::feedback_factor nan
} -returnCodes error -match glob -result {*not a number}

test inverse-gain-flat {60 dB at both ends is 1/A of 0.001} {
    format %.6f [model_parameters::inverse_gain 60.0 60.0]
} 0.001000

test inverse-gain-low-first {66.02 dB and 60 dB average their inverses} {
    format %.6f [model_parameters::inverse_gain 66.0206 60.0]
} 0.000750

test inverse-gain-high-first {the same gains in the other order give the same 1/A} {
    format %.6f [model_parameters::inverse_gain 60.0 66.0206]
} 0.000750

test inverse-gain-linear {a gain given as a ratio of 2000, not in dB, is refused} -body {
    model_parameters::inverse_gain 2000 66.0
} -returnCodes error -match glob -result {*outside 20 to 140 dB}

test inverse-gain-missing {a missing gain is refused} -body {
    model_parameters::inverse_gain {} 66.0
} -returnCodes error -match glob -result {*not a number}

test gain-error-known {1/A of 0.001 at a feedback factor of 0.5 is -0.1996 %} {
    format %.6f [model_parameters::gain_error 0.001 0.5]
} -0.001996

test gain-error-beta {at half the feedback factor the error doubles} {
    format %.6f [model_parameters::gain_error 0.001 0.25]
} -0.003984

test gain-error-zero {a feedback factor of zero is refused} -body {
    model_parameters::gain_error 0.001 0
} -returnCodes error -match glob -result {gain error needs*}

test offset-known {the zero-row offset passes as read} {
    format %.4f [model_parameters::offset_mv -1.0624]
} -1.0624

test offset-far {an offset beyond 20 mV is refused} -body {
    model_parameters::offset_mv 25.0
} -returnCodes error -match glob -result {*beyond 20 mV}

test offset-nan {an offset printed as nan is refused} -body {
    model_parameters::offset_mv nan
} -returnCodes error -match glob -result {*not a number}

test tau-known {a 445.24 mV step into 3 mV in 25 ns is a 5 ns time constant} {
    format %.4f [model_parameters::tau_ns 25.0 445.2395]
} 5.0000

test tau-half {settled in half the time, the time constant halves} {
    format %.4f [model_parameters::tau_ns 12.5 445.2395]
} 2.5000

test tau-small-step {a step that is hardly larger than the band is refused} -body {
    model_parameters::tau_ns 25.0 5.0
} -returnCodes error -match glob -result {step of*}

test tau-negative {a negative settling time is refused} -body {
    model_parameters::tau_ns -25.0 445.0
} -returnCodes error -match glob -result {settling time*}

test tau-garbled {a settling time that is no number is refused} -body {
    model_parameters::tau_ns {} 445.0
} -returnCodes error -match glob -result {*not a number}

test reset-tau-known {480 mV into 0.1 mV in 42.38 ns is a 5 ns time constant} {
    format %.4f [model_parameters::reset_tau_ns 42.382]
} 5.0000

test reset-tau-zero {a recharge time of zero is refused} -body {
    model_parameters::reset_tau_ns 0
} -returnCodes error -match glob -result {recharge time*}

test memory-known {0.1 mV more residue after 500 mV more output, at a factor of 2, is +400 ppm} {
    format %.1f [expr {1e6 * [model_parameters::memory 0.1 0.0 2.0 0.3 0.8]}]
} 400.0

test memory-zero-residue {the residue after a zero conversion is subtracted} {
    format %.1f [expr {1e6 * [model_parameters::memory -0.002 -0.04 2.0 0.3 0.8]}]
} 152.0

test memory-swapped {the two histories given the other way round give the same share} {
    format %.1f [expr {1e6 * [model_parameters::memory -0.04 -0.002 2.0 0.8 0.3]}]
} 152.0

test memory-close {two previous outputs 50 mV apart are refused} -body {
    model_parameters::memory 0.1 0.0 2.0 0.75 0.8
} -returnCodes error -match glob -result {*too close*}

test memory-large {a share beyond 1 % is refused} -body {
    model_parameters::memory 5.0 0.0 2.0 0.3 0.8
} -returnCodes error -match glob -result {*beyond 1 %}

test memory-garbled {a residue that is no number is refused} -body {
    model_parameters::memory x 0.0 2.0 0.3 0.8
} -returnCodes error -match glob -result {*not a number}

test order-good {the record's order passes} {
    llength [model_parameters::check_order {6 13 2 16 8 0 11 4 15 1 9 14 3 10 5 12 7}]
} 17

test order-missing {an order without count 16 is refused} -body {
    model_parameters::check_order {6 13 2 15 8 0 11 4 15 1 9 14 3 10 5 12 7}
} -returnCodes error -match glob -result {*every count*}

test order-ascending {the ascending sweep is refused} -body {
    model_parameters::check_order {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
} -returnCodes error -match glob -result {count 1 follows 0*}

test order-close-last {a neighbour at the end of the order is refused} -body {
    model_parameters::check_order {6 13 2 16 8 0 11 4 15 1 7 14 3 10 5 12 9}
} -returnCodes error -match glob -result {count 9 follows 12*}

test sweep-read {the model's seventeen lines are read in count order} {
    set outputs [model_parameters::read_sweep [read_case model_sweep_good.txt]]
    list [llength $outputs] [lindex $outputs 0] [lindex $outputs 3] [lindex $outputs 16]
} {17 0.801000 0.711000 0.321000}

test sweep-cut {a sweep that stops at count 15 is refused} -body {
    model_parameters::read_sweep [read_case model_sweep_cut.txt]
} -returnCodes error -match glob -result {*no output for count 16}

test sweep-garbled {a line with no number is refused} -body {
    model_parameters::read_sweep [read_case model_sweep_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

test sweep-twice {a count printed twice is refused} -body {
    model_parameters::read_sweep "count 0 out 0.8\ncount 0 out 0.79"
} -returnCodes error -match glob -result {*twice}

test sweep-empty {an empty log is refused} -body {
    model_parameters::read_sweep ""
} -returnCodes error -match glob -result {*no output for count 0}

test worst-first {the largest difference is found at the start} {
    lassign [model_parameters::worst_difference {0.800 0.770 0.740} {0.803 0.771 0.740}] worst where
    list [format %.4f $worst] $where
} {3.0000 0}

test worst-last {the largest difference is found at the end} {
    lassign [model_parameters::worst_difference {0.800 0.770 0.740} {0.801 0.771 0.736}] worst where
    list [format %.4f $worst] $where
} {4.0000 2}

test worst-sign {a model below the transistors counts as much as one above} {
    lassign [model_parameters::worst_difference {0.800 0.765} {0.800 0.770}] worst where
    list [format %.4f $worst] $where
} {5.0000 1}

test worst-length {sweeps of different lengths are refused} -body {
    model_parameters::worst_difference {0.8 0.77} {0.8}
} -returnCodes error -match glob -result {*cannot be compared}

test worst-garbled {a transistor output that is no number is refused} -body {
    model_parameters::worst_difference {0.8 0.77} {0.8 x}
} -returnCodes error -match glob -result {*not a number}

cleanupTests
