# CLOCKS
# ck4 is timed at 250 MHz, the divider's output at 1.00 GHz. At 0.80 GHz it
# runs at 200 MHz, which is slower.
create_clock -name ckr -period 20.0 [get_ports ckr]
create_clock -name ck4 -period 4.0 [get_ports ck4]
set_clock_uncertainty 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {rst_n tdc_q[*] tdc_up tdc_dn reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ckr ck4}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# TDC INPUTS
# The tdc bench holds q, up and dn steady from 1 ns before to 2 ns after
# every ckr edge at every corner, so the data settles 19 ns after the
# previous edge and holds 2 ns past its own.
set tdc_inputs [get_ports {tdc_q[*] tdc_up tdc_dn}]
set_input_delay -clock ckr -max 19.0 $tdc_inputs
set_input_delay -clock ckr -min 2.0 $tdc_inputs

# DAC CODES AND TDC CONTROLS
# Both DACs settle within 5 ns of the ckr edge, so the codes must be out by
# then. The TDC mode and the divider ratio take the same budget.
set analog_outputs [get_ports {coarse[*] fine[*] tdc_mode sel5}]
set_output_delay -clock ckr -max 15.0 $analog_outputs
set_output_delay -clock ckr -min 0.0 $analog_outputs

# HOST BUS
# The host's bus flops are clocked by ckr beside the macro. They launch
# within 6 ns of the edge and need read data 1 ns before the next one.
set host_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ckr -max 6.0 $host_inputs
set_input_delay -clock ckr -min 0.5 $host_inputs
set host_outputs [get_ports {reg_rdata[*] lock}]
set_output_delay -clock ckr -max 1.0 $host_outputs
set_output_delay -clock ckr -min 0.0 $host_outputs

# BAND COUNTER SYNCHRONISER
# The counting window enters the ck4 domain through two flops, and its first
# stage may go metastable. The path keeps one ck4 period as its bound, with
# no hold check, because its timing against ck4 is arbitrary by design.
set sync_first [get_pins -hierarchical {band_counter.stages[0]*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ckr] -to $sync_first 4.0
set_false_path -hold -from [get_clocks ckr] -to $sync_first

# BAND COUNT READ
# The ckr side reads the count one reference cycle after the window closes.
# The count's last ck4 edge comes at most two ck4 periods after counting
# falls, which leaves 9.6 ns before the read at 200 MHz and 11.6 ns at
# 250 MHz. Two ck4 periods (8 ns) are allowed from that edge, and hold keeps
# its single-cycle check.
set_multicycle_path -setup -start 2 -from [get_clocks ck4] -to [get_clocks ckr]
set_multicycle_path -hold -start 1 -from [get_clocks ck4] -to [get_clocks ckr]
