source tech/template.tcl
source tech/draw.tcl

set sites 7
ovphi::begin ovphi__buf_2 $sites
ovphi::frame

# DEVICES
# Each zone holds one strip: middle, A gate, supply, output finger, X drain,
# output finger, supply.
set a_x [ovphi::track li1 1]
set left [ovphi::draw::strip_left $a_x]
set n_bottom $ovphi::edge(ndiff_bottom)
set p_bottom $ovphi::edge(pdiff_bottom)
set n_width 0.75
set p_width $ovphi::pmos_width
set length $ovphi::rule(gate_length)
set clip [ovphi::draw::rail_clip]
set n [ovphi::draw::strip nmos $left $n_bottom 1 [lrepeat 3 [list $n_width $length]] $clip]
set p [ovphi::draw::strip pmos $left $p_bottom 1 [lrepeat 3 [list $p_width $length]] $clip]
lassign [dict get $n contacts] n_middle n_supply n_output n_far
lassign [dict get $p contacts] p_middle p_supply p_output p_far
lassign [dict get $n gates] input_gate left_gate right_gate

# GATES
set bottom [ovphi::draw::cap $n_bottom 1]
set top [ovphi::draw::cap [expr {$p_bottom + $p_width}] -1]
foreach gate [list $input_gate $left_gate $right_gate] {
    ovphi::draw::gate [lindex $gate 0] [lindex $gate 1] $bottom $top
}

# INPUT
# The A contact sits low in the gap, leaving room above it for the middle
# strip, and its pad runs down over the input gate to the next met1 track.
set a_poly [ovphi::draw::poly_contact $a_x [ovphi::draw::above_ndiff [expr {$n_bottom + $n_width}]]]
set a_pad [ovphi::draw::bounds $a_poly [ovphi::draw::pin_pad 1 3 $sites]]
ovphi::draw::paint li1 {*}$a_pad

# MIDDLE
set space $ovphi::rule(li_space)
set strip_bottom [expr {[lindex $a_pad 3] + $space}]
set strip_top [expr {$strip_bottom + $ovphi::rule(li_width)}]
set middle_gate_x [ovphi::draw::middle $left_gate]
set middle_poly_y [ovphi::draw::below_pdiff $p_bottom]
set pad_y [expr {$ovphi::rule(licon) / 2.0 + $ovphi::rule(poly_licon_y)}]
ovphi::draw::paint poly [lindex $left_gate 0] [expr {$middle_poly_y - $pad_y}] [lindex $right_gate 1] [expr {$middle_poly_y + $pad_y}]
set middle_pad [ovphi::draw::poly_contact $middle_gate_x $middle_poly_y]
set half [expr {$ovphi::rule(li_width) / 2.0}]
ovphi::draw::paint li1 [lindex $middle_pad 0] $strip_bottom [lindex $middle_pad 2] [lindex $middle_pad 3]
ovphi::draw::paint li1 [expr {[lindex $n_middle 0] - $half}] $strip_bottom [lindex $middle_pad 2] $strip_top
set low [lindex [ovphi::draw::contact_li $n_middle] 1]
set high [lindex [ovphi::draw::contact_li $p_middle] 3]
ovphi::draw::paint li1 [expr {[lindex $n_middle 0] - $half}] $low [expr {[lindex $n_middle 0] + $half}] $high

# OUTPUT
set x_x [ovphi::track li1 4]
set low [lindex [ovphi::draw::contact_li $n_output] 1]
set high [lindex [ovphi::draw::contact_li $p_output] 3]
set x_strip [list [expr {[lindex $n_output 0] - $half}] $low [expr {$x_x + $half}] $high]
ovphi::draw::paint li1 {*}$x_strip

# SUPPLIES
foreach contact [list $n_supply $n_far] {
    ovphi::draw::to_rail $contact VGND
}
foreach contact [list $p_supply $p_far] {
    ovphi::draw::to_rail $contact VPWR
}

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin X li1 {*}$x_strip output signal
ovphi::rails_pins

ovphi::finish ovphi__buf_2
