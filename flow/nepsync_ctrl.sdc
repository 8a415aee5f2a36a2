# Constraints of the control logic at the 100 MHz reference.

# CLOCKS
# The 100 MHz reference, at a duty of 45 to 55%.
create_clock -name clk -period 10.0 -waveform {0 5.0} [get_ports clk]

# fb runs fastest in band 0 at the top of the control window at ff with N = 5, 1452.8 MHz / 5 = 291 MHz
# (ring bench on the extracted ring at ff, commit f790990), so its domain is timed at 294 MHz.
set fb_period 3.4
create_clock -name fb -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]] [get_ports fb]

# reference_delayed is the reference through the lock detector's delay cell, 654 ps later at ff and 931 ps
# at ss (lock_delay bench in the sign-off run). Being a clock of the same period, it is timed against clk.
create_clock -name reference_delayed -period 10.0 -waveform {0 5.0} [get_ports reference_delayed]
set_clock_latency -source -early 0.654 [get_clocks reference_delayed]
set_clock_latency -source -late 0.931 [get_clocks reference_delayed]

# feedback_delayed is fb at the PFD through a second instance of the same cell.
create_clock -name feedback_delayed -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]] [get_ports feedback_delayed]
set_clock_latency -source -early 0.654 [get_clocks feedback_delayed]
set_clock_latency -source -late 0.931 [get_clocks feedback_delayed]

# Reference jitter and supply noise on the reference buffer. up and dn follow the same edges as the
# delayed clocks that sample them, so those two clocks take none.
set_clock_uncertainty -setup 0.10 [get_clocks {clk fb}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk fb}]

# A half-cycle path loses 0.5 ns at a duty of 45 or 55%, on top of the 0.1 ns above.
set_clock_uncertainty -setup 0.60 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 0.60 -fall_from [get_clocks clk] -rise_to [get_clocks clk]
set_clock_uncertainty -setup 0.60 -rise_from [get_clocks reference_delayed] -fall_to [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# The analog blocks' output stages are taken as a kit inverter of twice the least drive.
set analog_inputs [get_ports {clk fb reference_delayed feedback_delayed up dn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $analog_inputs
set register_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_inputs

# Each control output drives a few gates of its analog block and up to 200 um of wire.
set analog_outputs [get_ports {n_sel[*] band[*] icp[*] ring_en[*] hold preset_high preset_low}]
set register_outputs [get_ports {reg_rdata[*] lock cal_fail}]
set_load 0.020 $analog_outputs
set_load 0.010 $register_outputs

# PFD OUTPUTS
# up is sampled at reference_delayed, and dn at feedback_delayed. In lock each falls at least 295 ps before
# its sampling edge (lock_delay_window at ff, the least of the three corners), so a locked loop must read
# clean samples through the wire from the port. Out of lock both are asynchronous, which the retiming and
# the synchroniser allow for.
# Each is stated against a virtual clock at the edge that enters the delay cell, counted from the edge a
# period before the one it is sampled at. At ff the PFD output falls 359 ps after its edge and the cell's
# delay is 654 ps, the narrowest window. It rises again the PFD's least latency of 159 ps after the next edge.
# A virtual clock stands in for -source_latency_included, which OpenROAD's write_sdc drops between steps.
create_clock -name reference_edge -period 10.0 -waveform {0 5.0}
set_input_delay -clock reference_edge -max [expr {10.0 + 0.359}] [get_ports up]
set_input_delay -clock reference_edge -min [expr {10.0 + 0.159}] [get_ports up]

create_clock -name feedback_edge -period $fb_period -waveform [list 0 [expr {$fb_period / 2}]]
set_input_delay -clock feedback_edge -max [expr {$fb_period + 0.359}] [get_ports dn]
set_input_delay -clock feedback_edge -min [expr {$fb_period + 0.159}] [get_ports dn]

# REGISTER PORT
# The PHY's register block runs on the same reference and leaves 60% of the cycle to this side.
set_input_delay -clock clk -max 4.0 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay -clock clk -max 4.0 $register_outputs
set_output_delay -clock clk -min 0.0 $register_outputs

# rst_n is asynchronous to both clocks. It is released through two flops in the reference domain, and in
# the fb domain while every flop there holds its reset value at its input, so only its wire is bounded.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ANALOG CONTROLS
# The rings, pump, preset and divider take these as levels and settle for 16 cycles or more after each
# change, so half a cycle is left to the wire.
set_output_delay -clock clk -max 5.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# CROSSINGS
# The count handshake and the capture of dn cross between unrelated clocks through two-flop synchronisers.
# Each keeps a bound of fb's fastest period on its wire and has no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks feedback_delayed] -to [get_clocks clk]
set_false_path -hold -from [get_clocks feedback_delayed] -to [get_clocks clk]

# The reference domain's reset reaches the capture of dn, whose state at the release does not matter.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks feedback_delayed]
set_false_path -hold -from [get_clocks clk] -to [get_clocks feedback_delayed]
