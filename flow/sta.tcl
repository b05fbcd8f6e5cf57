# Worst slacks of the routed tia_ctrl with one library corner loaded
read_db $::env(STA_RESULTS)/6_final.odb
read_liberty $::env(STA_LIBERTY)
set_cmd_units -time ns
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "endpoints = [llength [sta::endpoints]]"
