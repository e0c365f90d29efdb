package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches opamp_devices.tcl]

set work [makeDirectory opamp_devices_cases]

proc netlist {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# the schematic's names, one line a device
set schematic [netlist schematic.spice {
.subckt opamp inp inn out ibias vdd vss
xm1 d1 inn tail vdd sg13_lv_pmos w=16u l=1u
xm2 n1 inp tail vdd sg13_lv_pmos w=16u l=1u
xm6a out n1 vss vss sg13_lv_nmos w=4u l=1u
xm6b out n1 vss vss sg13_lv_nmos w=4u l=1u
xrca nc vrc n1 vss sg13_lv_nmos w=3.1u l=2u
.ends opamp
}]

# an extraction's renumbered units, drain and source swapped, a continuation line and a second subcircuit
set extracted [netlist extracted.spice {
.subckt other a b
X0 n1 inp tail vdd sg13_lv_pmos w=4u l=1u
.ends other
.SUBCKT opamp inp inn out ibias vdd vss
X0 tail inp n1 vdd sg13_lv_pmos ad=1p pd=1u
+ as=1p ps=1u w=4u l=1u
X1 n1 inp tail vdd sg13_lv_pmos w=4u l=1u
X2 vss n1 out vss sg13_lv_nmos w=4u l=1u
X3 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u
X4 n1 vrc nc vss sg13_lv_nmos w=3.1u l=2u
C0 n1 vss 1f
.ENDS
}]

set open_end [netlist open_end.spice {
.subckt opamp inp inn out ibias vdd vss
xm2 n1 inp tail vdd sg13_lv_pmos w=16u l=1u
}]

test schematic-pair {the schematic's input device on inp is found by its nets} {
    opamp_devices::find [opamp_devices::read_subckt $schematic opamp] sg13_lv_pmos inp {n1 tail}
} xm2

test schematic-stage {both second-stage units are found} {
    opamp_devices::find [opamp_devices::read_subckt $schematic opamp] sg13_lv_nmos n1 {out vss}
} {xm6a xm6b}

test extracted-pair {renumbered units in either channel order, one split over two lines, only in opamp} {
    opamp_devices::find [opamp_devices::read_subckt $extracted opamp] sg13_lv_pmos inp {n1 tail}
} {x0 x1}

test extracted-lead {the lead resistor is found with its source and drain swapped} {
    opamp_devices::find [opamp_devices::read_subckt $extracted opamp] sg13_lv_nmos vrc {nc n1}
} x4

test extracted-dummy {a dummy with every terminal on one rail is not taken for a device} -body {
    opamp_devices::find [opamp_devices::read_subckt $extracted opamp] sg13_lv_pmos vdd {vdd tail}
} -returnCodes error -match glob -result {no sg13_lv_pmos with gate vdd*}

test no-lead {a netlist without the lead resistor is refused} -body {
    opamp_devices::find [opamp_devices::read_subckt $schematic opamp] sg13_lv_nmos vrc {vrc nr}
} -returnCodes error -match glob -result {no sg13_lv_nmos with gate vrc*}

test no-subckt {a netlist without the op-amp is refused} -body {
    opamp_devices::read_subckt $schematic integrator
} -returnCodes error -match glob -result {no subcircuit integrator*}

test no-ends {a subcircuit that never ends is refused} -body {
    opamp_devices::read_subckt $open_end opamp
} -returnCodes error -match glob -result {*has no .ends}

test no-file {a missing netlist is refused} -body {
    opamp_devices::read_subckt [file join $work missing.spice] opamp
} -returnCodes error -match glob -result {no netlist at*}

cleanupTests
