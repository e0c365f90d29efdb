package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches trim.tcl]

set cases [file join [file dirname [info script]] cases]

test step-nominal {two outputs 8 mV apart give the 0.5 mV step} {
    format %.4f [trim::step_mv 0.8000 0.7920]
} 0.5000

test step-steeper {a steeper ladder reads a larger step} {
    format %.4f [trim::step_mv 0.8000 0.7888]
} 0.7000

test step-broken {a ladder far steeper than nominal is refused} -body {
    trim::step_mv 0.8000 0.7800
} -returnCodes error -match glob -result {ladder step*}

test step-swapped {outputs given in the wrong order are refused} -body {
    trim::step_mv 0.7920 0.8000
} -returnCodes error -match glob -result {ladder step*}

test step-garbled {an output that is no number is refused} -body {
    trim::step_mv 0.8 nan_value
} -returnCodes error -match glob -result {*not a number}

test code-positive {an output 2 mV high at 0.5 mV a code lowers the code by four} {
    trim::code 2.0 0.5
} 12

test code-negative {an output 2 mV low raises the code by four} {
    trim::code -2.0 0.5
} 20

test code-step {the same offset with a 1 mV step moves the code by two} {
    trim::code 2.0 1.0
} 14

test code-clamped {codes stop at the ends of the ladder} {
    list [trim::code 20.0 0.5] [trim::code -20.0 0.5]
} {0 31}

test code-zero-step {a zero step is refused} -body {
    trim::code 1.0 0
} -returnCodes error -match glob -result {*positive*}

test shifted-up {four codes above the nominal at 0.5 mV add 2 mV} {
    format %.4f [trim::shifted -1.8 20 0.5]
} 0.2000

test shifted-down {three codes below the nominal at 0.49 mV take 1.47 mV} {
    format %.4f [trim::shifted 1.5 13 0.49]
} 0.0300

test shifted-nominal {the nominal code leaves the offset alone} {
    format %.4f [trim::shifted 0.37 16 0.5]
} 0.3700

test shifted-code {a code outside the ladder is refused} -body {
    trim::shifted 0.2 32 0.5
} -returnCodes error -match glob -result {code '32'*}

test shifted-garbled {an offset that is no number is refused} -body {
    trim::shifted nan 16 0.5
} -returnCodes error -match glob -result {*not a number}

test worst-order {the largest magnitude wins in either order and with either sign} {
    list [trim::worst {0.3 -1.2 0.9}] [trim::worst {0.9 -1.2 0.3}] [trim::worst {-0.2 0.7}] [trim::worst {0.7 -0.2}]
} {1.2 1.2 0.7 0.7}

test worst-empty {an empty list is refused} -body {
    trim::worst {}
} -returnCodes error -result {no offsets to judge}

test figures-read {a simulation log gives its figures} {
    set figures [trim::read_figures [file join $cases offset_log_good.txt]]
    list [trim::require $figures out_code16] [trim::require $figures out_code0]
} {0.80123 0.79327}

test figures-missing-file {a missing log is refused} -body {
    trim::read_figures [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no simulation log*}

test figures-garbled {a figure with a garbled number is refused} -body {
    trim::read_figures [file join $cases offset_log_garbled.txt]
} -returnCodes error -match glob -result {figure out_code0 has no number*}

test figures-nan {a figure printed as nan is refused} -body {
    trim::read_figures [file join $cases offset_log_nan.txt]
} -returnCodes error -match glob -result {figure out_code0 has no number*}

test figures-inf {a figure printed as inf is refused} -body {
    trim::read_figures [file join $cases offset_log_inf.txt]
} -returnCodes error -match glob -result {figure out_code16 has no number*}

test figures-absent {a log without the figure is refused} -body {
    trim::require [trim::read_figures [file join $cases offset_log_cut.txt]] out_code0
} -returnCodes error -result {figure out_code0 is missing}

cleanupTests
