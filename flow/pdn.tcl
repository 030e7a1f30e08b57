add_global_connection -net $flow(power) -pin_pattern "^$flow(power)\$" -power
add_global_connection -net $flow(ground) -pin_pattern "^$flow(ground)\$" -ground
global_connect

set_voltage_domain -name CORE -power $flow(power) -ground $flow(ground)
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $ovphi::rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $block(strap_width) -pitch $block(strap_pitch) \
    -offset $block(strap_offset) -spacing $block(strap_spacing) -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
