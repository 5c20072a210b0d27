# The routed SAR logic at the kit's three Liberty corners, with its parasitics and constraints, for
# the report and power scripts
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
