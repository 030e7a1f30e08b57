namespace eval ovphi::adcl {}

# ADCL gates from named sizes (um):
#   sites      cell width in sites
#   pullup     width of each pull-up pMOS
#   pulldown   width of each pull-down nMOS (both series devices of a NAND)
#   d1         D1 width          d2         D2 width
#   c0_length  gate length of both halves of C0
#   c0_nmos    C0 nMOS half width (default: the nMOS zone)
#   c0_pmos    C0 pMOS half width (default: the pMOS zone)
#
# Both rows run VPHI, diode, inner node, then the logic from the strap, and
# the logic gates of one input share a poly column.  The logic sits at the
# bottom of each zone, which leaves the nMOS zone above it and the gap between
# the zones for the gate contacts.  C0 is one poly column over an nMOS half to
# VGND and a pMOS half to VPWR, right of the logic.

proc ovphi::adcl::sizes {cell sizes} {
    set zone_n [expr {$ovphi::edge(ndiff_top) - $ovphi::edge(ndiff_bottom)}]
    set names {sites pullup pulldown d1 d2 c0_length c0_nmos c0_pmos}
    set size [dict merge [dict create c0_nmos $zone_n c0_pmos $ovphi::pmos_width] $sizes]
    foreach name $names {
        if {![dict exists $size $name]} {
            error "adcl: $cell has no size $name"
        }
    }
    foreach name [dict keys $size] {
        if {$name ni $names} {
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
    return $size
}

# Checked sizes, with the cell begun and its frame drawn
proc ovphi::adcl::start {cell sizes} {
    set size [sizes $cell $sizes]
    ovphi::begin $cell [dict get $size sites]
    ovphi::frame
    return $size
}

# C0 right of the strips whose right ends are given; returns the li1 pad of its
# poly contact in the gap
proc ovphi::adcl::c0 {cell size rights} {
    set width $ovphi::width
    set clip [ovphi::draw::rail_clip]
    set n_bottom $ovphi::edge(ndiff_bottom)
    set n_top $ovphi::edge(ndiff_top)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set p_top $ovphi::edge(pdiff_top)
    set left [expr {[tcl::mathfunc::max {*}$rights] + $ovphi::rule(diff_space_mv)}]
    set length [dict get $size c0_length]
    set c0n [ovphi::draw::strip nmos $left $n_bottom 1 [list [list [dict get $size c0_nmos] $length]] $clip]
    set c0p [ovphi::draw::strip pmos $left $p_top -1 [list [list [dict get $size c0_pmos] $length]] $clip]
    set right [dict get $c0n right]
    set edge_space [expr {$ovphi::rule(diff_space_mv) / 2.0}]
    if {$right > $width - $edge_space + 1e-6} {
        set need [expr {int(ceil(($right + $edge_space) / $ovphi::site_width - 1e-6))}]
        error "adcl: C0 of $cell ends at [format %.3f $right] um; it needs $need sites"
    }
    lassign [lindex [dict get $c0n gates] 0] gate_left gate_right
    ovphi::draw::gate $gate_left $gate_right [ovphi::draw::cap $n_bottom 1] [ovphi::draw::cap $p_top -1]
    foreach contact [dict get $c0n contacts] {
        ovphi::draw::to_rail $contact VGND
    }
    foreach contact [dict get $c0p contacts] {
        ovphi::draw::to_rail $contact VPWR
    }
    # The contact sits in the gap, as high as the p-diffusion allows.
    set gap_y [ovphi::draw::below_pdiff $p_bottom]
    set y [expr {max([ovphi::draw::above_ndiff $n_top], $gap_y - 0.03)}]
    set x [expr {$gate_left + $ovphi::rule(poly_licon_x) + $ovphi::rule(licon) / 2.0}]
    return [ovphi::draw::poly_contact $x $y x]
}

# D2 contacted above the nMOS logic and D1 in the gap, each joined by li1 to
# its drain, the inner node
proc ovphi::adcl::diodes {size d2_gate d1_gate n_inner p_inner logic_top} {
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set n_bottom $ovphi::edge(ndiff_bottom)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set gap_y [ovphi::draw::below_pdiff $p_bottom]
    set d2_y [ovphi::draw::above_ndiff $logic_top]
    set d2_pad [ovphi::draw::poly_contact [ovphi::draw::middle $d2_gate] $d2_y]
    set d1_pad [ovphi::draw::poly_contact [ovphi::draw::middle $d1_gate] $gap_y]
    ovphi::draw::gate {*}[lrange $d2_gate 0 1] [ovphi::draw::cap $n_bottom 1] $d2_y
    ovphi::draw::gate {*}[lrange $d1_gate 0 1] $gap_y [ovphi::draw::cap [expr {$p_bottom + [dict get $size d1]}] -1]

    set top [lindex [ovphi::draw::contact_li $n_inner] 3]
    set x [lindex $n_inner 0]
    ovphi::draw::paint li1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $d2_pad 3]
    ovphi::draw::paint li1 [lindex $d2_pad 0] [lindex $d2_pad 1] [expr {$x + $half}] [lindex $d2_pad 3]
    set bottom [lindex [ovphi::draw::contact_li $p_inner] 1]
    set x [lindex $p_inner 0]
    ovphi::draw::paint li1 [expr {$x - $half}] [lindex $d1_pad 1] [expr {$x + $half}] $bottom
    ovphi::draw::paint li1 [lindex $d1_pad 0] [lindex $d1_pad 1] [expr {$x + $half}] [lindex $d1_pad 3]
}

# A logic gate column: each gate with its end caps, narrowed between the caps
# to a link centred on x, to keep its coupling to Y and the inner nodes small
proc ovphi::adcl::input_column {n_gate p_gate size x} {
    set n_bottom $ovphi::edge(ndiff_bottom)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set n_cap_top [ovphi::draw::cap [expr {$n_bottom + [dict get $size pulldown]}] -1]
    set p_cap_bottom [ovphi::draw::cap $p_bottom 1]
    ovphi::draw::gate {*}[lrange $n_gate 0 1] [ovphi::draw::cap $n_bottom 1] $n_cap_top
    ovphi::draw::gate {*}[lrange $p_gate 0 1] $p_cap_bottom [ovphi::draw::cap [expr {$p_bottom + [dict get $size pullup]}] -1]
    ovphi::draw::gate_link $x $n_cap_top $p_cap_bottom
}

# Both VPHI contacts face the strap, so one short met1 pad joins them to it.
proc ovphi::adcl::vphi {n_vphi p_vphi} {
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set low [lindex [ovphi::draw::contact_li $n_vphi] 1]
    set high [lindex [ovphi::draw::contact_li $p_vphi] 3]
    set column [ovphi::draw::bounds \
        [list [expr {[lindex $n_vphi 0] - $half}] $low [expr {[lindex $n_vphi 0] + $half}] $high] \
        [list [expr {[lindex $p_vphi 0] - $half}] $low [expr {[lindex $p_vphi 0] + $half}] $high]]
    ovphi::draw::paint li1 {*}$column
    set via_x [expr {[lindex $column 2] - $half}]
    ovphi::draw::vphi_access $via_x [expr {($ovphi::edge(ndiff_top) + $ovphi::edge(pdiff_bottom)) / 2.0}]
}

# INVERTER
# Rows: VPHI, diode, inner node, logic gate, Y.  The A gate is centred on li1
# track 3 and the Y contacts sit on track 4, a little further from the gate
# than the rules ask, which halves the gate's coupling to Y in a load.
proc ovphi::adcl::inverter {cell sizes} {
    set size [start $cell $sizes]
    set sites [dict get $size sites]
    set length $ovphi::rule(gate_length)
    set n_bottom $ovphi::edge(ndiff_bottom)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set clip [ovphi::draw::rail_clip]

    # LOGIC
    set a_x [ovphi::track li1 3]
    set y_x [ovphi::track li1 4]
    set n_gates [list [list [dict get $size d2] $length] [list [dict get $size pulldown] $length]]
    set p_gates [list [list [dict get $size d1] $length] [list [dict get $size pullup] $length]]
    set n [ovphi::draw::strip nmos [ovphi::draw::strip_left $a_x $n_gates 1] $n_bottom 1 $n_gates $clip $y_x]
    set p [ovphi::draw::strip pmos [ovphi::draw::strip_left $a_x $p_gates 1] $p_bottom 1 $p_gates $clip $y_x]
    lassign [dict get $n contacts] n_vphi n_inner n_y
    lassign [dict get $p contacts] p_vphi p_inner p_y
    lassign [dict get $n gates] d2_gate mn_gate
    lassign [dict get $p gates] d1_gate mp_gate
    if {[lindex $n_y 0] != [lindex $p_y 0]} {
        error "adcl: $cell has its Y contacts at two x"
    }

    set c0_pad [c0 $cell $size [list [dict get $n right] [dict get $p right]]]
    set logic_top [expr {$n_bottom + max([dict get $size d2], [dict get $size pulldown])}]
    diodes $size $d2_gate $d1_gate $n_inner $p_inner $logic_top
    input_column $mn_gate $mp_gate $size $a_x

    # A
    # The pad spans two met1 tracks in the gap and no more, because each
    # micron beside the Y column and the inner nodes of a load couples their
    # swing into the held level of its driver.
    set gap_y [ovphi::draw::below_pdiff $p_bottom]
    set a_y [expr {([ovphi::track met1 5] + [ovphi::track met1 6]) / 2.0}]
    set a_poly [ovphi::draw::poly_contact $a_x [expr {min($a_y, $gap_y)}]]
    set a_pad [ovphi::draw::bounds $a_poly [ovphi::draw::pin_pad 3 5 $sites]]
    ovphi::draw::paint li1 {*}$a_pad

    # Y
    set y_column [ovphi::draw::output $n_y $p_y $y_x]
    ovphi::draw::paint li1 [lindex $y_column 0] [lindex $c0_pad 1] [lindex $c0_pad 2] [lindex $c0_pad 3]

    vphi $n_vphi $p_vphi

    # PINS in the order of the schematic
    ovphi::pin A li1 {*}$a_pad input signal
    ovphi::vphi_pin
    ovphi::pin Y li1 {*}$y_column output signal
    ovphi::rails_pins

    ovphi::finish $cell
}

# NAND2
# nMOS row: VPHI, D2, inner node, MN_B, bare series node, MN_A, Y.
# pMOS row: VPHI, D1, inner node, MP_B, Y, MP_A, inner node.
# B is centred on li1 track 3 and A one contact pitch right of it.  The nMOS Y
# contact sits on track 6, the Y pin's column, and the pMOS Y contact between
# the two pull-ups joins it through the gap, where C0 takes Y too.  The two
# pull-up sources meet over the top of the pMOS row, below the VPWR rail.
proc ovphi::adcl::nand2 {cell sizes} {
    set size [start $cell $sizes]
    set sites [dict get $size sites]
    set length $ovphi::rule(gate_length)
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set n_bottom $ovphi::edge(ndiff_bottom)
    set p_bottom $ovphi::edge(pdiff_bottom)
    set clip [ovphi::draw::rail_clip]

    # The link over the pMOS row keeps li_space from the VPWR rail, and every
    # pMOS contact keeps li_space from the link.
    set link_top [expr {$ovphi::edge(vpwr_bottom) - $ovphi::rule(li_space)}]
    set link_bottom [expr {$link_top - $ovphi::rule(li_width)}]
    set p_clip [list [lindex $clip 0] [expr {$link_bottom - $ovphi::rule(li_space) - $ovphi::rule(li_licon)}]]

    # LOGIC
    set b_x [ovphi::track li1 3]
    set a_track 5
    set y_track 6
    set a_x [ovphi::track li1 $a_track]
    set y_x [ovphi::track li1 $y_track]
    set pulldown [list [dict get $size pulldown] $length]
    set pullup [list [dict get $size pullup] $length]
    set n_gates [list [list [dict get $size d2] $length] $pulldown $pulldown]
    set p_gates [list [list [dict get $size d1] $length] $pullup $pullup]
    set n [ovphi::draw::strip nmos [ovphi::draw::strip_left $b_x $n_gates 1] $n_bottom 1 $n_gates $clip $y_x 2]
    set p [ovphi::draw::strip pmos [ovphi::draw::strip_left $b_x $p_gates 1] $p_bottom 1 $p_gates $p_clip]
    lassign [dict get $n contacts] n_vphi n_inner _ n_y
    lassign [dict get $p contacts] p_vphi p_inner p_y p_inner_end
    lassign [dict get $n gates] d2_gate mnb_gate mna_gate
    lassign [dict get $p gates] d1_gate mpb_gate mpa_gate
    if {abs([lindex $mna_gate 0] - [lindex $mpa_gate 0]) > 1e-6} {
        error "adcl: $cell has its A gates at two x"
    }
    set pad_half [expr {$ovphi::rule(licon) / 2.0 + $ovphi::rule(poly_licon_x)}]
    if {[lindex $mna_gate 0] >= $a_x + $pad_half || [lindex $mna_gate 1] <= $a_x - $pad_half} {
        error "adcl: $cell has its A gate too far from track $a_track for its link"
    }

    set c0_pad [c0 $cell $size [list [dict get $n right] [dict get $p right]]]
    set logic_top [expr {$n_bottom + max([dict get $size d2], [dict get $size pulldown])}]
    diodes $size $d2_gate $d1_gate $n_inner $p_inner $logic_top
    input_column $mnb_gate $mpb_gate $size $b_x
    input_column $mna_gate $mpa_gate $size $a_x

    # PULL-UP SOURCES
    set left [lindex [ovphi::draw::contact_li $p_inner $link_top] 0]
    set right [lindex [ovphi::draw::contact_li $p_inner_end $link_top] 2]
    ovphi::draw::paint li1 $left $link_bottom $right $link_top

    # B
    # As the inverter's A: a pad over two met1 tracks in the gap.
    set gap_y [ovphi::draw::below_pdiff $p_bottom]
    set b_y [expr {([ovphi::track met1 5] + [ovphi::track met1 6]) / 2.0}]
    set b_poly [ovphi::draw::poly_contact $b_x [expr {min($b_y, $gap_y)}]]
    set b_pad [ovphi::draw::bounds $b_poly [ovphi::draw::pin_pad 3 5 $sites]]
    ovphi::draw::paint li1 {*}$b_pad

    # A
    # The gap holds Y's jog here, so A's pad spans met1 tracks 4 and 5 in the
    # nMOS zone above the logic.
    set a_y [expr {([ovphi::track met1 4] + [ovphi::track met1 5]) / 2.0}]
    set a_poly [ovphi::draw::poly_contact $a_x [expr {max($a_y, [ovphi::draw::above_ndiff $logic_top])}]]
    set a_pad [ovphi::draw::bounds $a_poly [ovphi::draw::pin_pad $a_track 4 $sites]]
    ovphi::draw::paint li1 {*}$a_pad

    # Y
    # The pin is the column on track 6 from the nMOS contact up to the jog; the
    # jog runs in C0's contact band from the pMOS contact to C0.
    set n_li [ovphi::draw::contact_li $n_y]
    set p_li [ovphi::draw::contact_li $p_y]
    set jog [list [lindex $p_li 0] [lindex $c0_pad 1] [lindex $c0_pad 2] [lindex $c0_pad 3]]
    ovphi::draw::paint li1 {*}$jog
    ovphi::draw::paint li1 [lindex $p_li 0] [lindex $jog 1] [lindex $p_li 2] [lindex $p_li 1]
    set y_column [list [expr {$y_x - $half}] [lindex $n_li 1] [expr {$y_x + $half}] [lindex $jog 3]]
    ovphi::draw::paint li1 {*}$y_column

    vphi $n_vphi $p_vphi

    # PINS in the order of the schematic
    ovphi::pin A li1 {*}$a_pad input signal
    ovphi::pin B li1 {*}$b_pad input signal
    ovphi::vphi_pin
    ovphi::pin Y li1 {*}$y_column output signal
    ovphi::rails_pins

    ovphi::finish $cell
}
