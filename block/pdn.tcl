# Power grid of the small blocks: Metal1 follow-pins tied by a core ring
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# the ring lies outside the rows, so no via lands on a cell's own Metal2
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal3}
add_pdn_ring -grid {grid} -layers {Metal2 Metal3} -widths {1.0} -spacings {0.6} -core_offsets {0.8}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
add_pdn_connect -grid {grid} -layers {Metal2 Metal3}
