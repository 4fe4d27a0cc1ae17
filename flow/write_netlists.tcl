# every placed cell with its supply pins, fill too, for the transistor-level netlist
read_db $::env(FLOW_RESULTS)/6_final.odb
write_verilog -include_pwr_gnd $::env(DECODER_BUILD)/trim_decoder_supplies.v
