source [file join [file dirname [info script]] opamp_devices.tcl]

namespace eval sum_coupling {}

proc sum_coupling::farads {text} {
    set scale {f 1e-15 a 1e-18 p 1e-12 n 1e-9}
    if {[regexp -nocase {^([-+0-9.e]+)([fapn]?)$} $text -> number prefix] && [string is double -strict $number]} {
        set value $number
        if {$prefix ne ""} {
            set value [expr {$number*[dict get $scale [string tolower $prefix]]}]
        }
        return $value
    }
    error "capacitance '$text' is not a number"
}

# wiring capacitance from sum to each other net of one extracted subcircuit, in fF
proc sum_coupling::to_nets {path cell} {
    set couplings [dict create]
    foreach words [opamp_devices::read_subckt $path $cell c] {
        if {[llength $words] < 4} {
            error "capacitor line '[join $words]' is cut short"
        }
        lassign $words name first second value
        if {$first eq "sum" && $second ne "sum"} {
            set other $second
        } elseif {$second eq "sum" && $first ne "sum"} {
            set other $first
        } else {
            continue
        }
        set previous 0.0
        if {[dict exists $couplings $other]} {
            set previous [dict get $couplings $other]
        }
        dict set couplings $other [expr {$previous + [farads $value]*1e15}]
    }
    if {[dict size $couplings] == 0} {
        error "no wiring capacitance on sum in $cell"
    }
    return $couplings
}

# coupling to the signal net, the rest of the summing node's wiring, and the largest switching coupling
proc sum_coupling::figures {couplings signal quiet} {
    set signal_coupling 0.0
    set parasitic 0.0
    set worst 0.0
    set worst_net ""
    dict for {net value} $couplings {
        if {$net eq $signal} {
            set signal_coupling $value
            continue
        }
        set parasitic [expr {$parasitic + $value}]
        if {$net ni $quiet && $value > $worst} {
            set worst $value
            set worst_net $net
        }
    }
    list $signal_coupling $parasitic $worst $worst_net
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || ![info exists ::env(SIGNOFF_NETLIST)]} {
        puts stderr "usage: SIGNOFF_NETLIST=netlist tclsh benches/sum_coupling.tcl cell signal_net quiet_net ..."
        exit 2
    }
    lassign $argv cell signal
    set quiet [lrange $argv 2 end]
    if {[catch {
        set couplings [sum_coupling::to_nets $::env(SIGNOFF_NETLIST) $cell]
        if {![dict exists $couplings $signal]} {
            error "no wiring capacitance from sum to $signal in $cell"
        }
        lassign [sum_coupling::figures $couplings $signal $quiet] signal_coupling parasitic worst worst_net
    } message]} {
        puts stderr "sum_coupling: $message"
        exit 1
    }
    dict for {net value} $couplings {
        puts [format "coupling to %s: %.4g fF" $net $value]
    }
    if {$worst_net ne ""} {
        puts "largest switching coupling on net $worst_net"
    }
    puts [format "sum_signal_coupling_ff = %.5g" $signal_coupling]
    puts [format "sum_parasitic_ff = %.5g" $parasitic]
    puts [format "sum_switching_coupling_ff = %.5g" $worst]
}
