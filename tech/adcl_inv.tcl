namespace eval ovphi::adcl {
    variable gate_contact 0.055
    variable contact 0.17
    variable end 0.04        ;# diffusion past an end contact, with 0.06 along y
    variable inset 0.06      ;# contact to the top and bottom of its diffusion
    variable overhang 0.25
    variable poly_diff 0.075
    variable endcap 0.13
    variable polycont_pdiff 0.235
}

proc ovphi::adcl::paint {layer x0 y0 x1 y1} {
    ovphi::rect $layer [ovphi::on_grid $x0] [ovphi::on_grid $y0] [ovphi::on_grid $x1] [ovphi::on_grid $y1]
}

proc ovphi::adcl::square {layer x y} {
    paint $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A row of gates on one diffusion, every source and drain contacted.  Between
# gates of unequal width the diffusion steps down one overhang from the wider
# gate, and the narrower gate's end cap keeps the poly spacing from the step.
# Returns the gates as {left right width} and the contacts as {left right top}.
proc ovphi::adcl::strip {diff cut left bottom gates} {
    variable gate_contact
    variable contact
    variable end
    variable inset
    variable overhang
    variable poly_diff

    set placed {}
    set contacts {}
    set x $left
    set previous {}
    foreach gate $gates {
        lassign $gate width length
        if {$previous eq ""} {
            set start [expr {$x + $end + $contact + $gate_contact}]
            paint $diff $x $bottom $start [expr {$bottom + $width}]
            lappend contacts [list [expr {$x + $end}] [expr {$x + $end + $contact}] [expr {$bottom + $width - $inset}]]
        } else {
            lassign $previous _ last last_width
            set narrow [expr {min($width, $last_width)}]
            if {abs($width - $last_width) < 1e-6} {
                set start [expr {$last + 2 * $gate_contact + $contact}]
                paint $diff $last $bottom $start [expr {$bottom + $width}]
            } else {
                set start [expr {$last + $overhang + $poly_diff}]
                if {$last_width > $width} {
                    set step [expr {$last + $overhang}]
                } else {
                    set step [expr {$start - $overhang}]
                }
                paint $diff $last $bottom $start [expr {$bottom + $narrow}]
                if {$last_width > $width} {
                    paint $diff $last $bottom $step [expr {$bottom + $last_width}]
                } else {
                    paint $diff $step $bottom $start [expr {$bottom + $width}]
                }
            }
            set contact_left [expr {$last + $gate_contact}]
            lappend contacts [list $contact_left [expr {$contact_left + $contact}] [expr {$bottom + $narrow - $inset}]]
        }
        set right [expr {$start + $length}]
        paint $diff $start $bottom $right [expr {$bottom + $width}]
        set previous [list $start $right $width]
        lappend placed $previous
        set x $right
    }
    lassign $previous _ last last_width
    set contact_left [expr {$last + $gate_contact}]
    set diff_right [expr {$contact_left + $contact + $end}]
    paint $diff $last $bottom $diff_right [expr {$bottom + $last_width}]
    lappend contacts [list $contact_left [expr {$contact_left + $contact}] [expr {$bottom + $last_width - $inset}]]

    foreach item $contacts {
        lassign $item x0 x1 top
        paint $cut $x0 [expr {$bottom + $inset}] $x1 $top
    }
    return [list $placed $contacts $diff_right]
}

proc ovphi::adcl::middle {item} {
    return [expr {([lindex $item 0] + [lindex $item 1]) / 2.0}]
}

# VPHI reaches the strap through met1 and a via1 on the strap
proc ovphi::adcl::vphi_via {x y} {
    set strap $ovphi::vphi_x
    square mcon $x $y
    paint metal1 [expr {$strap - 0.16}] [expr {$y - 0.13}] [expr {max($x + 0.145, $strap + 0.16)}] [expr {$y + 0.13}]
    paint via1 [expr {$strap - 0.13}] [expr {$y - 0.13}] [expr {$strap + 0.13}] [expr {$y + 0.13}]
}

proc ovphi::adcl_inv {cell d1_width d2_width} {
    namespace upvar ::ovphi::adcl endcap endcap poly_diff poly_diff polycont_pdiff polycont_pdiff
    namespace upvar ::ovphi::adcl end end contact contact gate_contact gate_contact inset inset
    set end_region [expr {$end + $contact + $gate_contact}]
    set length 0.5
    set logic_width 0.75           ;# MN, and each finger of MP
    # C0 is one gate of L 3.4 rather than two of L 1.7, because the middle
    # contact of two gates would push the cell to 15 sites.
    set c0_gate {0.95 3.4}
    set sites 14
    set width [ovphi::begin $cell $sites]
    ovphi::frame

    set n_bottom $ovphi::edge(ndiff_bottom)
    set p_bottom $ovphi::edge(pdiff_bottom)
    if {$d2_width > $logic_width} {
        error "adcl_inv: D2 of $d2_width um is wider than MN"
    }
    lassign [ovphi::pin_point 3 5 $sites] a_x pin_y
    lassign [ovphi::pin_point 4 5 $sites] y_x
    # The poly contacts drop below the pin row to keep 0.235 um off the p-diffusion.
    set poly_y [expr {min($pin_y, $p_bottom - $polycont_pdiff - 0.085)}]

    # NMOS: VPHI, D2, pulldown, MN, Y
    set mn_left [expr {$a_x - $length / 2.0}]
    set between [expr {$d2_width < $logic_width ? 0.325 : 0.28}]
    set n_left [expr {$mn_left - $between - $length - $end_region}]
    lassign [ovphi::adcl::strip mvndiff mvndc $n_left $n_bottom [list [list $d2_width $length] [list $logic_width $length]]] n_gates n_contacts n_right
    lassign $n_gates d2 mn
    lassign $n_contacts n_vphi pulldown n_y

    # C0
    set c0_left [expr {$n_right + $ovphi::rule(diff_space_mv)}]
    lassign [ovphi::adcl::strip mvndiff mvndc $c0_left $n_bottom [list $c0_gate]] c0_gates c0_contacts c0_right
    set c0 [lindex $c0_gates 0]
    if {$c0_right > $width - 0.15 + 1e-6} {
        error "adcl_inv: C0 ends at $c0_right um, past the cell of $width um"
    }

    # PMOS: pullup, MP, Y, MP, pullup, then D1 in fingers no wider than MP's
    set count [expr {int(ceil($d1_width / $logic_width - 1e-6))}]
    set d1_finger [ovphi::on_grid [expr {$d1_width / $count}]]
    set p_gates [list [list $logic_width $length] [list $logic_width $length]]
    for {set index 0} {$index < $count} {incr index} {
        lappend p_gates [list $d1_finger $length]
    }
    set p_left [expr {$mn_left - $end_region}]
    lassign [ovphi::adcl::strip mvpdiff mvpdc $p_left $p_bottom $p_gates] p_placed p_contacts p_right
    set mp [lrange $p_placed 0 1]
    set d1 [lrange $p_placed 2 end]
    set p_y [lindex $p_contacts 1]
    set pullups [list [lindex $p_contacts 0]]
    set d1_vphi {}
    for {set index 2} {$index < [llength $p_contacts]} {incr index} {
        if {$index % 2 == 0} {
            lappend pullups [lindex $p_contacts $index]
        } else {
            lappend d1_vphi [lindex $p_contacts $index]
        }
    }

    # GATES
    set n_cap [expr {$n_bottom - $endcap}]
    set p_cap [expr {$p_bottom - $endcap}]
    set upper [expr {$p_bottom + $logic_width}]
    set bridge_bottom [expr {$upper + $poly_diff}]
    set bridge_top [expr {$bridge_bottom + 0.25}]
    set route_y [expr {$upper + $polycont_pdiff + 0.085}]
    lassign $mn left right
    ovphi::adcl::paint poly $left $n_cap $right $bridge_top
    lassign [lindex $mp 1] left right
    ovphi::adcl::paint poly $left $p_cap $right $bridge_top
    ovphi::adcl::paint poly [lindex $mn 0] $bridge_bottom [lindex $mp 1 1] $bridge_top
    ovphi::adcl::square polycont $a_x $poly_y

    lassign $d2 left right
    set d2_x [ovphi::adcl::middle $d2]
    ovphi::adcl::paint poly $left $n_cap $right [expr {$poly_y + 0.135}]
    ovphi::adcl::square polycont $d2_x $poly_y

    foreach gate $d1 {
        lassign $gate left right
        ovphi::adcl::paint poly $left $p_cap $right [expr {$route_y + 0.165}]
        ovphi::adcl::square polycont [ovphi::adcl::middle $gate] $route_y
    }

    # C0 stops one poly space below the pMOS end caps and takes Y through a
    # contact past the end of the pMOS diffusion.
    lassign $c0 left right
    ovphi::adcl::paint poly $left $n_cap $right [expr {$p_cap - $ovphi::rule(poly_space)}]
    set c0_x [ovphi::on_grid [expr {$p_right + $polycont_pdiff + 0.085}]]
    if {$c0_x + 0.165 > $right} {
        error "adcl_inv: no room for the C0 poly contact"
    }
    ovphi::adcl::paint poly [expr {$c0_x - 0.135}] [expr {$poly_y - 0.165}] [expr {$c0_x + 0.135}] [expr {$poly_y + 0.165}]
    ovphi::adcl::square polycont $c0_x $poly_y

    # LOCAL INTERCONNECT
    set low [expr {$poly_y - 0.085}]
    set high [expr {$poly_y + 0.085}]
    set n_li [expr {$n_bottom + $inset - 0.08}]
    set p_li [expr {$p_bottom + $inset - 0.08}]

    lassign $pulldown left right top
    ovphi::adcl::paint li1 $left $n_li $right $high
    ovphi::adcl::paint li1 [expr {$d2_x - 0.165}] $low $right $high

    set a_pad [list [expr {$a_x - 0.085}] [expr {$poly_y - 0.165}] [expr {$a_x + 0.085}] [expr {$poly_y + 0.165}]]
    ovphi::adcl::paint li1 {*}$a_pad

    lassign $n_y left right
    ovphi::adcl::paint li1 $left $n_li $right [expr {[lindex $p_y 2] + 0.08}]
    ovphi::adcl::paint li1 $left $low [expr {$c0_x + 0.165}] $high
    set y_pad [list $left [expr {$pin_y - 0.185}] [expr {$y_x + 0.085}] [expr {$pin_y + 0.145}]]
    ovphi::adcl::paint li1 {*}$y_pad

    set route_right 0
    foreach item $pullups {
        lassign $item left right
        ovphi::adcl::paint li1 $left $p_li $right [expr {$route_y + 0.085}]
        set route_right [expr {max($route_right, $right)}]
    }
    foreach gate $d1 {
        set route_right [expr {max($route_right, [ovphi::adcl::middle $gate] + 0.165)}]
    }
    ovphi::adcl::paint li1 [lindex $pullups 0 0] [expr {$route_y - 0.085}] $route_right [expr {$route_y + 0.085}]

    foreach item $c0_contacts {
        lassign $item left right top
        ovphi::adcl::paint li1 $left 0 $right [expr {$top + 0.08}]
    }

    # VPHI
    lassign $n_vphi left right top
    set via_y [expr {$n_bottom + 0.21}]
    ovphi::adcl::paint li1 [expr {$ovphi::vphi_x - 0.085}] $n_li $right [expr {$top + 0.08}]
    ovphi::adcl::vphi_via $ovphi::vphi_x $via_y
    set via_y [expr {$p_bottom + 0.215}]
    foreach item $d1_vphi {
        lassign $item left right top
        ovphi::adcl::paint li1 $left $p_li $right [expr {$top + 0.08}]
    }
    set last [lindex $d1_vphi end]
    ovphi::adcl::vphi_via [ovphi::adcl::middle $last] $via_y
    foreach item [lrange $d1_vphi 0 end-1] {
        ovphi::adcl::square mcon [ovphi::adcl::middle $item] $via_y
    }

    # PINS in the order of the schematic
    ovphi::pin A li1 {*}$a_pad input signal
    ovphi::vphi_pin
    ovphi::pin Y li1 {*}$y_pad output signal
    ovphi::rails_pins

    ovphi::finish $cell
}
