#------------------------------------------------------------------------------
# constraint.sdc  -  timing constraints of the sinc3 decimator
#------------------------------------------------------------------------------
current_design sinc3_dec

#---- clock ---------------------------------------------------------------------
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---- port drive and load -------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

#---- input budgets -------------------------------------------------------------
# bs is the comparator output, which decides at the rise of p1 shortly after
# the rising clock edge and then holds for the rest of the cycle.
set_input_delay -clock clk -max 100 [get_ports bs]
set_input_delay -clock clk -min 5   [get_ports bs]

#---- asynchronous reset --------------------------------------------------------
# rst_n only clears the reset synchroniser, whose second stage releases every
# other register, so the port is given a bound on its delay and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

#---- output budgets ------------------------------------------------------------
set_output_delay -clock clk -max 200 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0   [get_ports {word[*] valid}]
