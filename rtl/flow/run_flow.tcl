set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $flow_dir]]
source [file join $flow_dir flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 2
    }
}

# an optional argument names another source, such as a trial copy of the sequencer
if {[llength $argv] > 1} {
    fail "usage: tclsh rtl/flow/run_flow.tcl ?verilog?"
}
if {[llength $argv] == 1} {
    set verilog [file normalize [lindex $argv 0]]
} else {
    set verilog [file join $root rtl sequencer.sv]
}
if {![file readable $verilog]} {
    fail "no sequencer source at $verilog"
}

# a stale build would pass its old reports off as this run's, so start empty
set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
file delete -force $work
file mkdir $work
set make [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work VERILOG_FILES=$verilog]

# stock flow
set flow_log [file join $work flow.log]
if {[catch {exec {*}$make >& $flow_log} message]} {
    set channel [open $flow_log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "the stock flow failed, see $flow_log"
}

# slack at each corner on the routed design
set slack_log [file join $work corner_slack.log]
set slack_run [concat $make [list RUN_SCRIPT=[file join $flow_dir corner_slack.tcl] \
    RUN_LOG_NAME_STEM=corner_slack run]]
if {[catch {exec {*}$slack_run >& $slack_log} message]} {
    fail "openroad failed on 6_final.odb, see $slack_log"
}
set channel [open $slack_log r]
set slack_text [read $channel]
close $channel
if {[catch {flow_reports::corner_slacks $slack_text {slow fast}} slacks]} {
    fail "$slacks, see $slack_log"
}

# reports
set logs [file join $work logs ihp-sg13g2 sequencer base]
if {[catch {
    set route [flow_reports::read_metrics [file join $logs 5_2_route.json]]
    set final [flow_reports::read_metrics [file join $logs 6_report.json]]
    set violations [flow_reports::violations $route 5_2_route.json]
    set drc_errors [flow_reports::count $route detailedroute__route__drc_errors 5_2_route.json]
    set antenna_nets [flow_reports::count $route detailedroute__antenna__violating__nets 5_2_route.json]
    set flow_setup [flow_reports::number $final finish__timing__setup__ws 6_report.json]
    set flow_hold [flow_reports::number $final finish__timing__hold__ws 6_report.json]
    set cells [flow_reports::count $final finish__design__instance__count__stdcell 6_report.json]
    set setup [flow_reports::worst [list [dict get $slacks slow max] [dict get $slacks fast max]]]
    set hold [flow_reports::worst [list [dict get $slacks slow min] [dict get $slacks fast min]]]
} message]} {
    fail $message
}

puts "source: $verilog"
puts "violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slacks $corner max]"
    puts "hold_slack_${corner}_ns = [dict get $slacks $corner min]"
}
puts "drc_errors = $drc_errors"
puts "antenna_nets = $antenna_nets"
puts "flow_setup_slack_ns = $flow_setup"
puts "flow_hold_slack_ns = $flow_hold"
puts "cells = $cells"
