namespace eval ovphi::adcl {}

# An ADCL inverter from named sizes (um):
#   sites      cell width in sites
#   pullup     MP width          pulldown   MN width
#   d1         D1 width          d2         D2 width
#   c0_length  gate length of both halves of C0
#   c0_nmos    C0 nMOS half width (default: the nMOS zone)
#   c0_pmos    C0 pMOS half width (default: the pMOS zone)
proc ovphi::adcl::inverter {cell sizes} {
    set zone_n [expr {$ovphi::edge(ndiff_top) - $ovphi::edge(ndiff_bottom)}]
    set size [dict merge [dict create c0_nmos $zone_n c0_pmos $ovphi::pmos_width] $sizes]
    foreach name {sites pullup pulldown d1 d2 c0_length c0_nmos c0_pmos} {
        if {![dict exists $size $name]} {
            error "adcl: $cell has no size $name"
        }
    }
    foreach name [dict keys $size] {
        if {$name ni {sites pullup pulldown d1 d2 c0_length c0_nmos c0_pmos}} {
            error "adcl: $cell has an unknown size $name"
        }
    }
    dict with size {}
    if {$c0_nmos > $zone_n + 1e-9 || $d2 > $zone_n + 1e-9 || $pulldown > $zone_n + 1e-9} {
        error "adcl: $cell has an nMOS wider than the $zone_n um zone"
    }
    if {$c0_pmos > $ovphi::pmos_width + 1e-9 || $d1 > $ovphi::pmos_width + 1e-9 || $pullup > $ovphi::pmos_width + 1e-9} {
        error "adcl: $cell has a pMOS wider than the $ovphi::pmos_width um zone"
    }

    set width [ovphi::begin $cell $sites]
    ovphi::frame
    set length $ovphi::rule(gate_length)
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set n_bottom $ovphi::edge(ndiff_bottom)
    set n_top $ovphi::edge(ndiff_top)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set p_top $ovphi::edge(pdiff_top)
    set clip [ovphi::draw::rail_clip]

    # LOGIC
    # Both rows run VPHI, diode, inner node, logic gate, Y from the strap, and
    # the logic gates share one poly column centred on the A track.  The logic
    # sits at the bottom of each zone, which leaves the nMOS zone above it and
    # the gap between the zones for the gate contacts.
    # The Y contacts sit on the Y track, a little further from the logic gate
    # than the rules ask, which halves the gate's coupling to Y in a load.
    set a_x [ovphi::track li1 3]
    set y_x [ovphi::track li1 4]
    set n_gates [list [list $d2 $length] [list $pulldown $length]]
    set p_gates [list [list $d1 $length] [list $pullup $length]]
    set n [ovphi::draw::strip nmos [ovphi::draw::strip_left $a_x $n_gates 1] $n_bottom 1 $n_gates $clip $y_x]
    set p [ovphi::draw::strip pmos [ovphi::draw::strip_left $a_x $p_gates 1] $p_bottom 1 $p_gates $clip $y_x]
    lassign [dict get $n contacts] n_vphi pulldown_contact n_y
    lassign [dict get $p contacts] p_vphi pullup_contact p_y
    lassign [dict get $n gates] d2_gate mn_gate
    lassign [dict get $p gates] d1_gate mp_gate
    if {[lindex $n_y 0] != [lindex $p_y 0]} {
        error "adcl: $cell has its Y contacts at two x"
    }

    # C0
    # One poly column crosses the nMOS half to VGND and the pMOS half to VPWR,
    # each as tall as its zone, and takes Y through a contact in the gap.
    set c0_left [expr {max([dict get $n right], [dict get $p right]) + $ovphi::rule(diff_space_mv)}]
    set c0_gates [list [list $c0_nmos $c0_length]]
    set c0n [ovphi::draw::strip nmos $c0_left $n_bottom 1 $c0_gates $clip]
    set c0p [ovphi::draw::strip pmos $c0_left $p_top -1 [list [list $c0_pmos $c0_length]] $clip]
    set c0_right [dict get $c0n right]
    set edge_space [expr {$ovphi::rule(diff_space_mv) / 2.0}]
    if {$c0_right > $width - $edge_space + 1e-6} {
        set need [expr {int(ceil(($c0_right + $edge_space) / $ovphi::site_width - 1e-6))}]
        error "adcl: C0 of $cell ends at [format %.3f $c0_right] um; it needs $need sites"
    }
    lassign [lindex [dict get $c0n gates] 0] c0_gate_left c0_gate_right
    ovphi::draw::gate $c0_gate_left $c0_gate_right [ovphi::draw::cap $n_bottom 1] [ovphi::draw::cap $p_top -1]
    foreach contact [dict get $c0n contacts] {
        ovphi::draw::to_rail $contact VGND
    }
    foreach contact [dict get $c0p contacts] {
        ovphi::draw::to_rail $contact VPWR
    }

    # GATE CONTACTS
    # A, D1 and C0 take their contacts in the gap, as high as the p-diffusion
    # allows, and D2 above the nMOS logic.
    set gap_y [ovphi::draw::below_pdiff $p_bottom]
    set c0_y [expr {max([ovphi::draw::above_ndiff $n_top], $gap_y - 0.03)}]
    set c0_x [expr {$c0_gate_left + $ovphi::rule(poly_licon_x) + $ovphi::rule(licon) / 2.0}]
    set c0_pad [ovphi::draw::poly_contact $c0_x $c0_y x]

    set logic_top [expr {$n_bottom + max($d2, $pulldown)}]
    set d2_pad [ovphi::draw::poly_contact [ovphi::draw::middle $d2_gate] [ovphi::draw::above_ndiff $logic_top]]
    set d1_pad [ovphi::draw::poly_contact [ovphi::draw::middle $d1_gate] $gap_y]
    set a_y [expr {([ovphi::track met1 5] + [ovphi::track met1 6]) / 2.0}]
    set a_poly [ovphi::draw::poly_contact $a_x [expr {min($a_y, $gap_y)}]]
    set d2_y [ovphi::draw::above_ndiff $logic_top]
    ovphi::draw::gate {*}[lrange $d2_gate 0 1] [ovphi::draw::cap $n_bottom 1] $d2_y
    ovphi::draw::gate {*}[lrange $d1_gate 0 1] $gap_y [ovphi::draw::cap [expr {$p_bottom + $d1}] -1]
    # The A column narrows between the end caps, to keep its coupling to Y and
    # the inner nodes small.
    set n_cap_top [ovphi::draw::cap [expr {$n_bottom + $pulldown}] -1]
    set p_cap_bottom [ovphi::draw::cap $p_bottom 1]
    ovphi::draw::gate {*}[lrange $mn_gate 0 1] [ovphi::draw::cap $n_bottom 1] $n_cap_top
    ovphi::draw::gate {*}[lrange $mp_gate 0 1] $p_cap_bottom [ovphi::draw::cap [expr {$p_bottom + $pullup}] -1]
    ovphi::draw::gate_link $a_x $n_cap_top $p_cap_bottom

    # INNER NODES
    set top [lindex [ovphi::draw::contact_li $pulldown_contact] 3]
    set x [lindex $pulldown_contact 0]
    ovphi::draw::paint li1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $d2_pad 3]
    ovphi::draw::paint li1 [lindex $d2_pad 0] [lindex $d2_pad 1] [expr {$x + $half}] [lindex $d2_pad 3]
    set bottom [lindex [ovphi::draw::contact_li $pullup_contact] 1]
    set x [lindex $pullup_contact 0]
    ovphi::draw::paint li1 [expr {$x - $half}] [lindex $d1_pad 1] [expr {$x + $half}] $bottom
    ovphi::draw::paint li1 [lindex $d1_pad 0] [lindex $d1_pad 1] [expr {$x + $half}] [lindex $d1_pad 3]

    # A
    # The pad spans two met1 tracks in the gap and no more, because each
    # micron beside the Y column and the inner nodes of a load couples their
    # swing into the held level of its driver.
    set a_pad [ovphi::draw::bounds $a_poly [ovphi::draw::pin_pad 3 5 $sites]]
    ovphi::draw::paint li1 {*}$a_pad

    # Y
    set y_column [ovphi::draw::output $n_y $p_y $y_x]
    ovphi::draw::paint li1 [lindex $y_column 0] [lindex $c0_pad 1] [lindex $c0_pad 2] [lindex $c0_pad 3]

    # VPHI
    # Both VPHI contacts face the strap, so one short met1 pad joins them to it.
    set low [lindex [ovphi::draw::contact_li $n_vphi] 1]
    set high [lindex [ovphi::draw::contact_li $p_vphi] 3]
    set column [ovphi::draw::bounds \
        [list [expr {[lindex $n_vphi 0] - $half}] $low [expr {[lindex $n_vphi 0] + $half}] $high] \
        [list [expr {[lindex $p_vphi 0] - $half}] $low [expr {[lindex $p_vphi 0] + $half}] $high]]
    ovphi::draw::paint li1 {*}$column
    set via_x [expr {[lindex $column 2] - $half}]
    ovphi::draw::vphi_access $via_x [expr {($n_top + $p_bottom) / 2.0}]

    # PINS in the order of the schematic
    ovphi::pin A li1 {*}$a_pad input signal
    ovphi::vphi_pin
    ovphi::pin Y li1 {*}$y_column output signal
    ovphi::rails_pins

    ovphi::finish $cell
}
