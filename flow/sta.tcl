set corner $::env(STA_CORNER)

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design jt_trim_reg

# CONSTRAINTS, THEN PARASITICS
# A port load set after read_spef is timed wrongly until the SPEF is read
# again, so the SDC comes first.
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
read_spef $::env(ROUTED_SPEF)

# COMPLETENESS
with_output_to_variable annotation { report_parasitic_annotation }
if { ![regexp {Found 0 unannotated drivers} $annotation]
     || ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  puts $annotation
  error "nets without parasitics at $corner"
}
with_output_to_variable problems { check_setup -verbose }
if { [string trim $problems] ne "" } {
  puts $problems
  error "check_setup reports problems at $corner"
}

# REPORTS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# Setup and hold take in recovery and removal, which are printed apart as well.
proc worst { kind group } {
  set slack ""
  foreach path_end [find_timing_paths -path_delay $kind -path_group $group -group_path_count 1] {
    set slack [$path_end slack]
  }
  if { $slack eq "" } {
    error "no $kind path in group $group"
  }
  return $slack
}

proc figure { name slack } {
  if { abs($slack) > 1e-3 } {
    error "slack of $name is not a timed value: $slack"
  }
  puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}

set setup [worst max SCLK]
set hold [worst min SCLK]
set recovery [worst max asynchronous]
set removal [worst min asynchronous]
figure setup_slack_${corner}_ns [expr {min($setup, $recovery)}]
figure hold_slack_${corner}_ns [expr {min($hold, $removal)}]
figure recovery_slack_${corner}_ns $recovery
figure removal_slack_${corner}_ns $removal

# DELAYS FOR THE GATE-LEVEL BENCH
write_sdf -divider . -digits 4 $::env(STA_SDF)
