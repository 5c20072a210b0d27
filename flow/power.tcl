# Power of the routed SAR logic at the typical Liberty corner, from the gate-level run's activity
# over each power window, read back by acabridge.flow_report
set results $::env(RESULTS_DIR)
set libraries $::env(PLATFORM_DIR)/lib

define_corners slow fast typical
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $libraries/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)

proc section {name} {
  puts "\n== $name"
}

foreach window $::env(POWER_WINDOWS) {
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FOLDER)/$window.vcd
  section "activity $window"
  report_activity_annotation -report_unannotated
  section "power $window"
  report_power -corner typical -digits 4
}
