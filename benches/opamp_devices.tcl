package provide opamp_devices 1.0

namespace eval opamp_devices {}

# element lines of one subcircuit whose names start with kind, continuation lines joined
proc opamp_devices::read_subckt {path name {kind x}} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [split [regsub -all {\s+} [string tolower $line] " "] " "]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[string match $kind* [lindex $words 0]]} {
            lappend devices $words
        }
    }
    if {!$found} {
        error "no subcircuit $name in $path"
    }
    if {$inside} {
        error "subcircuit $name in $path has no .ends"
    }
    return $devices
}

# instances of a mos model with the given gate and the two channel nets in either order
proc opamp_devices::find {devices model gate channel} {
    set names {}
    foreach words $devices {
        if {[llength $words] < 6} {
            continue
        }
        lassign $words name drain device_gate source bulk device_model
        if {$device_model ne $model || $device_gate ne $gate} {
            continue
        }
        if {[lsort [list $drain $source]] ne [lsort $channel]} {
            continue
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "no $model with gate $gate between [join $channel { and }]"
    }
    return $names
}
