# Timing and area of the routed SAR logic, read back by acabridge.flow_report
source [file join [file dirname [info script]] routed.tcl]

section "clocks"
report_clock_properties

foreach corner {slow fast} {
  section "setup $corner"
  report_checks -path_delay max -corner $corner -group_path_count 1 -format end -digits 4
  section "hold $corner"
  report_checks -path_delay min -corner $corner -group_path_count 1 -format end -digits 4
  section "register hold $corner"
  report_checks -path_delay min -corner $corner -from [all_registers] -to [all_registers] -format end -digits 4
}

# latest arrival at every switch gate, and at the other outputs, from each clock edge
set switch_gates [get_ports {p_on_n_p[*] n_on_p[*] p_on_n_n[*] n_on_n[*] term_n_on_* track track_n top_reset_n}]
set others [get_ports {data[*] valid busy bias_on compare_on}]
foreach corner {slow fast} {
  foreach edge {rise fall} {
    section "outputs $corner $edge"
    report_checks -path_delay max -corner $corner -${edge}_from [get_clocks clk] -to $switch_gates \
      -path_group bit_clock -group_path_count 1000 -endpoint_path_count 4 -format end -digits 4
  }
}
foreach edge {rise fall} {
  section "other outputs slow $edge"
  report_checks -path_delay max -corner slow -${edge}_from [get_clocks clk] -to $others \
    -path_group bit_clock -group_path_count 1000 -endpoint_path_count 4 -format end -digits 4
}

# the worst break-before-make data check at each corner, with its shared clock path credited
foreach corner {slow fast} {
  section "skew $corner"
  report_checks -path_delay min -corner $corner -path_group clk -to [get_ports {track track_n top_reset_n}] \
    -format full -digits 4
}

# the worst skew between the two gates of one driver at each corner
read_sdc [file join [file dirname $::env(LOGIC_SDC_FILE)] driver_pairs.sdc]
set driver_gates [get_ports {p_on_n_p[*] n_on_p[*] p_on_n_n[*] n_on_n[*]}]
foreach corner {slow fast} {
  section "pairs $corner"
  report_checks -path_delay min -corner $corner -path_group clk -to $driver_gates -format full -digits 4
}

section "area"
report_design_area

section "registers"
puts "flops [llength [all_registers -edge_triggered]]"
puts "latches [llength [all_registers -level_sensitive]]"
puts "clock gates [llength [get_cells -quiet -filter {ref_name == sg13g2_lgcp_1} *]]"
