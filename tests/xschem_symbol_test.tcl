package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set symbol [file join $root xschem column.sym]
set deck [file join $root circuits column.sp]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set, so the kit's xschemrc cannot be found"
    exit 1
}
set kit_rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file exists $kit_rc]} {
    puts stderr "no xschemrc of the kit at $kit_rc"
    exit 1
}

set folder [file join $root build tests xschem_symbol]
file delete -force $folder
file mkdir $folder

proc joined_lines {text} {
    regsub -all {\n\+} $text { } text
    split $text \n
}

proc subckt_ports {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    foreach line [joined_lines $text] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq "column"} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt column in $path"
}

proc symbol_pins {path} {
    if {![file exists $path]} {
        error "no symbol file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]} {
            regexp {name=(\S+)} $attributes -> name
            regexp {dir=(\S+)} $attributes -> direction
            lappend pins [list $name $direction [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    if {$pins eq ""} {
        error "no pins in $path"
    }
    return $pins
}

# one instance of the symbol with a pin label named after every pin
proc write_schematic {path pins} {
    set label(in) ipin.sym
    set label(out) opin.sym
    set label(inout) iopin.sym
    set stream [open $path w]
    puts $stream "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $stream "C {column.sym} 0 0 0 0 {name=xcolumn}"
    set count 0
    foreach pin $pins {
        lassign $pin name direction x y
        puts $stream "C {$label($direction)} $x $y 0 0 {name=p[incr count] lab=$name}"
    }
    close $stream
}

# xschem writes ~/.xschem on its first run, so HOME points into the test's folder.
# The kit's xschemrc takes its own folder from PDK, which may name another kit.
proc run_xschem {schematic library} {
    set folder [file dirname $schematic]
    set netlist [file rootname $schematic].spice
    file delete $netlist
    file mkdir [file join $folder home]
    set settings [list HOME [file join $folder home] PDK ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH $library]
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            set saved($name) $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {
        exec xschem -n -s -q -x -r --rcfile $::kit_rc -o $folder $schematic < /dev/null 2>@1
    } output]
    foreach {name value} $settings {
        if {[info exists saved($name)]} {
            set ::env($name) $saved($name)
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        error "xschem failed on [file tail $schematic]: $output"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for [file tail $schematic]"
    }
    return $netlist
}

proc netlist_symbol {name symbol {library ""}} {
    set pins [symbol_pins $symbol]
    if {$library eq ""} {
        set library [file dirname $symbol]
    }
    set schematic [file join $::folder $name column_pins.sch]
    file mkdir [file dirname $schematic]
    write_schematic $schematic $pins
    run_xschem $schematic $library
}

proc instance_nodes {netlist} {
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    set found {}
    foreach line [joined_lines $text] {
        if {[string match -nocase x* $line] && [lindex $line end] eq "column"} {
            lappend found [lrange $line 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] column instances in [file tail $netlist]"
    }
    lindex $found 0
}

proc compare_pins {nodes ports} {
    if {[llength $nodes] != [llength $ports]} {
        error "[llength $nodes] pins on the instance against [llength $ports] on the .subckt line"
    }
    set position 0
    foreach node $nodes port $ports {
        incr position
        if {$node ne $port} {
            error "pin $position is $node where the .subckt line has $port"
        }
    }
    return "[llength $ports] pins match"
}

# symbol copies with a known fault
proc symbol_copy {name edit} {
    set stream [open $::symbol]
    set text [read $stream]
    close $stream
    set path [file join $::folder $name column.sym]
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream [apply [list text $edit] $text]
    close $stream
    return $path
}

set ports [subckt_ports $deck]

test symbol-matches {the symbol netlists its pins in the order of the .subckt line} -body {
    compare_pins [instance_nodes [netlist_symbol real $symbol]] $ports
} -result {56 pins match}

test symbol-line {the netlist holds the instance and neither a column definition nor an include} -body {
    set stream [open [netlist_symbol line $symbol]]
    set text [read $stream]
    close $stream
    list [regexp -all -line {^xcolumn } $text] [regexp -all -line {^\.subckt} $text] [regexp -all {\.include} $text]
} -result {1 0 0}

test symbol-swapped {two pins with their names exchanged are reported} -body {
    set copy [symbol_copy swapped {
        string map {name=vref name=vcm name=vcm name=vref} $text
    }]
    compare_pins [instance_nodes [netlist_symbol swapped $copy]] $ports
} -returnCodes error -result {pin 3 is vcm where the .subckt line has vref}

test symbol-removed {a symbol short of one pin is reported} -body {
    set copy [symbol_copy removed {
        regsub -line {^B 5 .*name=thr_sel .*\n} $text {}
    }]
    compare_pins [instance_nodes [netlist_symbol removed $copy]] $ports
} -returnCodes error -result {55 pins on the instance against 56 on the .subckt line}

test subckt-added {a .subckt line with one more pin is reported} -body {
    set stream [open $deck]
    set text [read $stream]
    close $stream
    set copy [file join $folder column_added.sp]
    set stream [open $copy w]
    puts -nonewline $stream [regsub -line {^\+ out decision$} $text {+ out decision spare}]
    close $stream
    compare_pins [instance_nodes [netlist_symbol added $symbol]] [subckt_ports $copy]
} -returnCodes error -result {56 pins on the instance against 57 on the .subckt line}

test subckt-missing {a deck without the column subcircuit is refused} -body {
    subckt_ports [file join $root circuits inv.sp]
} -returnCodes error -match glob -result {no .subckt column in *}

test xschem-missing {a PATH without xschem fails} -body {
    set path $::env(PATH)
    set empty [file join $folder empty_path]
    file mkdir $empty
    set ::env(PATH) $empty
    set status [catch {netlist_symbol no_xschem $symbol} output]
    set ::env(PATH) $path
    list $status [string match "xschem failed*couldn't execute*" $output]
} -result {1 1}

test symbol-missing {a missing symbol file fails} -body {
    netlist_symbol no_symbol [file join $folder no_such_folder column.sym]
} -returnCodes error -match glob -result {no symbol file *}

# xschem leaves the instance out and then fails its own check of the open nets
test symbol-not-found {a symbol outside xschem's library path fails} -body {
    set library [file join $folder empty_library]
    file mkdir $library
    set status [catch {instance_nodes [netlist_symbol not_found $symbol $library]} output]
    list $status [regexp {Symbol not found: column.sym|0 column instances} $output]
} -result {1 1}

test netlist-empty {an empty netlist fails} -body {
    instance_nodes [file join $cases column_netlist_empty.spice]
} -returnCodes error -result {0 column instances in column_netlist_empty.spice}

test netlist-cut {a netlist cut inside the instance line fails} -body {
    instance_nodes [file join $cases column_netlist_cut.spice]
} -returnCodes error -result {0 column instances in column_netlist_cut.spice}

cleanupTests
