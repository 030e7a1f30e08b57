source tech/template.tcl

set width [ovphi::begin ovphi__tap_1 2]
set middle [expr {$width / 2.0}]
ovphi::frame 1

# N-TAP to VPWR
# The n-well overlaps an MV n-tap by 0.33 um, which sets its x extent.
set inset $ovphi::rule(nwell_pdiff_mv)
set bottom $ovphi::edge(ntap_bottom)
set top $ovphi::edge(ntap_top)
set contact [expr {($bottom + $top) / 2.0}]
ovphi::rect mvnsubdiff $inset $bottom [expr {$width - $inset}] $top
ovphi::rect mvnsc [expr {$middle - 0.085}] [expr {$contact - 0.085}] [expr {$middle + 0.085}] [expr {$contact + 0.085}]
ovphi::rect li1 [expr {$middle - 0.085}] [expr {$contact - 0.165}] [expr {$middle + 0.085}] $ovphi::edge(vpwr_top)

# P-TAP to VGND, 0.37 um from n-diffusion in the cells beside
set inset 0.22
set bottom $ovphi::edge(ptap_bottom)
set top $ovphi::edge(ptap_top)
ovphi::rect mvpsubdiff $inset $bottom [expr {$width - $inset}] $top
ovphi::rect mvpsc [expr {$middle - 0.085}] $bottom [expr {$middle + 0.085}] $top
ovphi::rect li1 [expr {$middle - 0.165}] $bottom [expr {$middle + 0.165}] $top

ovphi::rails_pins
ovphi::finish ovphi__tap_1
