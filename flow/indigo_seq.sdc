current_design indigo_seq

set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd resets every register and its release passes a synchroniser; over and bias_ok
# are asynchronous and synchronised inside
set_false_path -from [get_ports {pd over bias_ok}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# registered outputs into the kit buffers of the control wrapper
set_output_delay -max [expr $clk_period * 0.2] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
