# the flow's remove_buffers would take out the buffer from range_high to range_on
# and leave both ports on one net, which the transistor-level netlist cannot hold
set_dont_touch [get_nets range_on]
