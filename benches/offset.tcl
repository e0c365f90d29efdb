set root [pwd]
source [file join $root benches trim.tcl]

set period 100e-9
set sample_time 98e-9
set edge 0.2e-9

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "offset: $name is not set"
        exit 2
    }
}
set vdd $::env(SIGNOFF_VDD)
set work $::env(SIGNOFF_DIR)

# bit b of a trim code as a level
proc level {code bit} {
    global vdd
    expr {(($code >> $bit) & 1) ? $vdd : 0}
}

# Weights written to one through wl_all, then a full-scale conversion and two with no row
# input, so that zero rows are read after a full-scale and after a zero conversion. With a
# ladder run, the code steps to 0 in the full-scale compute phase and back before the next
# reset, and vtrim is read on both sides of that step.
proc write_deck {path title code temperatures ladder} {
    global root vdd period sample_time edge
    set lines [list $title]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    # every plate is driven, so 3e-4 is tight enough
    lappend lines ".include circuits/column.sp" ".include benches/include/bench_sources.sp" \
        ".include benches/include/column_fixture.sp" ".option method=gear reltol=3e-4"

    set low_inputs {}
    for {set row 0} {$row < 16} {incr row} {
        lappend low_inputs wl$row
    }
    lappend low_inputs din we test pattern0 pattern1 thr_sel
    foreach pin $low_inputs {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines "vwl_all wl_all 0 pwl(0 0 2n 0 [expr {2e-9 + $edge}] $vdd 10n $vdd [expr {10e-9 + $edge}] 0)"
    lappend lines "vx x 0 pwl(0 0 10n 0 [expr {10e-9 + $edge}] $vdd 110n $vdd [expr {110e-9 + $edge}] 0)"
    for {set bit 0} {$bit < 5} {incr bit} {
        set a [level $code $bit]
        if {$ladder} {
            set b [level 0 $bit]
            lappend lines "vtrim$bit trim$bit 0 pwl(0 $a 60n $a [expr {60e-9 + $edge}] $b 96n $b [expr {96e-9 + $edge}] $a)"
        } else {
            lappend lines "vtrim$bit trim$bit 0 $a"
        }
    }
    lappend lines "vthlo vth_lo 0 0.5" "vthhi vth_hi 0 0.5"
    lappend lines "vclk clk 0 pulse($vdd 0 45n $edge $edge [expr {55e-9 - $edge}] $period)"

    set ports "clk[string repeat { x} 16]"
    for {set row 0} {$row < 16} {incr row} { append ports " wl$row" }
    append ports " din we trim0 trim1 trim2 trim3 trim4 test pattern0 pattern1 wl_all thr_sel vth_lo vth_hi out decision vdd"
    lappend lines "xfixture $ports column_fixture"

    lappend lines ".control"
    if {$ladder} {
        lappend lines "save out xfixture.xcolumn.vtrim"
    } else {
        lappend lines "save out"
    }
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" "tran 0.5n [expr {3 * $period}]"
        foreach {name conversion} {after_full 1 after_zero 2} {
            set time [expr {$conversion * $period + $sample_time}]
            lappend lines "let out_t${temperature}_$name = 0" \
                "meas tran out_t${temperature}_$name find v(out) at=$time"
        }
        if {$ladder} {
            lappend lines "let vtrim_mid = 0" "meas tran vtrim_mid find v(xfixture.xcolumn.vtrim) at=58n" \
                "let vtrim_low = 0" "meas tran vtrim_low find v(xfixture.xcolumn.vtrim) at=95n"
        }
    }
    lappend lines ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc simulate {name} {
    global work
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "offset: ngspice failed on $name: $message"
        exit 1
    }
    if {[catch {trim::read_figures $log} figures]} {
        puts stderr "offset: $figures"
        exit 1
    }
    return $figures
}

proc figure {figures name} {
    if {[catch {trim::require $figures $name} value]} {
        puts stderr "offset: $value"
        exit 1
    }
    return $value
}

proc checked {script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "offset: $value"
        exit 1
    }
    return $value
}

# untrimmed offset after each history and the ladder step, at 27 C
write_deck [file join $work search.sp] "offset and ladder step at code 16" 16 {27} 1
set search [simulate search]
set step [checked {trim::step_mv [figure $search vtrim_mid] [figure $search vtrim_low]}]
foreach name {after_zero after_full} {
    dict set untrimmed $name [expr {([figure $search out_t27_$name] - 0.8) * 1000.0}]
}

# a tester trims on repeated zero conversions
set code [checked {trim::code [dict get $untrimmed after_zero] $step}]

# At 27 C the chosen code moves the reset level by its measured ladder step; at 0 and 85 C
# the column runs at that code.
set offsets {}
foreach name {after_zero after_full} {
    set offset [checked {trim::shifted [dict get $untrimmed $name] $code $step}]
    lappend offsets $offset
    puts [format "offset_at_27c_%s_mv = %.4f" $name $offset]
}
write_deck [file join $work trimmed.sp] "offset at the chosen code" $code {0 85} 0
set trimmed [simulate trimmed]
foreach temperature {0 85} {
    foreach name {after_zero after_full} {
        set offset [expr {([figure $trimmed out_t${temperature}_$name] - 0.8) * 1000.0}]
        lappend offsets $offset
        puts [format "offset_at_%dc_%s_mv = %.4f" $temperature $name $offset]
    }
}

puts [format "untrimmed_offset_mv = %.4f" [dict get $untrimmed after_zero]]
puts [format "untrimmed_offset_after_full_mv = %.4f" [dict get $untrimmed after_full]]
puts [format "trim_step_mv = %.4f" $step]
puts "trim_code = $code"
puts [format "trimmed_offset_mv = %.4f" [trim::worst $offsets]]
