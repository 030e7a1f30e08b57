source tech/template.tcl
source tech/draw.tcl

set width [ovphi::begin ovphi__tap_1 2 "CORE WELLTAP"]
set middle [expr {$width / 2.0}]
set half [expr {$ovphi::rule(licon) / 2.0}]
set li_reach [expr {$half + $ovphi::rule(li_licon)}]
ovphi::frame 1

# N-TAP to VPWR
# The n-well overlaps an MV n-tap by 0.33 um, which sets its x extent.
set inset $ovphi::rule(nwell_pdiff_mv)
set bottom $ovphi::edge(ntap_bottom)
set top $ovphi::edge(ntap_top)
set contact [expr {($bottom + $top) / 2.0}]
ovphi::rect mvnsubdiff $inset $bottom [expr {$width - $inset}] $top
ovphi::draw::square mvnsc $middle $contact
ovphi::draw::paint li1 [expr {$middle - $half}] [expr {$contact - $li_reach}] [expr {$middle + $half}] $ovphi::edge(vpwr_top)

# P-TAP to VGND, 0.37 um from n-diffusion in the cells beside
set inset 0.22
set bottom $ovphi::edge(ptap_bottom)
set top $ovphi::edge(ptap_top)
ovphi::rect mvpsubdiff $inset $bottom [expr {$width - $inset}] $top
ovphi::draw::paint mvpsc [expr {$middle - $half}] $bottom [expr {$middle + $half}] $top
ovphi::draw::paint li1 [expr {$middle - $li_reach}] $bottom [expr {$middle + $li_reach}] $top

ovphi::rails_pins
ovphi::finish ovphi__tap_1
