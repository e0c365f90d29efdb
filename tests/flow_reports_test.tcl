package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. rtl flow flow_reports.tcl]

set cases [file join [file dirname [info script]] cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_slacks {name} {
    flow_reports::corner_slacks [case_text $name] {slow fast}
}

# route metrics

test violations-sum {3 routing errors and 2 antenna nets give 5} {
    flow_reports::violations [flow_reports::read_metrics [file join $cases flow_route_good.json]]
} 5

test violations-keys {each count is read from its own key} {
    set route [flow_reports::read_metrics [file join $cases flow_route_good.json]]
    list [flow_reports::count $route detailedroute__route__drc_errors] \
        [flow_reports::count $route detailedroute__antenna__violating__nets]
} {3 2}

test violations-missing-key {a route report without the antenna count is refused} -body {
    flow_reports::violations [flow_reports::read_metrics [file join $cases flow_route_no_antenna.json]]
} -returnCodes error -match glob -result {detailedroute__antenna__violating__nets is missing*}

test violations-garbled {an error count that is no number is refused} -body {
    flow_reports::violations [flow_reports::read_metrics [file join $cases flow_route_garbled.json]]
} -returnCodes error -match glob -result {*not a number: 'ERR'}

test metrics-cut {a report cut short is refused} -body {
    flow_reports::read_metrics [file join $cases flow_route_cut.json]
} -returnCodes error -match glob -result {flow_route_cut.json is not JSON*}

test metrics-missing {a report that was never written is refused} -body {
    flow_reports::read_metrics [file join $cases flow_route_absent.json]
} -returnCodes error -match glob -result {missing report*}

test count-fraction {a fractional count is refused} -body {
    flow_reports::count {detailedroute__route__drc_errors 1.5} detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not a count*}

# final report

test flow-slack-sign {the flow's own negative hold slack keeps its sign} {
    set final [flow_reports::read_metrics [file join $cases flow_report_good.json]]
    list [flow_reports::number $final finish__timing__setup__ws] \
        [flow_reports::number $final finish__timing__hold__ws]
} {18.9154 -0.0212}

# corner slacks

test corners-slow-worse {setup worst at slow, hold worst at fast} {
    set slacks [case_slacks flow_slack_slow_worse.txt]
    list [dict get $slacks slow max] [dict get $slacks slow min] \
        [dict get $slacks fast max] [dict get $slacks fast min]
} {12.500 0.300 14.200 0.120}

test corners-fast-worse {setup worst at fast, hold worst at slow} {
    set slacks [case_slacks flow_slack_fast_worse.txt]
    list [dict get $slacks slow max] [dict get $slacks slow min] \
        [dict get $slacks fast max] [dict get $slacks fast min]
} {14.200 0.120 12.500 0.300}

test corners-negative {negative slacks are read as negative} {
    set slacks [case_slacks flow_slack_negative.txt]
    list [dict get $slacks slow max] [dict get $slacks fast min]
} {-0.250 -0.035}

test corners-missing {output without the fast hold slack is refused} -body {
    case_slacks flow_slack_no_fast_min.txt
} -returnCodes error -result {no min slack for corner fast}

test corners-unconstrained {an infinite slack from unconstrained paths is refused} -body {
    case_slacks flow_slack_unconstrained.txt
} -returnCodes error -match glob -result {*not a number: 'INF'}

test corners-disagree {a corner slack that is not the overall worst is refused} -body {
    case_slacks flow_slack_mixed.txt
} -returnCodes error -match glob -result {min slack over all corners 0.281*}

test corners-empty {output with no slack line is refused} -body {
    flow_reports::corner_slacks "Error: corner_slack.tcl, 8 STA-0562" {slow fast}
} -returnCodes error -match glob -result {no max slack*}

test corners-twice {a corner printed twice is refused} -body {
    flow_reports::corner_slacks "[case_text flow_slack_slow_worse.txt]\nslow worst slack max 9.000\n" {slow fast}
} -returnCodes error -result {slow max slack is printed twice}

# worst of several

test worst-order {the lower slack wins in either order} {
    list [flow_reports::worst {12.5 14.2}] [flow_reports::worst {14.2 12.5}] \
        [flow_reports::worst {0.3 -0.035}] [flow_reports::worst {-0.035 0.3}]
} {12.5 12.5 -0.035 -0.035}

test worst-slow-fast {setup and hold each take their own worse corner} {
    set result {}
    foreach name {flow_slack_slow_worse.txt flow_slack_fast_worse.txt} {
        set slacks [case_slacks $name]
        lappend result [flow_reports::worst [list [dict get $slacks slow max] [dict get $slacks fast max]]] \
            [flow_reports::worst [list [dict get $slacks slow min] [dict get $slacks fast min]]]
    }
    set result
} {12.500 0.120 12.500 0.120}

test worst-garbled {a slack that is no number is refused} -body {
    flow_reports::worst {0.12 nan}
} -returnCodes error -match glob -result {*not a number: 'nan'}

test worst-empty {no slack at all is refused} -body {
    flow_reports::worst {}
} -returnCodes error -result {no slack to choose from}

cleanupTests
