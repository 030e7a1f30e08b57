source tech/template.tcl

set sites 7
set width [ovphi::begin ovphi__buf_2 $sites]
ovphi::frame

# COLUMNS
# Each zone holds one diffusion strip, ordered middle, A gate, supply, output
# finger, X drain, output finger and supply.
set a_x [ovphi::track li1 1]
lassign [ovphi::pin_point 4 5 $sites] x_x x_y
set length 0.5
set reach [expr {0.085 + 0.055}]
set input_gate [expr {$a_x - $length / 2.0}]
set middle_x [expr {$input_gate - $reach}]
set supply_x [expr {$input_gate + $length + $reach}]
set left_gate [expr {$supply_x + $reach}]
set output_x [expr {$left_gate + $length + $reach}]
set right_gate [expr {$output_x + $reach}]
set far_supply_x [expr {$right_gate + $length + $reach}]
set diff_left [expr {$middle_x - 0.085 - 0.06}]
set diff_right [expr {$far_supply_x + 0.085 + 0.06}]
set columns [list $middle_x $supply_x $output_x $far_supply_x]

# PMOS
set p_bottom $ovphi::edge(pdiff_bottom)
set p_top [expr {$p_bottom + 1.5}]
set p_middle [expr {($p_bottom + $p_top) / 2.0}]
ovphi::rect mvpdiff $diff_left $p_bottom $diff_right $p_top
foreach x $columns {
    ovphi::contact_column mvpdc $x $p_middle 3
}

# NMOS
set n_bottom $ovphi::edge(ndiff_bottom)
set n_top [expr {$n_bottom + 0.75}]
set n_middle [expr {($n_bottom + $n_top) / 2.0}]
ovphi::rect mvndiff $diff_left $n_bottom $diff_right $n_top
foreach x $columns {
    ovphi::contact_column mvndc $x $n_middle 2
}

# GATES
set cap $ovphi::rule(poly_endcap)
foreach gate [list $input_gate $left_gate $right_gate] {
    ovphi::rect poly $gate [expr {$n_bottom - $cap}] [expr {$gate + $length}] [expr {$p_top + $cap}]
}

# INPUT
# The A contact sits low in the gap, 0.19 um above the n-diffusion, leaving
# room above it for the middle strip.
lassign [ovphi::pin_point 1 4 $sites] a_x a_y
set a_poly_y [expr {$n_top + 0.19 + 0.085}]
ovphi::contact polycont $a_x $a_poly_y
set a_pad [list [expr {$a_x - 0.085}] [expr {$a_poly_y - 0.165}] [expr {$a_x + 0.085}] [expr {$a_poly_y + 0.165}]]
ovphi::rect li1 {*}$a_pad

# MIDDLE
set strip_bottom [expr {[lindex $a_pad 3] + 0.17}]
set strip_top [expr {$strip_bottom + 0.17}]
set middle_gate_x [expr {$left_gate + $length / 2.0}]
set middle_poly_y [expr {$p_bottom - 0.235 - 0.085}]
ovphi::rect poly $left_gate [expr {$middle_poly_y - 0.165}] [expr {$right_gate + $length}] [expr {$middle_poly_y + 0.165}]
ovphi::contact polycont $middle_gate_x $middle_poly_y
ovphi::rect li1 [expr {$middle_gate_x - 0.085}] [expr {$middle_poly_y - 0.165}] [expr {$middle_gate_x + 0.085}] $strip_top
ovphi::rect li1 [expr {$middle_x - 0.085}] $strip_bottom [expr {$middle_gate_x + 0.085}] $strip_top
set column_bottom [expr {$n_middle - 0.17 - 0.085 - 0.08}]
set column_top [expr {$p_middle + 0.34 + 0.085 + 0.08}]
ovphi::rect li1 [expr {$middle_x - 0.085}] $column_bottom [expr {$middle_x + 0.085}] $column_top

# OUTPUT
set x_strip [list [expr {$output_x - 0.085}] $column_bottom [expr {$x_x + 0.085}] $column_top]
ovphi::rect li1 {*}$x_strip

# SUPPLIES
foreach x [list $supply_x $far_supply_x] {
    ovphi::rect li1 [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$n_top - 0.04}]
    ovphi::rect li1 [expr {$x - 0.085}] [expr {$p_bottom + 0.04}] [expr {$x + 0.085}] $ovphi::site_height
}

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin X li1 {*}$x_strip output signal
ovphi::rails_pins

ovphi::finish ovphi__buf_2
