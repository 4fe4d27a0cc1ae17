# trim register clock
# the register that drives the code bus runs at 10 MHz on a clock that never
# reaches the decoder, so it is a virtual clock here
create_clock -period 100 -name trim_clock

# clock to output of the trim register and its bus wiring, slow corner, rounded up
set_input_delay 2 -clock trim_clock [all_inputs]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [all_inputs]

# half the cycle is left for the switch gates and the trim array to settle
set_output_delay 50 -clock trim_clock [all_outputs]

# each line drives the gate of one 1.5u/0.13u switch and a short wire, about 5 fF
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
