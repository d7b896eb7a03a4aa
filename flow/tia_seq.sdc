# ------------------------------------------------------------------
# tia_seq.sdc
# Timing constraints of the wake-up sequencer
# ------------------------------------------------------------------

current_design tia_seq

# Clock
create_clock -name clk -period 500.0 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs
set_input_transition 1.0 [get_ports {clk enable rst_n}]

# enable and rst_n arrive with no relation to clk and act only through the
# asynchronous clear, so their paths are false. The release can meet a clock
# edge at any time, which the two-flop synchroniser absorbs, and every other
# register holds zero until the synchroniser's output rises. The zero input
# delay is there only so that check_setup finds every input constrained.
set_input_delay 0.0 -clock clk [get_ports {enable rst_n}]
set_false_path -from [get_ports {enable rst_n}]

# Outputs to the analog bias block
# bias_en and startup each drive one inverter of the bias block (about 15 fF
# of gate), and ready leaves the macro, so 50 fF stands for the gate and the
# wire. The bias block is not clocked: the output delay only keeps every
# output within 400 ns of its clock edge, which holds their order at the pins.
set_load 0.05 [get_ports {bias_en startup ready}]
set_output_delay -max 100.0 -clock clk [get_ports {bias_en startup ready}]
set_output_delay -min 0.0 -clock clk [get_ports {bias_en startup ready}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
