source [file join [file dirname [info script]] sequencer.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "sequencer_reset: SIGNOFF_DIR is not set"
    exit 2
}
set work [file join $::env(SIGNOFF_DIR) sequencer_reset]
file delete -force $work
file mkdir $work
set image [file join $work reset_bench.vvp]

if {[catch {
    sequencer::run iverilog [file join $work build.log] \
        iverilog -g2012 -s reset_bench -o $image rtl/sequencer.sv benches/logic/reset_bench.sv
    set text [sequencer::run vvp [file join $work run.log] vvp -n $image]
    set unknown [sequencer::read_count $text unknown_outputs]
    set wrong [sequencer::read_count $text wrong_outputs]
} message]} {
    puts stderr "sequencer_reset: $message"
    exit 1
}

foreach line [split $text \n] {
    if {[string match "check *" $line]} {
        puts $line
    }
}
puts "unknown_outputs = $unknown"
puts "wrong_outputs = $wrong"
