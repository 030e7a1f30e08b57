source tech/template.tcl
source tech/draw.tcl

set sites 3
ovphi::begin ovphi__inv_1 $sites
ovphi::frame

# DEVICES
# The drain sits left of the Y track, because a contact on the track would
# bring the diffusion within 0.1 um of the right edge.
set a_x [ovphi::track li1 1]
set left [ovphi::draw::strip_left $a_x]
set n_bottom $ovphi::edge(ndiff_bottom)
set p_bottom $ovphi::edge(pdiff_bottom)
set n_width 0.75
set p_width $ovphi::pmos_width
set clip [ovphi::draw::rail_clip]
set n [ovphi::draw::strip nmos $left $n_bottom 1 [list [list $n_width $ovphi::rule(gate_length)]] $clip]
set p [ovphi::draw::strip pmos $left $p_bottom 1 [list [list $p_width $ovphi::rule(gate_length)]] $clip]
lassign [dict get $n contacts] n_source n_drain
lassign [dict get $p contacts] p_source p_drain

# GATE
lassign [lindex [dict get $n gates] 0] gate_left gate_right
ovphi::draw::gate $gate_left $gate_right [ovphi::draw::cap $n_bottom 1] [ovphi::draw::cap [expr {$p_bottom + $p_width}] -1]
set poly_pad [ovphi::draw::poly_contact $a_x [ovphi::draw::below_pdiff $p_bottom]]
set a_pad [ovphi::draw::bounds $poly_pad [ovphi::draw::pin_pad 1 5 $sites]]
ovphi::draw::paint li1 {*}$a_pad

# OUTPUT
set y_x [ovphi::track li1 2]
set low [lindex [ovphi::draw::contact_li $n_drain] 1]
set high [lindex [ovphi::draw::contact_li $p_drain] 3]
set half [expr {$ovphi::rule(li_width) / 2.0}]
set y_strip [list [expr {[lindex $n_drain 0] - $half}] $low [expr {$y_x + $half}] $high]
ovphi::draw::paint li1 {*}$y_strip

# SUPPLIES
ovphi::draw::to_rail $n_source VGND
ovphi::draw::to_rail $p_source VPWR

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin Y li1 {*}$y_strip output signal
ovphi::rails_pins

ovphi::finish ovphi__inv_1
