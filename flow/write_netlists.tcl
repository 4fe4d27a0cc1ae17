# every placed cell with its supply pins, fill too, for the transistor-level netlist
read_db $::env(FLOW_RESULTS)/6_final.odb
set netlist $::env(DECODER_BUILD)/trim_decoder_supplies.v
write_verilog -include_pwr_gnd $netlist

proc read_file {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc header {text path} {
  if {![regexp -indices {module\s+trim_decoder\s*\(([^)]*)\)\s*;} $text whole list]} {
    error "$path: no module trim_decoder header"
  }
  set ports [regexp -all -inline {[^\s,]+} [string range $text {*}$list]]
  return [list $whole $ports]
}

# write_verilog puts single-bit ports ahead of buses, which would reorder the
# subcircuit's ports, so the header takes the port order of the synthesised netlist
set synthesised [lindex [header [read_file $::env(FLOW_RESULTS)/1_2_yosys.v] 1_2_yosys.v] 1]
set text [read_file $netlist]
lassign [header $text $netlist] whole routed
set ordered [concat $synthesised VDD VSS]
if {[lsort $routed] ne [lsort $ordered]} {
  error "$netlist: ports $routed differ from the synthesised $synthesised with VDD and VSS"
}
set channel [open $netlist w]
puts -nonewline $channel [string replace $text {*}$whole "module trim_decoder ([join $ordered {, }]);"]
close $channel
