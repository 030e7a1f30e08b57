# VPHI port at the top of its trunk, then the signal ports
set die_top [expr {[ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]}]
place_pin -pin_name $flow(vphi_pin) -layer $flow(trunk_layer) -location [list $block(trunk_x) $die_top] \
    -pin_size [list $block(trunk_width) $block(trunk_width)] -force_to_die_boundary
place_pins -hor_layers met3 -ver_layers met2

global_placement -density $block(density)
detailed_placement
filler_placement $flow(fill)
check_placement -verbose
