source tech/template.tcl

set sites 5
set width [ovphi::begin ovphi__inv_1 $sites]
ovphi::frame

proc contact {layer x y} {
    ovphi::rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A 0.17 um contact column in a 0.75 um diffusion holds two contacts
proc contact_pair {layer x bottom top} {
    set middle [expr {($bottom + $top) / 2.0}]
    contact $layer $x [expr {$middle - 0.17}]
    contact $layer $x [expr {$middle + 0.17}]
}

# COLUMNS
# The pMOS is folded into two 0.75 um fingers around a shared drain.  A single
# 1.5 um finger fills the pMOS zone, so its poly end cap would come 0.02 um
# from the top edge and 0.04 um from the gate of a flipped cell above.
lassign [ovphi::pin_point 1 5 $sites] a_x a_y
lassign [ovphi::pin_point 2 5 $sites] drain_x y_y
set length 0.5
set reach [expr {0.085 + 0.055}]
set left_gate  [expr {$drain_x - $reach - $length}]
set right_gate [expr {$drain_x + $reach}]
set left_source  [expr {$left_gate - $reach}]
set right_source [expr {$right_gate + $length + $reach}]
set diff_left  [expr {$left_source - 0.085 - 0.06}]
set diff_right [expr {$right_source + 0.085 + 0.06}]

# PMOS
set p_bottom $ovphi::edge(pdiff_bottom)
set p_top [expr {$p_bottom + 0.75}]
ovphi::rect mvpdiff $diff_left $p_bottom $diff_right $p_top
foreach x [list $left_source $drain_x $right_source] {
    contact_pair mvpdc $x $p_bottom $p_top
}

# NMOS
set n_bottom $ovphi::edge(ndiff_bottom)
set n_top [expr {$n_bottom + 0.75}]
ovphi::rect mvndiff $diff_left $n_bottom [expr {$drain_x + 0.085 + 0.06}] $n_top
foreach x [list $left_source $drain_x] {
    contact_pair mvndc $x $n_bottom $n_top
}

# GATE
set cap 0.13
ovphi::rect poly $left_gate [expr {$n_bottom - $cap}] [expr {$left_gate + $length}] [expr {$p_top + $cap}]
ovphi::rect poly $right_gate [expr {$a_y - 0.165}] [expr {$right_gate + $length}] [expr {$p_top + $cap}]
ovphi::rect poly $left_gate [expr {$a_y - 0.165}] [expr {$right_gate + $length}] [expr {$a_y + 0.165}]
contact polycont $a_x $a_y
set a_pad [list [expr {$a_x - 0.085}] [expr {$a_y - 0.185}] [expr {$a_x + 0.085}] [expr {$a_y + 0.185}]]
ovphi::rect li1 {*}$a_pad

# OUTPUT
set y_strip [list [expr {$drain_x - 0.085}] [expr {$n_bottom + 0.04}] [expr {$drain_x + 0.085}] [expr {$p_top - 0.04}]]
ovphi::rect li1 {*}$y_strip

# SUPPLIES
ovphi::rect li1 [expr {$left_source - 0.085}] 0 [expr {$left_source + 0.085}] [expr {$n_top - 0.04}]
foreach x [list $left_source $right_source] {
    ovphi::rect li1 [expr {$x - 0.085}] [expr {$p_bottom + 0.04}] [expr {$x + 0.085}] $ovphi::site_height
}

# PINS
ovphi::pin A li1 {*}$a_pad input signal
ovphi::pin Y li1 {*}$y_strip output signal
ovphi::rails_pins

drc style drc(full)
select top cell
drc check
drc catchup
puts "DRC [drc listall why]"

ovphi::finish ovphi__inv_1
