# Power of the routed SAR logic at the typical Liberty corner, from the gate-level run's activity
# over each power window, read back by acabridge.flow_report
source [file join [file dirname [info script]] routed.tcl]

foreach window $::env(POWER_WINDOWS) {
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FOLDER)/$window.vcd
  section "activity $window"
  report_activity_annotation -report_unannotated
  section "power $window"
  report_power -corner typical -digits 4
}
