# writes doc/output_vs_count.png, doc/loop_gain.png and doc/settling.png from fresh bench runs
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config signoff/wheelsum.toml
set corners {typical slow_cold fast_hot sf_cold fs_hot}
set work build/plots
set pictures {output_vs_count loop_gain settling}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

foreach tool {signoff gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

# runs and their logs
proc simulate {bench corner_list} {
    global config work
    set out [file join $work $bench]
    puts "plots: $bench at [join $corner_list {, }]"
    if {[catch {exec signoff sim $config $bench --corner [join $corner_list ,] --samples 0 -j 2 \
            --out $out >@ stdout 2>@ stderr} message]} {
        fail "signoff sim $bench failed: $message"
    }
}

proc read_log {bench corner} {
    global work
    set path [file join $work $bench spec $bench $corner run.log]
    if {![file readable $path]} {
        fail "no run log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc require_figure {lines name where} {
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value] && [finite $value]} {
            return $value
        }
    }
    fail "$where printed no $name"
}

# every line that starts with the prefix must match the pattern with a number in each field
proc data_lines {lines prefix pattern where} {
    set rows {}
    foreach line $lines {
        if {![string match "$prefix *" $line]} {
            continue
        }
        set fields [regexp -inline -- $pattern [string trim $line]]
        if {[llength $fields] == 0} {
            fail "$where: garbled line '$line'"
        }
        set fields [lrange $fields 1 end]
        foreach field $fields {
            if {![finite $field]} {
                fail "$where: garbled line '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail "$where printed no $prefix lines"
    }
    return $rows
}

# the sweep must rise at every point and by no more than the largest step
proc check_sweep {values largest_step where {ratio 0}} {
    set previous ""
    foreach value $values {
        if {$previous ne ""} {
            if {$value <= $previous} {
                fail "$where: the sweep does not rise at $value"
            }
            set step [expr {$ratio ? $value / $previous : $value - $previous}]
            if {$step > $largest_step} {
                fail "$where: points are missing after $previous"
            }
        }
        set previous $value
    }
}

simulate inl $corners
simulate loopgain fast_hot
simulate settling fast_hot

# output against count
set count_block "\$counts << EOD\n"
set deviation_block "\$deviations << EOD\n"
foreach corner $corners {
    set lines [read_log inl $corner]
    require_figure $lines inl_mv "inl at $corner"
    set outputs [dict create]
    foreach row [data_lines $lines inl_point {^inl_point count (\S+) output (\S+)$} "inl at $corner"] {
        lassign $row count output
        if {![string is integer -strict $count] || $count < 0 || $count > 16 || [dict exists $outputs $count]} {
            fail "inl at $corner: unexpected count $count"
        }
        dict set outputs $count $output
    }
    if {[dict size $outputs] != 17} {
        fail "inl at $corner: [dict size $outputs] of the 17 counts"
    }
    set first [dict get $outputs 0]
    set last [dict get $outputs 16]
    for {set count 0} {$count <= 16} {incr count} {
        set output [dict get $outputs $count]
        set line [expr {$first + ($last - $first) * $count / 16.0}]
        append count_block "$count $output\n"
        append deviation_block "$count [expr {($output - $line) * 1000}]\n"
    }
    append count_block "\n\n"
    append deviation_block "\n\n"
}
append count_block "EOD\n"
append deviation_block "EOD\n"

# loop gain at mid scale, dec 40 from 10 kHz to 3 GHz
set lines [read_log loopgain fast_hot]
require_figure $lines phase_margin_deg "loopgain at fast_hot"
set rows [data_lines $lines loop_point \
    {^loop_point weight (\S+) level (\S+) hz (\S+) db (\S+) deg (\S+)$} "loopgain at fast_hot"]
set loop_block ""
foreach weight {1 0} {
    set frequencies {}
    append loop_block "\$weight$weight << EOD\n"
    foreach row $rows {
        lassign $row row_weight level frequency gain phase
        if {$row_weight == $weight && abs($level - 0.56) < 1e-6} {
            lappend frequencies $frequency
            append loop_block "$frequency $gain $phase\n"
        }
    }
    append loop_block "EOD\n"
    set where "loopgain at fast_hot, weight $weight"
    if {[llength $frequencies] == 0} {
        fail "$where: no points at 0.56 V"
    }
    check_sweep $frequencies [expr {pow(10, 1.0 / 20) * 1.001}] $where 1
    if {[lindex $frequencies 0] > 1.001e5 || [lindex $frequencies end] < 2.997e9} {
        fail "$where: the sweep spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 100 kHz to 3 GHz"
    }
}

# settling, with time taken from the falling clock edge as the bench does
set lines [read_log settling fast_hot]
set settling_ns [require_figure $lines settling_ns "settling at fast_hot"]
set final [lindex [data_lines $lines settling_band {^settling_band final (\S+)$} "settling at fast_hot"] end 0]
set rows [data_lines $lines settling_point {^settling_point time (\S+) output (\S+)$} "settling at fast_hot"]
set times {}
set settling_block "\$settling << EOD\n"
foreach row $rows {
    lassign $row time output
    lappend times $time
    append settling_block "[expr {($time - 45.1e-9) * 1e9}] $output [expr {($output - $final) * 1000}]\n"
}
append settling_block "EOD\n"
check_sweep $times 0.6e-9 "settling at fast_hot"
if {[lindex $times 0] > 0 || [lindex $times end] < 98e-9} {
    fail "settling at fast_hot: the waveform spans [lindex $times 0] to [lindex $times end] s"
}

# pictures
set terminal "set terminal pngcairo size 640,400 font 'sans,9' noenhanced"

set series {}
set deviation_series {}
set index 0
foreach corner $corners color {#1f5fa8 #c0392b #27ae60 #8e44ad #d68910} {
    set style "with linespoints pointtype [expr {$index + 4}] linecolor rgb '$color'"
    lappend series "\$counts index $index $style title '$corner'"
    lappend deviation_series "\$deviations index $index $style notitle"
    incr index
}
dict set scripts output_vs_count "$count_block
$deviation_block
set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange \[-0.5:16.5\]
set xtics 0,2,16
set grid

set tmargin at screen 0.97
set bmargin at screen 0.47
set format x ''
set ylabel 'output (V)'
set key top right
plot [join $series {, }]

set tmargin at screen 0.43
set bmargin at screen 0.11
set format x '%g'
set xlabel 'counted rows'
set ylabel 'from end-point line (mV)'
plot [join $deviation_series {, }]
unset multiplot
"

dict set scripts loop_gain "$loop_block
set style line 1 linecolor rgb '#1f5fa8' linewidth 1.5
set style line 2 linecolor rgb '#c0392b' linewidth 1.5 dashtype 2
set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.97
set logscale x
set xrange \[1e5:3e9\]
set format x ''
set grid

set tmargin at screen 0.97
set bmargin at screen 0.54
set ylabel 'loop gain (dB)'
set key top right title 'fast_hot, output at 0.56 V'
plot \$weight1 using 1:2 with lines linestyle 1 title 'all weights one', \\
    \$weight0 using 1:2 with lines linestyle 2 title 'all weights zero', \\
    0 with lines linecolor rgb 'gray40' notitle

set tmargin at screen 0.50
set bmargin at screen 0.11
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'loop phase (deg)'
unset key
plot \$weight1 using 1:3 with lines linestyle 1 notitle, \\
    \$weight0 using 1:3 with lines linestyle 2 notitle, \\
    -180 with lines linecolor rgb 'gray40' notitle
unset multiplot
"

dict set scripts settling "$settling_block
set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange \[-10:55\]
set grid

set tmargin at screen 0.97
set bmargin at screen 0.54
set format x ''
set ylabel 'output (V)'
set key top right
plot \$settling using 1:2 with lines linewidth 1.5 linecolor rgb '#1f5fa8' title 'output at fast_hot, full-scale step'

set tmargin at screen 0.50
set bmargin at screen 0.11
set format x '%g'
set xlabel 'time after clk falls (ns)'
set ylabel 'error (mV)'
set yrange \[-10:10\]
set ytics -9,3,9
set arrow from $settling_ns, graph 0 to $settling_ns, graph 1 nohead dashtype 2 linecolor rgb 'gray40'
plot \$settling using 1:3 with lines linewidth 1.5 linecolor rgb '#1f5fa8' notitle, \\
    3 with lines linecolor rgb '#c0392b' title '3 mV band', \\
    -3 with lines linecolor rgb '#c0392b' notitle, \\
    NaN with lines dashtype 2 linecolor rgb 'gray40' title [format {'settled, %.1f ns'} $settling_ns]
unset multiplot
"

# drawn under build first, so doc/ gets all three pictures or none
foreach name $pictures {
    set png [file join $work $name.png]
    file delete -force $png
    if {[catch {exec gnuplot << "$terminal\nset output '$png'\n[dict get $scripts $name]" 2>@1} message]} {
        fail "gnuplot failed on $name: $message"
    }
    if {$message ne ""} {
        puts $message
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}
foreach name $pictures {
    file copy -force [file join $work $name.png] doc/$name.png
    puts "plots: wrote doc/$name.png ([expr {[file size doc/$name.png] / 1024}] kB)"
}
