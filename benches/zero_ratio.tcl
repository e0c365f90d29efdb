set root [pwd]
source [file join $root benches opamp_devices.tcl]
source [file join $root benches trim.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "zero_ratio: $name is not set"
        exit 2
    }
}
set work $::env(SIGNOFF_DIR)

# the drawn core splits each device into units, so every unit is found by its nets
if {[catch {
    set devices [opamp_devices::read_subckt $::env(SIGNOFF_NETLIST) opamp]
    set pair [opamp_devices::find $devices sg13_lv_pmos inp {pn1 tail}]
    set stage [opamp_devices::find $devices sg13_lv_nmos n1 {out vss}]
    set lead [opamp_devices::find $devices sg13_lv_nmos vrc {nc n1}]
} message]} {
    puts stderr "zero_ratio: $message"
    exit 1
}

proc probe_sum {names model parameter} {
    set terms {}
    foreach name $names {
        lappend terms "@n.xamp.$name.n$model\[$parameter\]"
    }
    join $terms " + "
}

# operating point at out = 0.32 V, held by a dc-only loop
set lines [list "op-amp zero placement at its operating point"]
lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
    ".include benches/include/bench_sources.sp" ".option method=gear reltol=1e-4" \
    "xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources" \
    "lfix out fixture 1g" "vshift fixture inn dc 0.02" "cin inn 0 0.7p" \
    "vin inp vcm dc 0" "xamp inp inn out ibias vdd 0 opamp" "cload out 0 0.45p"
lappend lines ".control" "op" \
    "let gm1 = [probe_sum $pair sg13_lv_pmos gm]" \
    "let gm6 = [probe_sum $stage sg13_lv_nmos gm]" \
    "let grc = [probe_sum $lead sg13_lv_nmos gds]" \
    "let rc = 1/grc" \
    "let zero_ratio = 1/(gm1*(rc - 1/gm6))" \
    "let gm1_us = gm1*1e6" "let gm6_us = gm6*1e6" "let rc_kohm = rc*1e-3" "let out_v = v(out)" \
    "echo \"zero_ratio = \$&zero_ratio\"" "echo \"gm1_us = \$&gm1_us\"" \
    "echo \"gm6_us = \$&gm6_us\"" "echo \"rc_kohm = \$&rc_kohm\"" "echo \"out_v = \$&out_v\"" \
    ".endc" ".end"

set deck [file join $work zero_ratio.sp]
set log [file join $work zero_ratio.log]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "zero_ratio: ngspice failed: $message"
    exit 1
}
if {[catch {trim::read_figures $log} figures]} {
    puts stderr "zero_ratio: $figures"
    exit 1
}

foreach name {zero_ratio gm1_us gm6_us rc_kohm out_v} {
    if {[catch {trim::require $figures $name} value]} {
        puts stderr "zero_ratio: $value"
        exit 1
    }
    puts "$name = $value"
}
puts "pair_units = [llength $pair]"
puts "stage_units = [llength $stage]"
puts "lead_units = [llength $lead]"
