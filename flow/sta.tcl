# The flow bench's timing and antenna check on the routed iselda_cal (run by iselda/flowcheck.py):
#   openroad -exit -no_init flow/sta.tcl
# with ISELDA_RESULTS (the flow's results folder, holding 6_final.odb and 6_final.spef), ISELDA_SDC,
# ISELDA_SLOW_LIB, ISELDA_FAST_LIB and ISELDA_REPORT (the report written) set.
# The routed block is read with its extracted parasitics (6_final.spef, OpenRCX) at the kit's slow and fast
# Liberty corners; the committed SDC is read with the clock tree built, and the 5 % derate (late 1.05, early
# 0.95, cells and wires) is set again here so that the figures carry it whatever the SDC says.
# Report lines, one a figure:
#   CORNER setup|hold SLACK_NS ENDPOINTS WORST_ENDPOINT
#   unannotated_drivers N      (drivers without extracted parasitics, whole or partial)
#   electrical_violations N    (max slew, capacitance and fanout, the Liberty's and the SDC's limits)
#   antenna_violations NETS
#   end

set results $::env(ISELDA_RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(ISELDA_SLOW_LIB)
read_liberty -corner fast $::env(ISELDA_FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(ISELDA_SDC)
set_timing_derate -late 1.05
set_timing_derate -early 0.95
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

set report [open $::env(ISELDA_REPORT) w]
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> whole] ||
    ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "report_parasitic_annotation said: $annotation"
}
puts $report "unannotated_drivers [expr {$whole + $partial}]"
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    # Every timed endpoint (setup/hold, recovery/removal, path delays), worst first.
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 100000 -sort_by_slack]
    if {![llength $ends]} {
      puts $report "$corner $check none 0 none"
      continue
    }
    set worst [lindex $ends 0]
    set slack [get_property $worst slack]
    puts $report [format "%s %s %.4f %d %s" $corner $check $slack [llength $ends] \
      [get_full_name [get_property $worst endpoint]]]
  }
}

# Electrical limits (max slew, capacitance and fanout) at every corner: each violating pin is one line marked
# (VIOLATED) in the report of violators.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [regexp -all {\(VIOLATED\)} [sta::redirect_string_end]]
puts $report "electrical_violations $electrical"

# Antenna rule on the final routing (the kit's LEF antenna ratios): the count of violating nets.
set antenna_nets [check_antennas -report_file [file rootname $::env(ISELDA_REPORT)]_antenna.rpt]
puts $report "antenna_violations $antenna_nets"
puts $report "end"
close $report
