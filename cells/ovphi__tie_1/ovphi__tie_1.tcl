source tech/template.tcl
source tech/draw.tcl

set sites 3
ovphi::begin ovphi__tie_1 $sites
ovphi::frame

# DEVICES
# The pMOS drain is on the left and the nMOS drain on the right, so that HI
# and LO never cross on li1.  The nMOS sits at the bottom of its zone to make
# room for the two gate contacts.
set gate_x [ovphi::track li1 1]
set n_bottom $ovphi::edge(ndiff_bottom)
set p_bottom $ovphi::edge(pdiff_bottom)
set n_width $ovphi::rule(device_width)
set p_width 0.75
set pair [ovphi::draw::cmos $gate_x $n_width $p_width]
lassign [dict get $pair n contacts] n_source n_drain
lassign [dict get $pair p contacts] p_drain p_source
lassign [lindex [dict get $pair n gates] 0] gate_left gate_right

# GATES
set half [expr {$ovphi::rule(li_width) / 2.0}]
set space $ovphi::rule(li_space)
set hi_pad [ovphi::draw::pin_pad 1 3 $sites]
set n_poly_y [expr {[lindex $hi_pad 1] + $ovphi::rule(licon) / 2.0 + $ovphi::rule(li_licon)}]
set n_poly_y [expr {max($n_poly_y, [ovphi::draw::above_ndiff [expr {$n_bottom + $n_width}]])}]
set power_bottom [lindex [ovphi::draw::to_rail $p_source VPWR] 1]
set li_pad [expr {$ovphi::rule(licon) / 2.0 + $ovphi::rule(li_licon)}]
set p_poly_y [expr {min([ovphi::draw::below_pdiff $p_bottom], $power_bottom - $space - $li_pad)}]
ovphi::draw::gate $gate_left $gate_right [ovphi::draw::cap $n_bottom 1] $n_poly_y
ovphi::draw::gate $gate_left $gate_right $p_poly_y [ovphi::draw::cap [expr {$p_bottom + $p_width}] -1]
set hi_poly [ovphi::draw::poly_contact $gate_x $n_poly_y]
set lo_poly [ovphi::draw::poly_contact $gate_x $p_poly_y]

# HI
# A bar left of the pad, clear of the VGND column below it, runs up to the
# pMOS drain.
set hi_pad [ovphi::draw::bounds $hi_pad $hi_poly]
ovphi::draw::paint li1 {*}$hi_pad
set ground_top [lindex [ovphi::draw::to_rail $n_source VGND] 3]
set bar_bottom [expr {max([lindex $hi_pad 1], $ground_top + $space)}]
set drain_x [lindex $p_drain 0]
ovphi::draw::paint li1 [expr {$drain_x - $half}] $bar_bottom [lindex $hi_pad 2] [expr {$bar_bottom + $ovphi::rule(li_width)}]
set drain_top [lindex [ovphi::draw::contact_li $p_drain] 3]
ovphi::draw::paint li1 [expr {$drain_x - $half}] $bar_bottom [expr {$drain_x + $half}] $drain_top

# LO
# The nMOS drain column reaches the LO track and rises to the pMOS gate
# contact, which sits low enough to clear the VPWR column above.
set lo_x [ovphi::track li1 2]
set lo_bottom [lindex [ovphi::draw::contact_li $n_drain] 1]
set lo_top [lindex $lo_poly 3]
set lo_column [list [expr {[lindex $n_drain 0] - $half}] $lo_bottom [expr {$lo_x + $half}] $lo_top]
ovphi::draw::paint li1 {*}$lo_column
ovphi::draw::paint li1 [lindex $lo_poly 0] [lindex $lo_poly 1] [lindex $lo_column 2] [lindex $lo_poly 3]

# PINS
ovphi::pin HI li1 {*}$hi_pad output signal
ovphi::pin LO li1 {*}$lo_column output signal
ovphi::rails_pins

ovphi::finish ovphi__tie_1
