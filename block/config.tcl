set block(name) ovphi_keyadd_sr
set block(netlist) block/ovphi_keyadd_sr.v

# FLOORPLAN in sites and rows, with a margin that keeps every track phase of the cells
set block(rows) 10
set block(sites) 90
set block(margin_x) 4.80
set block(margin_y) 4.07
set block(tap_distance) 14

# SUPPLY STRAPS on met4
set block(strap_width) 1.60
set block(strap_pitch) 20.00
set block(strap_offset) 4.00
set block(strap_spacing) 5.40

# VPHI NETWORK
set block(stripe_width) 0.48
set block(trunk_x) 22.56
set block(trunk_width) 1.20
set block(density) 0.65
