# ------------------------------------------------------------------
# report.tcl    Slack of the routed sequencer at both corners
# ------------------------------------------------------------------

# Parasitics are the flow's own extraction at nominal RC, read for
# both corners. The 5% derate comes with the SDC.

set report $::env(BHANU_TIMING_REPORT)

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(BHANU_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc section {report title} {
  set stream [open $report a]
  puts $stream "### $title"
  close $stream
}

close [open $report w]

section $report "check_setup"
check_setup -verbose >> $report

section $report "parasitics"
report_parasitic_annotation >> $report

foreach corner {slow fast} {
  section $report "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  section $report "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}

section $report "end"
