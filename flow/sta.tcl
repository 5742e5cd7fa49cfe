# Sign-off timing of the routed logic at one standard-cell corner. Each corner runs alone, so no
# clock mixes two corners. The derate comes from the constraints, as in the flow.
set corner $::env(STA_CORNER)

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "setup_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "derate_pct_${corner} = [format %.2f $::derate_pct]"
