source tech/template.tcl

set sites 3
set width [ovphi::begin ovphi__tie_1 $sites]
ovphi::frame

proc pad {x y} {
    return [list [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]]
}

# COLUMNS
lassign [ovphi::pin_point 1 3 $sites] hi_x hi_y
lassign [ovphi::pin_point 1 5 $sites] lo_x lo_y
set length 0.5
set reach [expr {0.085 + 0.055}]
set gate [expr {$hi_x - $length / 2.0}]
set left_x [expr {$gate - $reach}]
set right_x [expr {$gate + $length + $reach}]
set diff_left [expr {$left_x - 0.085 - 0.06}]
set diff_right [expr {$right_x + 0.085 + 0.06}]
set cap $ovphi::rule(poly_endcap)

# PMOS
set p_bottom $ovphi::edge(pdiff_bottom)
set p_top [expr {$p_bottom + 0.75}]
set p_middle [expr {($p_bottom + $p_top) / 2.0}]
ovphi::rect mvpdiff $diff_left $p_bottom $diff_right $p_top
foreach x [list $left_x $right_x] {
    ovphi::contact_column mvpdc $x $p_middle 2
}

# NMOS
set n_bottom $ovphi::edge(ndiff_bottom)
set n_top [expr {$n_bottom + 0.42}]
set n_middle [expr {($n_bottom + $n_top) / 2.0}]
ovphi::rect mvndiff $diff_left $n_bottom $diff_right $n_top
foreach x [list $left_x $right_x] {
    ovphi::contact mvndc $x $n_middle
}

# GATES
# Both gate contacts sit between the zones, the pMOS one 0.235 um below the
# pMOS zone and the nMOS one 0.19 um above its diffusion.  The nMOS is placed
# at the bottom of its zone to make room for the pair.
set n_poly_y [expr {max($hi_y, $n_top + 0.19 + 0.085)}]
set p_poly_y [expr {min($lo_y, $p_bottom - 0.235 - 0.085)}]
ovphi::rect poly $gate [expr {$n_bottom - $cap}] [expr {$gate + $length}] [expr {$n_poly_y + 0.165}]
ovphi::rect poly $gate [expr {$p_poly_y - 0.165}] [expr {$gate + $length}] [expr {$p_top + $cap}]
ovphi::contact polycont $hi_x $n_poly_y
ovphi::contact polycont $lo_x $p_poly_y

# HI
# The pMOS drain is on the left, so that HI and LO never cross on li1.
set hi_pad [pad $hi_x $n_poly_y]
ovphi::rect li1 {*}$hi_pad
set hi_link_bottom [expr {[lindex $hi_pad 3] - 0.17}]
ovphi::rect li1 [expr {$left_x - 0.085}] $hi_link_bottom [lindex $hi_pad 2] [lindex $hi_pad 3]
ovphi::rect li1 [expr {$left_x - 0.085}] $hi_link_bottom [expr {$left_x + 0.085}] [expr {$p_middle + 0.17 + 0.085 + 0.08}]

# LO
set lo_pad [pad $lo_x $p_poly_y]
ovphi::rect li1 {*}$lo_pad
ovphi::rect li1 [lindex $lo_pad 0] [lindex $lo_pad 1] [expr {$right_x + 0.085}] [lindex $lo_pad 3]
ovphi::rect li1 [expr {$right_x - 0.085}] [expr {$n_middle - 0.165}] [expr {$right_x + 0.085}] [lindex $lo_pad 3]

# SUPPLIES
ovphi::rect li1 [expr {$left_x - 0.085}] 0 [expr {$left_x + 0.085}] [expr {$n_middle + 0.165}]
ovphi::rect li1 [expr {$right_x - 0.085}] [expr {$p_middle - 0.17 - 0.165}] [expr {$right_x + 0.085}] $ovphi::site_height

# PINS
ovphi::pin HI li1 {*}$hi_pad output signal
ovphi::pin LO li1 {*}$lo_pad output signal
ovphi::rails_pins

ovphi::finish ovphi__tie_1
