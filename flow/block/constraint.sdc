# ----------------------------------------------------------------------
# constraint.sdc    Timing constraints of the routed block
# ----------------------------------------------------------------------

current_design axstil_block

# Virtual clock
create_clock -name vclk -period 40

# Port budgets
set_input_delay  2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load         0.005 [all_outputs]
