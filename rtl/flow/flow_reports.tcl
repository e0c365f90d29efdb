package require json
package provide flow_reports 1.0

namespace eval flow_reports {
    variable violation_keys {
        detailedroute__route__drc_errors
        detailedroute__antenna__violating__nets
    }
}

# plain decimals only, since Tcl also takes INF, NaN and hex as doubles
proc flow_reports::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# metrics file written by a flow step
proc flow_reports::read_metrics {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} {
        error "[file tail $path] is not JSON: $metrics"
    }
    if {[catch {dict size $metrics}]} {
        error "[file tail $path] holds no table of metrics"
    }
    return $metrics
}

proc flow_reports::number {metrics key {source metrics}} {
    if {![dict exists $metrics $key]} {
        error "$key is missing from $source"
    }
    set value [dict get $metrics $key]
    if {![is_number $value]} {
        error "$key in $source is not a number: '$value'"
    }
    return $value
}

proc flow_reports::count {metrics key {source metrics}} {
    set value [number $metrics $key $source]
    if {![string is entier -strict $value] || $value < 0} {
        error "$key in $source is not a count: '$value'"
    }
    return $value
}

# routing errors and antenna nets together
proc flow_reports::violations {metrics {source metrics}} {
    variable violation_keys
    set total 0
    foreach key $violation_keys {
        incr total [count $metrics $key $source]
    }
    return $total
}

# lines of corner_slack.tcl: "CORNER worst slack max|min X" for each corner and
# report_worst_slack's own "worst slack max|min X" over every corner loaded
proc flow_reports::corner_slacks {text corners} {
    set slacks [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(?:(\S+) )?worst slack (max|min) (\S+)$} $line -> corner kind value]} {
            continue
        }
        if {$corner eq ""} {
            set corner all
        } elseif {$corner ni $corners} {
            error "slack of unknown corner $corner"
        }
        if {![is_number $value]} {
            error "$corner $kind slack is not a number: '$value'"
        }
        if {[dict exists $slacks $corner $kind]} {
            error "$corner $kind slack is printed twice"
        }
        dict set slacks $corner $kind $value
    }

    foreach corner [concat $corners all] {
        foreach kind {max min} {
            if {![dict exists $slacks $corner $kind]} {
                error "no $kind slack for corner $corner"
            }
        }
    }

    # the worst over the loaded corners must be one of them
    foreach kind {max min} {
        set each {}
        foreach corner $corners {
            lappend each [dict get $slacks $corner $kind]
        }
        set overall [dict get $slacks all $kind]
        if {abs([worst $each] - $overall) > 0.002} {
            error "$kind slack over all corners $overall is not the worst of $each"
        }
    }
    dict unset slacks all
    return $slacks
}

proc flow_reports::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to choose from"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "slack is not a number: '$value'"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}
