source tech/template.tcl
source tech/draw.tcl

set sites 3
ovphi::begin ovphi__inv_1 $sites
ovphi::frame

# DEVICES
# The drain sits left of the Y track, because a contact on the track would
# bring the diffusion within 0.1 um of the right edge.
set a_x [ovphi::track li1 1]
set pair [ovphi::draw::cmos $a_x 0.75 $ovphi::pmos_width]
lassign [dict get $pair n contacts] n_source n_drain
lassign [dict get $pair p contacts] p_source p_drain

# GATE
ovphi::draw::cmos_gate [lindex [dict get $pair n gates] 0] $ovphi::pmos_width
set poly_pad [ovphi::draw::poly_contact $a_x [ovphi::draw::below_pdiff $ovphi::edge(pdiff_bottom)]]
set a_pad [ovphi::draw::bounds $poly_pad [ovphi::draw::pin_pad 1 5 $sites]]
ovphi::draw::paint li1 {*}$a_pad

# OUTPUT AND SUPPLIES
set y_strip [ovphi::draw::output $n_drain $p_drain [ovphi::track li1 2]]
ovphi::draw::to_rail $n_source VGND
ovphi::draw::to_rail $p_source VPWR

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin Y li1 {*}$y_strip output signal
ovphi::rails_pins

ovphi::finish ovphi__inv_1
