# ==============================================================================
# report_slack.tcl                     routed decoder timed at one corner
# ==============================================================================

set corner  $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)

# design at one corner
foreach liberty $::env(SLACK_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb

# The SDC goes ahead of the SPEF because a load set after read_spef is not
# timed until the parasitics are read again.
read_sdc $::env(SLACK_SDC)
read_spef $results/6_final.spef

# report
puts "corner $corner"
report_units
report_parasitic_annotation
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
