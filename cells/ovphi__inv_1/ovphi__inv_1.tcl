source tech/template.tcl

set sites 3
set width [ovphi::begin ovphi__inv_1 $sites]
ovphi::frame

# COLUMNS
# The drain sits left of the Y track, because a contact on the track would
# bring the diffusion within 0.1 um of the right edge.
lassign [ovphi::pin_point 1 5 $sites] a_x a_y
lassign [ovphi::pin_point 2 5 $sites] y_x y_y
set length 0.5
set reach [expr {0.085 + 0.055}]
set gate [expr {$a_x - $length / 2.0}]
set source_x [expr {$gate - $reach}]
set drain_x [expr {$gate + $length + $reach}]
set diff_left [expr {$source_x - 0.085 - 0.06}]
set diff_right [expr {$drain_x + 0.085 + 0.06}]

# PMOS
set p_bottom $ovphi::edge(pdiff_bottom)
set p_top [expr {$p_bottom + 1.5}]
set p_middle [expr {($p_bottom + $p_top) / 2.0}]
ovphi::rect mvpdiff $diff_left $p_bottom $diff_right $p_top
foreach x [list $source_x $drain_x] {
    ovphi::contact_column mvpdc $x $p_middle 3
}

# NMOS
set n_bottom $ovphi::edge(ndiff_bottom)
set n_top [expr {$n_bottom + 0.75}]
set n_middle [expr {($n_bottom + $n_top) / 2.0}]
ovphi::rect mvndiff $diff_left $n_bottom $diff_right $n_top
foreach x [list $source_x $drain_x] {
    ovphi::contact_column mvndc $x $n_middle 2
}

# GATE
set cap $ovphi::rule(poly_endcap)
ovphi::rect poly $gate [expr {$n_bottom - $cap}] [expr {$gate + $length}] [expr {$p_top + $cap}]
# The poly contact drops below the pin row where it would come within 0.235 um
# of the p-diffusion.
set poly_y [expr {min($a_y, $p_bottom - 0.235 - 0.085)}]
ovphi::contact polycont $a_x $poly_y
set a_pad [list [expr {$a_x - 0.085}] [expr {$poly_y - 0.165}] [expr {$a_x + 0.085}] [expr {$poly_y + 0.165}]]
ovphi::rect li1 {*}$a_pad

# OUTPUT
# The strip stops at the top contact, 0.17 um short of the VPWR rail.
set y_bottom [expr {$n_middle - 0.17 - 0.085 - 0.08}]
set y_top [expr {$p_middle + 0.34 + 0.085 + 0.08}]
set y_strip [list [expr {$drain_x - 0.085}] $y_bottom [expr {$y_x + 0.085}] $y_top]
ovphi::rect li1 {*}$y_strip

# SUPPLIES
ovphi::rect li1 [expr {$source_x - 0.085}] 0 [expr {$source_x + 0.085}] [expr {$n_top - 0.04}]
ovphi::rect li1 [expr {$source_x - 0.085}] [expr {$p_bottom + 0.04}] [expr {$source_x + 0.085}] $ovphi::site_height

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin Y li1 {*}$y_strip output signal
ovphi::rails_pins

ovphi::finish ovphi__inv_1
