namespace eval sequencer {}

# the one "NAME = count" line of a bench run
proc sequencer::read_count {text name} {
    set counts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^${name}\\M" $line]} {
            continue
        }
        if {![regexp "^${name} = (\\d+)\$" $line -> count]} {
            error "garbled $name line: '$line'"
        }
        lappend counts [scan $count %d]
    }
    if {[llength $counts] == 0} {
        error "no $name line"
    }
    if {[llength $counts] > 1} {
        error "[llength $counts] $name lines, expected one"
    }
    return [lindex $counts 0]
}

# one tool run, its output kept in a log
proc sequencer::run {label log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "$label failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc sequencer::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "sequencer: SIGNOFF_DIR is not set"
        exit 2
    }
    set work [file join $::env(SIGNOFF_DIR) sequencer_bench]
    file delete -force $work
    file mkdir $work

    # The tester's delays in the bench are run-time variables, which -Wall reports as ZERODLY.
    set build [list verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-ZERODLY \
        --timescale 1ns/1ps -j 2 --top-module sequencer_bench -Mdir $work -o sequencer_bench \
        rtl/sequencer.sv model/column_model.sv benches/logic/sequencer_bench.sv]

    if {[catch {
        sequencer::run "verilator build" [file join $work build.log] {*}$build
        set text [sequencer::run "bench run" [file join $work run.log] [file join $work sequencer_bench]]
        set failures [sequencer::read_count $text failures]
    } message]} {
        puts stderr "sequencer: $message"
        exit 1
    }

    foreach line [split $text \n] {
        if {[regexp {^(case|check|watchdog)} $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sequencer::main
}
