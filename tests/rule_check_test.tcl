package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set checker [file join $here .. layout rule_check.py]
set painter [file join $here .. layout picture.py]
set generator [file join $here cases rule_layouts.py]

if {![info exists ::env(PYTHON_EXE)]} {
    puts stderr "PYTHON_EXE is not set, so no layout can be drawn or checked"
    exit 1
}
set python $::env(PYTHON_EXE)

# layouts go to a scratch folder outside the repository
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [file join $scratch rule_check_[pid]]
exec $python $generator $folder 2>@1

proc check {name} {
    set path [file join $::folder $name.gds]
    set status 0
    if {[catch {exec $::python $::checker $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc distance {output} {
    set value [figure $output latchup_worst_distance_um]
    if {$value eq "missing"} {
        return missing
    }
    format %.2f $value
}

proc spacing_violations {output} {
    set found {}
    foreach {-> rule layer space} [regexp -all -inline -line {^violation (\S+) on (\S+): space (\S+) um} $output] {
        lappend found [list $rule $layer $space]
    }
    return $found
}

# LU.b
test latchup-far {an N+ corner 25 um from the tie on a diagonal breaks LU.b} -body {
    lassign [check latchup_far] status output
    list $status [distance $output] [figure $output latchup_violations]
} -result {1 25.00 1}

test latchup-near {an N+ corner 19 um from the tie on a diagonal keeps LU.b} -body {
    lassign [check latchup_near] status output
    list $status [distance $output] [figure $output latchup_violations]
} -result {0 19.00 0}

test latchup-place {a violation is reported at the N+ area} -body {
    lassign [check latchup_far] status output
    regexp -line {^violation LU.b: .* at \(14\.500, 19\.500\) um} $output
} -result 1

test latchup-nwell-nplus {N+ active inside NWell is not judged} -body {
    lassign [check latchup_nwell_nplus] status output
    list $status [distance $output] [figure $output latchup_nplus_areas]
} -result {0 19.00 1}

test latchup-nwell-pplus {P+ active inside NWell is no substrate tie} -body {
    lassign [check latchup_nwell_pplus] status output
    list $status [distance $output] [figure $output latchup_ties]
} -result {1 25.00 1}

test latchup-worst-order {the farther of two N+ areas is the worst in either order} -body {
    set first [lindex [check latchup_worst_first] 1]
    set last [lindex [check latchup_worst_last] 1]
    list [distance $first] [distance $last]
} -result {18.00 18.00}

test latchup-tie-order {the nearer of two ties counts in either order} -body {
    set first [lindex [check latchup_near_tie_first] 1]
    set last [lindex [check latchup_near_tie_last] 1]
    list [distance $first] [distance $last]
} -result {18.00 18.00}

test latchup-ring-far {the centre of N+ inside a tie ring is its farthest point} -body {
    lassign [check latchup_ring_far] status output
    list $status [distance $output]
} -result {1 20.50}

test latchup-ring-near {a tie ring 19 um from the centre keeps LU.b} -body {
    lassign [check latchup_ring_near] status output
    list $status [distance $output]
} -result {0 19.00}

test latchup-no-tie {N+ active with no tie fails and prints no distance} -body {
    lassign [check latchup_no_tie] status output
    list $status [figure $output latchup_violations] [distance $output] [string match "*no substrate tie*" $output]
} -result {1 1 missing 1}

# wide-line spacing on Metal1
test metal1-wide-close {0.2 um beside a 0.5 um line over 2 um breaks M1.e} -body {
    lassign [check metal1_wide_close] status output
    list $status [figure $output wide_spacing_violations] [spacing_violations $output]
} -result {1 1 {{M1.e Metal1 0.200}}}

test metal1-wide-apart {0.22 um beside a 0.5 um line keeps M1.e} -body {
    lassign [check metal1_wide_apart] status output
    list $status [figure $output wide_spacing_violations] [figure $output wide_lines]
} -result {0 0 1}

test metal1-narrow {0.3 um lines are not wide and need only the ordinary space} -body {
    lassign [check metal1_narrow] status output
    list $status [figure $output wide_spacing_violations] [figure $output wide_lines]
} -result {0 0 0}

test metal1-short-run {a parallel run of exactly 1 um is not above 1 um} -body {
    lassign [check metal1_short_run] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test metal1-medium {two 0.35 um lines at 0.21 um break M1.e once} -body {
    lassign [check metal1_medium] status output
    list $status [figure $output wide_lines] [spacing_violations $output]
} -result {1 2 {{M1.e Metal1 0.210}}}

test metal1-stub {a narrow stub on a wide line is no space} -body {
    lassign [check metal1_stub] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test metal1-jog-order {a gap that narrows along a jog reads its least space in either order} -body {
    set last [lindex [check metal1_jog_closer_last] 1]
    set first [lindex [check metal1_jog_closer_first] 1]
    list [spacing_violations $last] [spacing_violations $first]
} -result {{{M1.e Metal1 0.150}} {{M1.e Metal1 0.150}}}

# Metal2 to Metal5
test metal2-medium {0.35 um lines on Metal2 are not wide} -body {
    lassign [check metal2_medium] status output
    list $status [figure $output wide_spacing_violations] [figure $output wide_lines]
} -result {0 0 0}

test metal2-to-5-close {0.23 um beside a 0.4 um line breaks Mn.e on every layer} -body {
    lassign [check metal2_to_5_close] status output
    list $status [figure $output wide_spacing_violations] [spacing_violations $output]
} -result {1 4 {{Mn.e Metal2 0.230} {Mn.e Metal3 0.230} {Mn.e Metal4 0.230} {Mn.e Metal5 0.230}}}

test metal3-huge-close {0.5 um between 10.5 um lines over 12 um breaks Mn.f} -body {
    lassign [check metal3_huge_close] status output
    list $status [spacing_violations $output]
} -result {1 {{Mn.f Metal3 0.500}}}

test metal3-huge-apart {0.6 um between 10.5 um lines keeps Mn.f} -body {
    lassign [check metal3_huge_apart] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test metal3-huge-short {a 6 um run beside a 10.5 um line needs only Mn.e} -body {
    lassign [check metal3_huge_short] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test metal3-medium-long {6 um lines over a 20 um run need only Mn.e} -body {
    lassign [check metal3_medium_long] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

# TopMetal2
test topmetal2-close {4 um between 6 um lines over 60 um breaks TM2.bR} -body {
    lassign [check topmetal2_close] status output
    list $status [spacing_violations $output]
} -result {1 {{TM2.bR TopMetal2 4.000}}}

test topmetal2-apart {5 um between 6 um lines keeps TM2.bR} -body {
    lassign [check topmetal2_apart] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test topmetal2-short {a 40 um run is not above 50 um} -body {
    lassign [check topmetal2_short] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

test topmetal2-narrow {4.5 um lines are not wide} -body {
    lassign [check topmetal2_narrow] status output
    list $status [figure $output wide_spacing_violations] [figure $output wide_lines]
} -result {0 0 0}

test topmetal2-inductor {TM2.bR is not judged inside an inductor region} -body {
    lassign [check topmetal2_inductor] status output
    list $status [figure $output wide_spacing_violations]
} -result {0 0}

# both rules in one cell
test both-kept {a cell that keeps both rules passes with both figures} -body {
    lassign [check both_kept] status output
    list $status [distance $output] [figure $output latchup_violations] [figure $output wide_spacing_violations]
} -result {0 19.00 0 0}

# inputs that cannot be judged
test input-missing {a missing GDS fails} -body {
    lassign [check no_such_layout] status output
    list $status [string match "*no GDS file*" $output] [regexp {violations = } $output]
} -result {2 1 0}

test input-garbled {a text file under a GDS name fails} -body {
    lassign [check garbled] status output
    list $status [string match "*not a GDSII stream*" $output] [regexp {violations = } $output]
} -result {2 1 0}

test input-truncated {a GDS cut short fails} -body {
    lassign [check truncated] status output
    list $status [string match "*cannot read*" $output] [regexp {violations = } $output]
} -result {2 1 0}

test input-no-cell {a GDS without a cell fails} -body {
    lassign [check no_cell] status output
    list $status [string match "*no top cell*" $output]
} -result {2 1}

test input-two-tops {a GDS with two top cells fails} -body {
    lassign [check two_tops] status output
    list $status [string match "*several top cells*" $output]
} -result {2 1}

test input-nothing {a cell with no layer of either rule fails} -body {
    lassign [check poly_only] status output
    list $status [regexp {violations = } $output] [string match "*nothing was measured*" $output]
} -result {2 0 1}

# layout picture
proc picture {name} {
    set png [file join $::folder $name.png]
    set status [catch {exec $::python $::painter [file join $::folder $name.gds] $png 2>@1} output]
    if {$status || ![file exists $png]} {
        return [list $status missing]
    }
    set stream [open $png rb]
    binary scan [read $stream 24] x16II width height
    close $stream
    return [list $status $width $height]
}

test picture-drawn {a layout is drawn 800 px wide at its own aspect} -body {
    picture both_kept
} -result {0 800 353}

test picture-missing {a missing GDS draws no picture} -body {
    picture no_such_layout
} -result {1 missing}

test picture-garbled {a text file under a GDS name draws no picture} -body {
    picture garbled
} -result {1 missing}

test picture-truncated {a GDS cut short draws no picture} -body {
    picture truncated
} -result {1 missing}

file delete -force $folder
cleanupTests
