set root [pwd]
source [file join $root benches trim.tcl]
source [file join $root benches model_parameters.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set work $::env(SIGNOFF_DIR)

# the column parameter run's step from count 1 to 16 starts computing at 245 ns
set step_start_ns 245.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc write_deck {name title body} {
    global work
    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {$name ne "ladder"} {
        lappend lines ".include circuits/column.sp"
    }
    lappend lines ".include $body" ".end"
    set channel [open [file join $work $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# each run in the background, ngspice writing its own log
proc start {name command} {
    global work
    set log [file join $work $name.log]
    if {[lindex $command 0] eq "ngspice"} {
        set command [linsert $command 1 -o $log]
    }
    return [list $name $log [open "|$command 2>@1" r]]
}

proc finish {run} {
    lassign $run name log channel
    set output [read $channel]
    set status [catch {close $channel} message]
    if {$output ne ""} {
        set file [open $log a]
        puts -nonewline $file $output
        close $file
    }
    if {$status} {
        fail "$name failed: $message (see $log)"
    }
    return $log
}

proc figures {log} {
    if {[catch {trim::read_figures $log} result]} {
        fail $result
    }
    return $result
}

proc figure {figures name} {
    if {[catch {trim::require $figures $name} value]} {
        fail $value
    }
    return $value
}

proc extract {script} {
    if {[catch {uplevel 1 $script} value]} {
        fail $value
    }
    return $value
}

# the transistor sweep, counts 0 to 16 in one run
proc write_sweep {name} {
    global work
    # every plate is driven, so 3e-4 is tight enough
    set lines [list "row-count sweep 0 to 16" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include circuits/column.sp" ".include benches/include/bench_sources.sp" \
        ".include benches/include/column_fixture.sp" ".option method=gear reltol=3e-4"]

    # weights written to one, then row r on from the period that counts r + 1
    lappend lines "vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)"
    for {set row 0} {$row < 16} {incr row} {
        set time [expr {($row + 1) * 100 + 10}]
        lappend lines "vx$row x$row 0 pwl(0 0 ${time}n 0 ${time}.2n {vdd})"
    }
    lappend lines "vlow low 0 0" "vtrimhigh trimhigh 0 {vdd}" "vthlo vth_lo 0 0.5" "vthhi vth_hi 0 0.5" \
        "vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)"

    set ports "clk"
    for {set row 0} {$row < 16} {incr row} { append ports " x$row" }
    append ports [string repeat " low" 16]
    append ports " low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd"
    lappend lines "xfixture $ports column_fixture"

    lappend lines ".control" "save out" "tran 0.5n 1700n"
    for {set count 0} {$count <= 16} {incr count} {
        set time [expr {$count * 100 + 98}]
        lappend lines "let out_count_$count = -1" "meas tran out_count_$count find v(out) at=${time}n" \
            "if out_count_$count gt 0" "  echo \"out_count_$count = \$&out_count_$count\"" "end"
    }
    lappend lines ".endc" ".end"

    set channel [open [file join $work $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# parameter runs, the transistor sweep and the model's build, side by side
write_deck column "column parameters: counts 0, 1, 16, 15 and 16" benches/model/column_parameters.sp
write_deck ladder "trim ladder at codes 16 and 0" benches/model/ladder_parameters.sp

set build [file join $work model_build]
set runs [list \
    [start column [list ngspice -b [file join $work column.sp]]] \
    [start ladder [list ngspice -b [file join $work ladder.sp]]]]
write_sweep sweep_0
lappend runs [start sweep_0 [list ngspice -b [file join $work sweep_0.sp]]]
lappend runs [start build [list verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY \
    --top-module sweep_bench -Mdir $build model/column_model.sv model/sweep_bench.sv]]
set logs [dict create]
foreach run $runs {
    dict set logs [lindex $run 0] [finish $run]
}

# parameters
set column [figures [dict get $logs column]]
set ladder [figures [dict get $logs ladder]]
set out_zero [figure $column out_zero]
set out_full [figure $column out_full]
set out_one [figure $column out_one]

set offset [extract {model_parameters::offset_mv $out_zero}]
set row_step [extract {model_parameters::row_step_mv $out_zero $out_one}]
set gain_error [extract {model_parameters::gain_error $out_zero $out_full $row_step}]
set tau [extract {model_parameters::tau_ns $step_start_ns [figure $column t_hundredth_ns]}]
set trim_step [extract {trim::step_mv [figure $ladder tap_mid] [figure $ladder tap_low]}]

# the model's sweep with those parameters
set arguments [list \
    +offset_mv=$offset +row_step_mv=$row_step +gain_error=$gain_error \
    +tau_ns=$tau +trim_step_mv=$trim_step]
set model_log [file join $work model.log]
if {[catch {exec [file join $build Vsweep_bench] {*}$arguments > $model_log 2>@1} message]} {
    fail "model run failed: $message (see $model_log)"
}
set channel [open $model_log r]
set model [extract {model_parameters::read_sweep [read $channel]}]
close $channel

# the transistors' sweep
set transistors {}
set sweep [figures [dict get $logs sweep_0]]
for {set count 0} {$count <= 16} {incr count} {
    lappend transistors [figure $sweep out_count_$count]
}

lassign [extract {model_parameters::worst_difference $model $transistors}] worst where
puts [format "offset_mv = %.4f" $offset]
puts [format "row_step_mv = %.4f" $row_step]
puts [format "gain_error_pct = %.4f" [expr {100.0 * $gain_error}]]
puts [format "tau_ns = %.4f" $tau]
puts [format "trim_step_mv = %.4f" $trim_step]
puts "worst_count = $where"
puts [format "worst_difference_mv = %.4f" $worst]
