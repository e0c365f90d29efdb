set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *_test.tcl]] {
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        puts "[file tail $path] did not finish"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path] printed no summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
