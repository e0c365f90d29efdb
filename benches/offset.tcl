set root [pwd]
source [file join $root benches trim.tcl]

set period 100e-9
set sample_time 98e-9

# The first conversion after the operating point sits up to 3 mV off every later one,
# so each run starts with one conversion that is not measured.
set warmup 1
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

# the deck: weights written to one through wl_all, no row input, trim switched after the first sample
proc write_deck {path title first_code second_code periods temperatures} {
    global root vdd period sample_time edge warmup
    set stop [expr {($warmup + $periods) * $period}]
    set switch [expr {$warmup * $period + 50e-9}]
    set lines [list $title]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    lappend lines ".include circuits/column.sp" ".include benches/include/bench_sources.sp" \
        ".include benches/include/column_fixture.sp" ".option method=gear reltol=1e-4"

    set low_inputs {}
    for {set row 0} {$row < 16} {incr row} {
        lappend low_inputs x$row wl$row
    }
    lappend low_inputs din we test pattern0 pattern1 thr_sel
    foreach pin $low_inputs {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines "vwl_all wl_all 0 pwl(0 0 2n 0 [expr {2e-9 + $edge}] $vdd 10n $vdd [expr {10e-9 + $edge}] 0)"
    for {set bit 0} {$bit < 5} {incr bit} {
        set a [level $first_code $bit]
        set b [level $second_code $bit]
        lappend lines "vtrim$bit trim$bit 0 pwl(0 $a $switch $a [expr {$switch + $edge}] $b)"
    }
    lappend lines "vthlo vth_lo 0 0.5" "vthhi vth_hi 0 0.5"

    # clock starts in reset
    lappend lines "vclk clk 0 pulse($vdd 0 30n $edge $edge [expr {70e-9 - $edge}] $period)"

    set ports "clk"
    for {set row 0} {$row < 16} {incr row} { append ports " x$row" }
    for {set row 0} {$row < 16} {incr row} { append ports " wl$row" }
    append ports " din we trim0 trim1 trim2 trim3 trim4 test pattern0 pattern1 wl_all thr_sel vth_lo vth_hi out decision vdd"
    lappend lines "xfixture $ports column_fixture"

    lappend lines ".control" "save out"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" "tran 0.5n $stop"
        for {set index 0} {$index < $periods} {incr index} {
            set time [expr {($warmup + $index) * $period + $sample_time}]
            lappend lines "let out_t${temperature}_p$index = 0" \
                "meas tran out_t${temperature}_p$index find v(out) at=$time"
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

# untrimmed offset and ladder step at 27 C
write_deck [file join $work search.sp] "offset at codes 16 and 0" 16 0 2 {27}
set search [simulate search]
set out_mid [figure $search out_t27_p0]
set out_low [figure $search out_t27_p1]
set untrimmed [expr {($out_mid - 0.8) * 1000.0}]
if {[catch {trim::step_mv $out_mid $out_low} step]} {
    puts stderr "offset: $step"
    exit 1
}
set code [trim::code $untrimmed $step]

# chosen code confirmed at 27 C, then judged at both ends of the range
write_deck [file join $work trimmed.sp] "offset at the chosen code" $code $code 1 {27 0 85}
set trimmed [simulate trimmed]
set offsets {}
foreach temperature {27 0 85} {
    set offset [expr {([figure $trimmed out_t${temperature}_p0] - 0.8) * 1000.0}]
    lappend offsets $offset
    puts [format "offset_at_%dc_mv = %.4f" $temperature $offset]
}

puts [format "untrimmed_offset_mv = %.4f" $untrimmed]
puts [format "trim_step_mv = %.4f" $step]
puts "trim_code = $code"
puts [format "trimmed_offset_mv = %.4f" [trim::worst $offsets]]
