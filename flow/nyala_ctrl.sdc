# ----------------------------------------------------------------------------
# nyala_ctrl.sdc      serial clock and port timing of nyala_ctrl
# ----------------------------------------------------------------------------
current_design nyala_ctrl

# 20 MHz, twice the fastest serial clock that the tester drives
create_clock -name sclk -period 50.0 [get_ports sclk]
set_clock_uncertainty 0.5 [get_clocks sclk]
set_clock_transition  0.5 [get_clocks sclk]

# host data changes on the falling edge
set_input_delay  25.0 -clock sclk [get_ports {sdata latch rst_n}]
set_input_transition 1.0 [all_inputs]

# the trim pins feed the DAC's static inputs
set_output_delay 10.0 -clock sclk [all_outputs]
set_load 0.02 [all_outputs]
