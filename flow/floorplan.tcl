read_lef $flow(tech_lef)
read_lef $flow(site_lef)
foreach lef $flow(cell_lef) {
    read_lef $lef
}
read_verilog $block(netlist)
link_design $block(name)

# CORE in whole sites and rows
set core_x0 $block(margin_x)
set core_y0 $block(margin_y)
set core_x1 [expr {$core_x0 + $block(sites) * $ovphi::site_width}]
set core_y1 [expr {$core_y0 + $block(rows) * $ovphi::site_height}]
set die_x1 [expr {$core_x1 + $block(margin_x)}]
set die_y1 [expr {$core_y1 + $block(margin_y)}]
initialize_floorplan -site $flow(site) \
    -die_area [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# TRACKS of the template, from the die origin
foreach {layer track} $ovphi::tracks {
    lassign $track pitch offset
    make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}
