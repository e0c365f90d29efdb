set root [pwd]
source [file join $root benches trim.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/model_records.tcl MODEL_RUN_LOG WORK_FOLDER"
    exit 2
}
lassign $argv parameter_log work
file mkdir $work

proc fail {message} {
    puts stderr "model records: $message"
    exit 1
}

proc run {command log} {
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        fail "[lindex $command 0] failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# parameters printed by the model bench
if {[catch {trim::read_figures $parameter_log} figures]} {
    fail $figures
}
set arguments {}
foreach {name plusarg scale} {
    offset_mv offset_mv 1.0 row_step_mv row_step_mv 1.0 zero_row_step_mv zero_row_step_mv 1.0
    gain_error_pct gain_error 0.01 tau_ns tau_ns 1.0 reset_tau_ns reset_tau_ns 1.0
    memory_ppm memory 1e-6 trim_step_mv trim_step_mv 1.0
} {
    if {[catch {trim::require $figures $name} value]} {
        fail $value
    }
    lappend arguments +$plusarg=[expr {$value * $scale}]
}

# both records share the model, each bench its own build
# The trim bench ties every write pin low, so its weight latches are folded away.
foreach {bench flags} {record_bench {} trim_bench -Wno-NOLATCH} {
    run [list verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY {*}$flags \
        --top-module $bench -Mdir [file join $work $bench] \
        model/column_model.sv model/$bench.sv] [file join $work $bench.build.log]
}

# long random record of weights and inputs
set text [run [list [file join $work record_bench Vrecord_bench] +conversions=100000 +seed=1 {*}$arguments] \
    [file join $work record.log]]
foreach name {conversions worst_error_mv worst_error_count worst_error_conversion rms_error_mv} {
    if {![regexp -line "^$name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "the random record printed no $name"
    }
    puts "record_$name = $value"
}

# every trim code at zero rows
set text [run [list [file join $work trim_bench Vtrim_bench] {*}$arguments] [file join $work trim.log]]
set outputs {}
for {set code 0} {$code < 32} {incr code} {
    if {![regexp -line "^code $code out (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "the trim sweep printed no output for code $code"
    }
    lappend outputs $value
    puts [format "trim_code_%02d_mv = %.4f" $code [expr {($value - 0.8) * 1000.0}]]
}
set worst_step 0.0
for {set code 1} {$code < 32} {incr code} {
    set step [expr {([lindex $outputs $code] - [lindex $outputs [expr {$code - 1}]]) * 1000.0}]
    if {$step <= 0} {
        fail "the output does not rise from code [expr {$code - 1}] to $code"
    }
    set worst_step [expr {max($worst_step, abs($step - 0.5))}]
}
puts [format "trim_range_low_mv = %.4f" [expr {([lindex $outputs 0] - [lindex $outputs 16]) * 1000.0}]]
puts [format "trim_range_high_mv = %.4f" [expr {([lindex $outputs 31] - [lindex $outputs 16]) * 1000.0}]]
puts [format "trim_step_deviation_mv = %.4f" $worst_step]
