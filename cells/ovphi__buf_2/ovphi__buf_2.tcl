source tech/template.tcl
source tech/draw.tcl

set sites 7
ovphi::begin ovphi__buf_2 $sites
ovphi::frame

# DEVICES
# Each zone holds one strip: middle, A gate, supply, output finger, X drain,
# output finger, supply.
set a_x [ovphi::track li1 1]
set n_width 0.75
set pair [ovphi::draw::cmos $a_x $n_width $ovphi::pmos_width 3]
lassign [dict get $pair n contacts] n_middle n_supply n_output n_far
lassign [dict get $pair p contacts] p_middle p_supply p_output p_far
lassign [dict get $pair n gates] input_gate left_gate right_gate
set n_bottom $ovphi::edge(ndiff_bottom)
set p_bottom $ovphi::edge(pdiff_bottom)

# GATES
foreach gate [list $input_gate $left_gate $right_gate] {
    ovphi::draw::cmos_gate $gate $ovphi::pmos_width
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
ovphi::draw::output $n_middle $p_middle [lindex $n_middle 0]

# OUTPUT
set x_strip [ovphi::draw::output $n_output $p_output [ovphi::track li1 4]]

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
