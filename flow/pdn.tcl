# Power grid of chop_ctrl: the platform's grid (Metal1 rails under the rows, TopMetal1 and
# TopMetal2 straps, Metal1 to TopMetal1 via stacks) without its core ring. The ring needs a 17.5 um
# margin round the core that holds no cells and no fill, and on a core of about 60 um that margin
# would be most of the die, whose global Activ and Metal1 to Metal5 densities the KLayout deck
# takes over the whole layout (35 % at least). The straps reach the die edge and are the block's
# power pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
# the rails of the rows, as the platform's
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
# one VDD and one VSS strap a layer over the 60.48 um core, 30.24 um apart: the platform's 2.2 um
# width; two pairs would leave gaps narrower than a TopMetal fill shape and its 4.9 um clearance,
# and TopMetal1 and TopMetal2 need 25 % density of their own
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {60.48} -offset {15.12} \
  -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {60.48} -offset {15.12} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
