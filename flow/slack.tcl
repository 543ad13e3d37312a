set results $::env(RESULTS_DIR)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# A slack of about 1e30 means that no path was found, which must not pass as met.
foreach {check figure} {max setup min hold} {
  set slack [sta::worst_slack_cmd $check]
  if { abs($slack) > 1.0 } {
    puts stderr "no $figure path found"
    exit 1
  }
  puts [format "%s_slack_ns = %.3f" $figure [expr { $slack * 1e9 }]]
}
