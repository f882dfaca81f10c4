# Supply grid of the controller

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Cell rails and TopMetal1 stripes, which are also the pins. The stock grid's
# TopMetal rings and 75.6 um stripes don't fit a block of a few dozen cells.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {15.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
