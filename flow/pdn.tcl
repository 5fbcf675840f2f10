# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# GRID
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2}

# Rows' rails, joined by one upright Metal2 strap a net. The straps run from the south edge to
# the north edge, where the macro's VDDD and VSS reach them; there are no rings.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal2} -width {1.0} -spacing {17.28} -pitch {40.0} \
  -offset {2.4} -number_of_straps {1} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
