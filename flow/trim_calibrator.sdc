current_design trim_calibrator

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVE AND LOAD
# Every output drives one kit buffer (2.3 fF at its input) over a short wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# DECISIONS
# The held DOUT of a read settles within 2.5 ns of the edge at the slow corner, and moves no
# sooner than the fastest access (0.88 ns at ff_hot).
set_input_delay -max 2.5 -clock clk [get_ports {decision[*]}]
set_input_delay -min 0.8 -clock clk [get_ports {decision[*]}]

# RESET
# rst_n is asynchronous. Its release reaches the registers through the two-stage synchroniser,
# whose own recovery and removal paths stay timed.
set_false_path -from [get_ports rst_n]

# TRIM CODE
# A code changes at one edge and is first sensed when SAE fires in the next cycle. The code must
# reach its buffers within 2 ns, which leaves the buffers and ladders the rest of the cycle to settle.
set_output_delay -max 3.0 -clock clk [get_ports {code[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*]}]

# CAL AND READY
# The macro's input register captures CAL at the next edge through a kit buffer.
set_output_delay -max 0.5 -clock clk [get_ports {cal ready}]
set_output_delay -min 0.0 -clock clk [get_ports {cal ready}]
