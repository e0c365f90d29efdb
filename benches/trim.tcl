package provide trim 1.0

namespace eval trim {
    variable nominal_code 16
    variable max_code 31
    variable nominal_step_mv 0.5
}

# a plain decimal, since Tcl also takes inf, nan and hexadecimal as doubles
proc trim::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# figures printed by a deck as "name = number"
proc trim::read_figures {path} {
    if {![file readable $path]} {
        error "no simulation log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![trim::is_number $value]} {
            error "figure $name has no number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc trim::require {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# ladder step from two conversions at codes 16 and 0
proc trim::step_mv {out_mid out_low} {
    variable nominal_code
    variable nominal_step_mv
    foreach value [list $out_mid $out_low] {
        if {![string is double -strict $value]} {
            error "output '$value' is not a number"
        }
    }
    set step [expr {($out_mid - $out_low) * 1000.0 / $nominal_code}]

    # a ladder that moves the output the wrong way or by far too much is broken, not trimmable
    if {$step < 0.5 * $nominal_step_mv || $step > 2.0 * $nominal_step_mv} {
        error [format "ladder step %.4f mV is outside half to twice %.2f mV" $step $nominal_step_mv]
    }
    return $step
}

# code that cancels the offset measured at the nominal code
proc trim::code {offset_mv step_mv} {
    variable nominal_code
    variable max_code
    foreach value [list $offset_mv $step_mv] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$step_mv <= 0} {
        error "ladder step must be positive, got $step_mv"
    }
    set code [expr {$nominal_code - round($offset_mv / $step_mv)}]
    return [expr {min($max_code, max(0, $code))}]
}

# offset measured at the nominal code, moved to another code by the ladder step
proc trim::shifted {offset_mv code step_mv} {
    variable nominal_code
    variable max_code
    foreach value [list $offset_mv $step_mv] {
        if {![trim::is_number $value]} {
            error "'$value' is not a number"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > $max_code} {
        error "code '$code' is not one of 0 to $max_code"
    }
    return [expr {$offset_mv + ($code - $nominal_code) * $step_mv}]
}

# largest magnitude of a list of offsets
proc trim::worst {offsets} {
    if {[llength $offsets] == 0} {
        error "no offsets to judge"
    }
    set worst 0.0
    foreach value $offsets {
        if {![string is double -strict $value]} {
            error "offset '$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
