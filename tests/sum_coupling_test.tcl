package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches sum_coupling.tcl]

set cases [file join [file dirname [info script]] cases]
set quiet {vdd vss}

proc rounded {figures} {
    lassign $figures signal parasitic worst net
    list [format %.4f $signal] [format %.4f $parasitic] [format %.4f $worst] $net
}

test known {pieces on one net add up, and quiet nets stay out of the worst} {
    rounded [sum_coupling::figures [sum_coupling::to_nets [file join $cases sum_coupling_known.spice] column_row] plate $quiet]
} {0.1500 3.0500 0.0300 row}

test reversed {the larger coupling is found whatever the order of the lines} {
    rounded [sum_coupling::figures [sum_coupling::to_nets [file join $cases sum_coupling_reversed.spice] column_row] plate $quiet]
} {0.1500 3.0500 0.0300 row}

test all-quiet {with every net quiet the switching coupling is zero and the parasitic stays} {
    rounded [sum_coupling::figures [sum_coupling::to_nets [file join $cases sum_coupling_known.spice] column_row] plate {row x vdd vss}]
} {0.1500 3.0500 0.0000 {}}

test other-signal {another signal net moves its coupling out of the parasitic} {
    rounded [sum_coupling::figures [sum_coupling::to_nets [file join $cases sum_coupling_known.spice] column_row] row $quiet]
} {0.0300 3.1700 0.1500 plate}

test prefixes {values with a unit prefix read in farads} {
    lmap value {3f 20a 1.5e-16} {format %.3g [sum_coupling::farads $value]}
} {3e-15 2e-17 1.5e-16}

test garbled {a capacitance that is no number is refused} -body {
    sum_coupling::to_nets [file join $cases sum_coupling_garbled.spice] column_row
} -returnCodes error -match glob -result {*is not a number}

test no-sum {a netlist with no capacitance on sum is refused} -body {
    sum_coupling::to_nets [file join $cases sum_coupling_no_sum.spice] column_row
} -returnCodes error -match glob -result {no wiring capacitance on sum*}

test other-cell {a cell that the netlist lacks is refused} -body {
    sum_coupling::to_nets [file join $cases sum_coupling_known.spice] feedback_cap
} -returnCodes error -match glob -result {no subcircuit feedback_cap*}

test missing {a missing netlist is refused} -body {
    sum_coupling::to_nets [file join $cases no_such_netlist.spice] column_row
} -returnCodes error -match glob -result {no netlist at*}

test script-fails {the script exits non-zero on a garbled netlist} -body {
    exec env SIGNOFF_NETLIST=[file join $cases sum_coupling_garbled.spice] \
        tclsh [file join [file dirname [info script]] .. benches sum_coupling.tcl] column_row plate
} -returnCodes error -match glob -result {*is not a number*}

test script-no-signal {the script exits non-zero when sum does not couple to the signal net} -body {
    exec env SIGNOFF_NETLIST=[file join $cases sum_coupling_reversed.spice] \
        tclsh [file join [file dirname [info script]] .. benches sum_coupling.tcl] column_row rx vdd vss
} -returnCodes error -match glob -result {*no wiring capacitance from sum to rx*}

test script-known {the script prints the three figures of the known case} {
    exec env SIGNOFF_NETLIST=[file join $cases sum_coupling_known.spice] \
        tclsh [file join [file dirname [info script]] .. benches sum_coupling.tcl] column_row plate vdd vss
} {coupling to plate: 0.15 fF
coupling to row: 0.03 fF
coupling to x: 0.02 fF
coupling to vss: 3 fF
largest switching coupling on net row
sum_signal_coupling_ff = 0.15
sum_parasitic_ff = 3.05
sum_switching_coupling_ff = 0.03}

cleanupTests
