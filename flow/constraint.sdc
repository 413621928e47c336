# Timing constraints of the March C- controller (rtl/march_cminus.sv), one clock: the macro's CLK.
current_design march_cminus

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# once the clock tree is built (flow/post_cts.tcl, the sign-off reports) its latency counts
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# A, WE and D: the macro latches them while CLK is high and holds them from CLK's fall, so they
# must be set up half a cycle after the edge that launches them; it holds them until CLK rises
set_output_delay [expr {0.5 * $clk_period}] -max -clock clk [get_ports {A[*] WE D[*]}]
set_output_delay 0.0 -min -clock clk [get_ports {A[*] WE D[*]}]
# status outputs go to a register of the host clocked by the same CLK, 20 % of the cycle budget
set_output_delay [expr {0.2 * $clk_period}] -max -clock clk [get_ports {busy done fail fail_addr[*]}]
set_output_delay 0.0 -min -clock clk [get_ports {busy done fail fail_addr[*]}]

# Q: at most 18.5 ns after the edge that samples the read: in the transistor macro the access
# phase starts at CLK's fall (10 ns), the wordline edge follows it (0.5 ns budget) and the read
# access limit is 8 ns from that edge; Q changes no earlier than the next read's access, 1 ns
# taken as its least delay
set_input_delay 18.5 -max -clock clk [get_ports {Q[*]}]
set_input_delay 1.0 -min -clock clk [get_ports {Q[*]}]
# start and the synchronous reset come from a host register on the same clock
set_input_delay [expr {0.2 * $clk_period}] -max -clock clk [get_ports {start rst}]
set_input_delay 0.0 -min -clock clk [get_ports {start rst}]

# inputs driven by a kit buffer, outputs loaded by a macro pin and its wire (10 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
