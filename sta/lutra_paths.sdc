# ---------------------------------------------------------------------------
# lutra_paths.sdc  Clock, ports and loads of the timed-path design
# ---------------------------------------------------------------------------
# The ngspice run reads the period, transitions and loads below, so both
# sides see the same stimulus. Input ports change half a period after the
# clock in both.

# clock
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_transition 0.0186 [get_clocks clk]

# inputs
set_input_delay 0.5 -clock clk [get_ports {din rst_n}]
set_input_transition 0.0186 [get_ports {din rst_n}]

# outputs, tap loaded heavily to lengthen the critical path
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.1 [get_ports tap]
set_load 0.005 [get_ports {dout bout bout_n tout}]
