# SESSION
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)

# PARASITICS
# Each corner gets its own extraction: maximum RC with the slow cells, minimum with the fast.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 X
foreach {corner extreme} {slow max fast min} {
    extract_parasitics -ext_model_file $rules.$extreme.calibre
    write_spef $::env(RESULTS_DIR)/report_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/report_$corner.spef
}

# FIGURES
foreach corner {slow fast} {
    puts [format "setup_slack %s = %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "hold_slack %s = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# CELLS
# Fill cells are left out, and taps counted.
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $units / $units}]]

# PATHS
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_design_area
report_cell_usage
