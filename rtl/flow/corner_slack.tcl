define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SEQUENCER_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# report_worst_slack takes no corner in this OpenROAD, so each corner is read from its scene
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach kind {max min} {
        puts "$corner worst slack $kind [sta::format_time [sta::worst_slack_scene $scene $kind] 3]"
    }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
