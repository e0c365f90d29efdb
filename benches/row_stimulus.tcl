package provide row_stimulus 1.0

namespace eval row_stimulus {}

# pwl of row input r over a list of counts: high in every conversion whose count exceeds r,
# changed 12 ns into that conversion's reset, after the weight write
proc row_stimulus::source_line {row order period_ns} {
    set level 0
    set points "0 0"
    set conversion 0
    foreach count $order {
        set high [expr {$count > $row}]
        if {$high != $level} {
            set start [expr {$conversion * $period_ns + 12}]
            set from [expr {$level ? "{vdd}" : "0"}]
            set to [expr {$high ? "{vdd}" : "0"}]
            append points " ${start}n $from ${start}.2n $to"
            set level $high
        }
        incr conversion
    }
    return "vx$row x$row 0 pwl($points)"
}
