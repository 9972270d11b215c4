# The logic's power from its own switching: one window's VCD of the gate-level
# run, read at the typical Liberty. The flow bench reads the routed design with
# its parasitics; a hand run before routing reads a mapped netlist without them.
read_liberty $::env(POWER_LIBERTY)
if {[info exists ::env(FINAL_ODB)]} {
  read_db $::env(FINAL_ODB)
  set ::clock_tree_built 1
} else {
  read_lef $::env(TECH_LEF)
  read_lef $::env(CELL_LEF)
  read_verilog $::env(POWER_NETLIST)
  link_design baftune_logic
}
if {[info exists ::env(FINAL_SPEF)]} {
  read_spef $::env(FINAL_SPEF)
}
read_sdc $::env(BAFTUNE_SDC)

# The VCD's top scope is the logic itself, and every cell pin is dumped
puts "window $::env(POWER_WINDOW)"
read_vcd -scope baftune_logic $::env(POWER_VCD)
puts "annotation"
report_activity_annotation
puts "power"
report_power -digits 6
