# tupix_ctrl timing constraints: the controller beside the analog clock block, at 1 MHz (ns, pF)

current_design tupix_ctrl

# clk is the clock block's CKC (tupix_clk), 1 MHz; it rises as the late phi2 falls and comes from an
# inverter of 0.3u/0.6u through the wire to the block, about 0.2 ns of edge
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# 5 % derate on every cell and net delay, late and early, clock and data paths alike
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# Drivers: bse comes from a gate of the clock block (about 0.3 ns of edge), the host's pins through a
# longer wire (about 0.5 ns)
set_input_transition 0.3 [get_ports bse]
set_input_transition 0.5 [get_ports {rst_n start range}]

# Loads: int_rst, half and mir each drive a minimum inverter of the clock block (0.15u/0.3u, about
# 1 fF of gate) and its wire, 5 fF in all; done and code[*] go across to the host, 20 fF each
set ctl_outputs  [get_ports {int_rst half mir}]
set host_outputs [get_ports {done code[*]}]
set_load 0.005 $ctl_outputs
set_load 0.020 $host_outputs

# bse (BS XOR HALF) is decided as phi1 begins and is stable from about 450 ns before the clk rise
# that samples it; it changes again no earlier than the controller's own outputs (HALF) after the
# rise, so its earliest change counts from the edge itself
set_input_delay -clock clk -max [expr {$clk_period - 450.0}] [get_ports bse]
set_input_delay -clock clk -min 0.0 [get_ports bse]

# int_rst, half and mir are read by the clock block's gates, whose next phase rises at least 3 ns
# after CKC (row clk_ctl_window; 7.5 ns at typical): clock-to-output within 3 ns, counted from the
# clk pin through the clock tree. They may change as soon as CKC has risen, since the late phi2 that
# it follows has ended by then: no earlier than the edge itself.
set_output_delay -clock clk -max [expr {$clk_period - 3.0}] $ctl_outputs
set_output_delay -clock clk -min 0.0 $ctl_outputs

# done and code[*] are read by the host a cycle later: half the period is left to the host's side
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# start and range are quasi-static and come from the host asynchronously to CKC: start passes the
# two-flop synchroniser (start_sync), range is taken two or more cycles after start has been seen.
# rst_n is the host's asynchronous reset; its release needs no timing, since every register's reset
# value is also its next value in IDLE while the synchroniser still reads low. Each keeps a bound of
# half a period from the pin to its registers (counted from the pin's change, the clk edge being
# only the timer's reference), and has no hold check.
set async_inputs [get_ports {rst_n start range}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2.0}] -from $async_inputs
set_false_path -hold -from $async_inputs
