# One Liberty corner a session, as the flow's two-corner session mixes the
# corners' clock latencies.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(BAFTUNE_SDC)

puts "corner $::env(CORNER_NAME)"
puts "setup"
report_checks -path_delay max -format slack_only -digits 4
puts "hold"
report_checks -path_delay min -format slack_only -digits 4
puts "power"
report_power -digits 6
