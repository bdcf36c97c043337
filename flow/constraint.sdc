# ------------------------------------------------------------------
# constraint.sdc    Timing constraints of the window sequencer
# ------------------------------------------------------------------

current_design bhanu_sequencer

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

# The window clock at its fastest, 128 MHz. The flow's synthesis reads
# the period from this line for ABC.
set clk_period 7.8125

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# rst_n and sel change 0.2 ns after the falling clock edge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay [expr {$clk_period / 2 + 0.2}] -clock clk [get_ports {rst_n sel[*]}]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# Each output drives one sg13g2_inv_1 of the drivers block (3 fF) and
# its wire. The output delay is the budget left to the inverter and the
# switch it drives.
set_load 0.01 [all_outputs]
set_output_delay 1.0 -clock clk [all_outputs]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
