package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches sequencer.tcl]

set work [makeDirectory sequencer_cases]

set bench_log "case good column: ok
case decision stuck high: 1 failed
check handshake errors: 0
failures = 3
- Verilator: \$finish at 278us"

test count-known {the failures line of a bench log gives its count} {
    sequencer::read_count $bench_log failures
} 3

test count-zero {a clean run reads zero} {
    sequencer::read_count "case good column: ok\nfailures = 0\n" failures
} 0

test count-decimal {a count with a leading zero reads as decimal} {
    sequencer::read_count "failures = 012" failures
} 12

test count-other-name {the reset test reads its own figure and ignores the bench's} {
    sequencer::read_count "failures = 7\ncheck after release: 2 output bits x or z\nunknown_outputs = 2" unknown_outputs
} 2

test count-missing {a log without the line is refused} -body {
    sequencer::read_count "case good column: ok\ncheck handshake errors: 0" failures
} -returnCodes error -result {no failures line}

test count-empty {an empty log is refused} -body {
    sequencer::read_count "" unknown_outputs
} -returnCodes error -result {no unknown_outputs line}

test count-garbled-word {a count that is no number is refused} -body {
    sequencer::read_count "failures = many" failures
} -returnCodes error -match glob -result {garbled failures line*}

test count-garbled-negative {a negative count is refused} -body {
    sequencer::read_count "failures = -1" failures
} -returnCodes error -match glob -result {garbled failures line*}

test count-garbled-fraction {a fractional count is refused} -body {
    sequencer::read_count "failures = 2.5" failures
} -returnCodes error -match glob -result {garbled failures line*}

test count-garbled-cut {a line cut after the sign is refused} -body {
    sequencer::read_count "unknown_outputs =" unknown_outputs
} -returnCodes error -match glob -result {garbled unknown_outputs line*}

test count-twice {two lines are refused in either order of their counts} -body {
    list [catch {sequencer::read_count "failures = 0\nfailures = 4" failures} first] $first \
        [catch {sequencer::read_count "failures = 4\nfailures = 0" failures} second] $second
} -result {1 {2 failures lines, expected one} 1 {2 failures lines, expected one}}

test run-output {a command's output is kept in its log and returned} {
    string trim [sequencer::run echo [file join $work echo.log] tclsh << "puts {failures = 1}"]
} {failures = 1}

test run-failing {a command that exits non-zero is an error} -body {
    sequencer::run tclsh [file join $work exit.log] tclsh << "exit 3"
} -returnCodes error -match glob -result {tclsh failed*}

test run-missing-tool {a tool that is not installed is an error} -body {
    sequencer::run nokit [file join $work missing.log] nokit_simulator --version
} -returnCodes error -match glob -result {nokit failed*}

cleanupTests
