# supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# the platform's grid has rings and a 75.6 um strap pitch that a block of some
# 40 um cannot hold, so the rows are tied by TopMetal1 straps that are also the pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {15.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
