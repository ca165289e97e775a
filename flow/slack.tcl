# one corner loaded at a time, as sign-off times them
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"
