# virtual clock for the trim pins and sel
current_design ldo_trim

# The decoder is static in use, since the code is set while en is low. The 10 ns virtual clock
# only gives the STA a budget for every pin-to-pin path.
set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name trim_clock -period $period

set_input_delay $io_delay -clock trim_clock [all_inputs]
set_output_delay $io_delay -clock trim_clock [all_outputs]

# Each sel drives one switch gate of the tap multiplexer (about a micron wide, from its 2 kOhm
# budget) and its wire; 10 fF is our allowance for both.
set_load 0.01 [all_outputs]

# a fanout bar, so the flow's and the STA's fanout checks have a limit to hold
set_max_fanout 10 [current_design]
