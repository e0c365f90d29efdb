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

test offset-high {an output 1.2 mV above 0.8 V reads +1.2 mV} {
    format %.4f [model_parameters::offset_mv 0.8012]
} 1.2000

test offset-low {an output below 0.8 V reads a negative offset} {
    format %.4f [model_parameters::offset_mv 0.7975]
} -2.5000

test offset-garbled {an output that is no number is refused} -body {
    model_parameters::offset_mv nan_value
} -returnCodes error -match glob -result {*not a number}

test offset-nan {an output printed as nan is refused} -body {
    model_parameters::offset_mv nan
} -returnCodes error -match glob -result {*not a number}

test row-step-nominal {outputs 30 mV apart give a 30 mV step} {
    format %.4f [model_parameters::row_step_mv 0.8000 0.7700]
} 30.0000

test row-step-small {a 29.1 mV first step is read as such} {
    format %.4f [model_parameters::row_step_mv 0.8010 0.7719]
} 29.1000

test row-step-swapped {outputs in the wrong order are refused} -body {
    model_parameters::row_step_mv 0.7700 0.8000
} -returnCodes error -match glob -result {row step*}

test row-step-double {a step of twice the row's charge is refused} -body {
    model_parameters::row_step_mv 0.8000 0.7300
} -returnCodes error -match glob -result {row step*}

test gain-none {sixteen whole steps give no gain error} {
    format %.5f [model_parameters::gain_error 0.8000 0.3200 30.0]
} 0.00000

test gain-short {a full scale 1 % short of sixteen steps reads -0.01} {
    format %.5f [model_parameters::gain_error 0.8000 0.3248 30.0]
} -0.01000

test gain-step {the same swing over a 29.4 mV first step reads +0.0102} {
    format %.5f [model_parameters::gain_error 0.8000 0.3248 29.4]
} 0.01020

test gain-swapped {outputs in the wrong order are refused} -body {
    model_parameters::gain_error 0.3200 0.8000 30.0
} -returnCodes error -match glob -result {gain error*}

test gain-garbled {a missing step is refused} -body {
    model_parameters::gain_error 0.8 0.32 {}
} -returnCodes error -match glob -result {*not a number}

test tau-known {1 % reached 46.05 ns after the step is a 10 ns time constant} {
    format %.4f [model_parameters::tau_ns 230.0 276.0517]
} 10.0000

test tau-half {reached in half the time, the time constant halves} {
    format %.4f [model_parameters::tau_ns 230.0 253.02585]
} 5.0000

test tau-swapped {a crossing ahead of the step is refused} -body {
    model_parameters::tau_ns 230.0 229.0
} -returnCodes error -match glob -result {*does not follow*}

test tau-garbled {a crossing that is no number is refused} -body {
    model_parameters::tau_ns 230.0 {}
} -returnCodes error -match glob -result {*not a number}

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
