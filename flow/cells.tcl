# LIBRARY ROLES
set flow(site) ovphi_site
set flow(tap) ovphi__tap_1
set flow(fill) {ovphi__fill_4 ovphi__fill_2 ovphi__fill_1}
set flow(tie) ovphi__tie_1
set flow(vphi_pin) VPHI
set flow(power) VPWR
set flow(ground) VGND

# VIEWS
set flow(tech_lef) $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set flow(site_lef) lef/ovphi_site.lef
set flow(cell_lef) [lsort [glob lef/ovphi__*.lef]]
set flow(layer_map) flow/sky130.map

# LAYERS
set flow(signal_layers) met1-met3
set flow(stripe_layer) met3
set flow(trunk_layer) met4
set flow(stripe_via) M2M3_PR
set flow(trunk_via) M3M4_PR
