namespace eval ovphi::draw {}

proc ovphi::draw::paint {layer x0 y0 x1 y1} {
    ovphi::rect $layer [ovphi::on_grid $x0] [ovphi::on_grid $y0] [ovphi::on_grid $x1] [ovphi::on_grid $y1]
}

proc ovphi::draw::square {layer x y} {
    set half [expr {$ovphi::rule(licon) / 2.0}]
    paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ovphi::draw::middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

proc ovphi::draw::layers {kind} {
    switch -- $kind {
        nmos {return {mvndiff mvndc}}
        pmos {return {mvpdiff mvpdc}}
        default {error "draw: no device kind $kind"}
    }
}

# STRIPS
# A strip of gates on one diffusion, every source and drain contacted.  The
# strip stands on y = base and grows up (side 1) or down (side -1).  Between
# gates of unequal width the diffusion steps one diff_step past the wider gate,
# and the narrower gate's end cap keeps poly_diff from the step.  Gates are
# {width length}; the strip returns gates as {left right width}, contacts as
# {x low high} with x the contact's centre, and its right end.  Contacts are
# kept inside clip {low high} when it is given, to hold their li1 off a rail,
# and the last contact moves right to x = last_x when that is given.  The
# contacts numbered in bare (from 0) are left out, for the inner node of a
# series stack; they are still returned.
proc ovphi::draw::strip {kind left base side gates {clip {}} {last_x {}} {bare {}}} {
    lassign [layers $kind] diff cut
    set contact $ovphi::rule(licon)
    set reach [expr {$ovphi::rule(licon_gate) + $contact / 2.0}]
    set end [expr {$ovphi::rule(diff_licon_end) + $contact / 2.0}]
    set inset $ovphi::rule(diff_licon_side)

    set placed {}
    set centres [list [expr {$left + $end}]]
    set x [expr {$left + $end + $reach}]
    set previous {}
    foreach gate $gates {
        lassign $gate width length
        if {$previous ne ""} {
            lassign $previous _ last last_width
            if {abs($width - $last_width) < 1e-6} {
                set x [expr {$last + 2 * $reach}]
            } else {
                set x [expr {$last + max(2 * $reach, $ovphi::rule(diff_step) + $ovphi::rule(poly_diff))}]
            }
            lappend centres [expr {$last + $reach}]
        }
        set previous [list $x [expr {$x + $length}] $width]
        lappend placed $previous
    }
    set last_gate [lindex $previous 1]
    set final [expr {$last_gate + $reach}]
    if {$last_x ne ""} {
        set final [expr {max($final, $last_x)}]
    }
    lappend centres $final
    set right [expr {$final + $end}]

    # Each contact takes the narrower of the gates beside it.  Where the widths
    # differ, the wider gate's diffusion runs diff_step past it.
    set widths {}
    set count [llength $placed]
    for {set index 0} {$index <= $count} {incr index} {
        set beside {}
        if {$index > 0} {lappend beside [lindex $placed [expr {$index - 1}] 2]}
        if {$index < $count} {lappend beside [lindex $placed $index 2]}
        lappend widths [tcl::mathfunc::min {*}$beside]
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $placed $index] gate_left gate_right width
        set from [expr {$index == 0 ? $left : max([lindex $placed [expr {$index - 1}] 1], $gate_left - $ovphi::rule(diff_step))}]
        set to [expr {$index == $count - 1 ? $right : min([lindex $placed [expr {$index + 1}] 0], $gate_right + $ovphi::rule(diff_step))}]
        span_paint $diff $from $to $base $side $width
    }
    for {set index 1} {$index < $count} {incr index} {
        span_paint $diff [lindex $placed [expr {$index - 1}] 1] [lindex $placed $index 0] $base $side [lindex $widths $index]
    }

    set contacts {}
    set index 0
    foreach x $centres width $widths {
        set low [expr {$side > 0 ? $base + $inset : $base - $width + $inset}]
        set high [expr {$side > 0 ? $base + $width - $inset : $base - $inset}]
        if {$clip ne ""} {
            set low [expr {max($low, [lindex $clip 0])}]
            set high [expr {min($high, [lindex $clip 1])}]
        }
        if {$index ni $bare} {
            paint $cut [expr {$x - $contact / 2.0}] $low [expr {$x + $contact / 2.0}] $high
        }
        lappend contacts [list $x $low $high]
        incr index
    }
    return [dict create gates $placed contacts $contacts right $right]
}

proc ovphi::draw::span_paint {layer x0 x1 base side width} {
    if {$side > 0} {
        paint $layer $x0 $base $x1 [expr {$base + $width}]
    } else {
        paint $layer $x0 [expr {$base - $width}] $x1 $base
    }
}

# Left end of a strip whose gate number index (from 0) is centred on x
proc ovphi::draw::strip_left {x {gates {}} {index 0}} {
    if {$gates eq ""} {
        set gates [list [list 0 $ovphi::rule(gate_length)]]
    }
    set before [strip_length [lrange $gates 0 $index]]
    set contact $ovphi::rule(licon)
    set tail [expr {$ovphi::rule(licon_gate) + $contact + $ovphi::rule(diff_licon_end)}]
    return [expr {$x + [lindex $gates $index 1] / 2.0 + $tail - $before}]
}

# Width of a strip, for the generators' site counts
proc ovphi::draw::strip_length {gates} {
    set contact $ovphi::rule(licon)
    set reach [expr {$ovphi::rule(licon_gate) + $contact / 2.0}]
    set end [expr {$ovphi::rule(diff_licon_end) + $contact / 2.0}]
    set length [expr {2 * ($end + $reach)}]
    set previous {}
    foreach gate $gates {
        lassign $gate width gate_length
        set length [expr {$length + $gate_length}]
        if {$previous ne ""} {
            if {abs($width - $previous) < 1e-6} {
                set length [expr {$length + 2 * $reach}]
            } else {
                set length [expr {$length + max(2 * $reach, $ovphi::rule(diff_step) + $ovphi::rule(poly_diff))}]
            }
        }
        set previous $width
    }
    return $length
}

# STATIC PAIRS
# An nMOS and a pMOS strip standing on the bottom of their zones, with count
# gates from the one centred on x and every contact kept off the rails
proc ovphi::draw::cmos {x n_width p_width {count 1}} {
    set length $ovphi::rule(gate_length)
    set left [strip_left $x]
    set clip [rail_clip]
    set n [strip nmos $left $ovphi::edge(ndiff_bottom) 1 [lrepeat $count [list $n_width $length]] $clip]
    set p [strip pmos $left $ovphi::edge(pdiff_bottom) 1 [lrepeat $count [list $p_width $length]] $clip]
    return [dict create n $n p $p]
}

# A gate column across both zones of a static pair
proc ovphi::draw::cmos_gate {gate p_width} {
    lassign $gate left right
    gate $left $right [cap $ovphi::edge(ndiff_bottom) 1] [cap [expr {$ovphi::edge(pdiff_bottom) + $p_width}] -1]
}

# An output column of li1 from the nMOS drain to the pMOS drain, widened to
# cover the li1 track at x; returns the column
proc ovphi::draw::output {n_contact p_contact x} {
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set low [lindex [contact_li $n_contact] 1]
    set high [lindex [contact_li $p_contact] 3]
    set left [expr {min([lindex $n_contact 0], $x) - $half}]
    set right [expr {max([lindex $n_contact 0], $x) + $half}]
    set column [list $left $low $right $high]
    paint li1 {*}$column
    return $column
}

# CONTACTS TO LI1
# li1 over a contact column, reaching past it by li_licon, and on to y = reach
# when given (a rail, a pad or a route)
proc ovphi::draw::contact_li {contact {reach {}}} {
    lassign $contact x low high
    set half [expr {$ovphi::rule(li_width) / 2.0}]
    set bottom [expr {$low - $ovphi::rule(li_licon)}]
    set top [expr {$high + $ovphi::rule(li_licon)}]
    if {$reach ne ""} {
        set bottom [expr {min($bottom, $reach)}]
        set top [expr {max($top, $reach)}]
    }
    paint li1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    return [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
}

# GATES
# A poly column over x0..x1 from y0 to y1, end caps included by the caller's
# choice of y0 and y1
proc ovphi::draw::gate {x0 x1 y0 y1} {
    paint poly $x0 $y0 $x1 $y1
}

# A poly link centred on x, as wide as a poly contact's pad, joining the end
# caps of two gates
proc ovphi::draw::gate_link {x y0 y1} {
    set half [expr {$ovphi::rule(licon) / 2.0 + $ovphi::rule(poly_licon_x)}]
    paint poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# End cap below or above a diffusion edge
proc ovphi::draw::cap {edge side} {
    return [expr {$edge - $side * $ovphi::rule(poly_endcap)}]
}

# A poly licon on x, y with its poly pad and li1 pad; returns the li1 pad.
# The li1 pad runs along y, or along x where a route leaves it sideways.
proc ovphi::draw::poly_contact {x y {along y}} {
    set half [expr {$ovphi::rule(licon) / 2.0}]
    set pad_x [expr {$half + $ovphi::rule(poly_licon_x)}]
    set pad_y [expr {$half + $ovphi::rule(poly_licon_y)}]
    paint poly [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    square polycont $x $y
    set li [expr {$half + $ovphi::rule(li_licon)}]
    if {$along eq "y"} {
        set pad [list [expr {$x - $half}] [expr {$y - $li}] [expr {$x + $half}] [expr {$y + $li}]]
    } else {
        set pad [list [expr {$x - $li}] [expr {$y - $half}] [expr {$x + $li}] [expr {$y + $half}]]
    }
    paint li1 {*}$pad
    return $pad
}

# Highest poly licon centre below a p-diffusion edge, and lowest above an
# n-diffusion edge
proc ovphi::draw::below_pdiff {edge} {
    return [expr {$edge - $ovphi::rule(polycont_pdiff) - $ovphi::rule(licon) / 2.0}]
}

proc ovphi::draw::above_ndiff {edge} {
    return [expr {$edge + $ovphi::rule(polycont_ndiff) + $ovphi::rule(licon) / 2.0}]
}

# PADS
# A signal pad on li1 track column, spanning met1 tracks first and first + 1,
# so that the router has two access points.  Returns the pad.
proc ovphi::draw::pin_pad {column first sites} {
    lassign [ovphi::pin_point $column $first $sites] x low
    lassign [ovphi::pin_point $column [expr {$first + 1}] $sites] _ high
    set half [expr {$ovphi::rule(licon) / 2.0}]
    set pad [list [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]
    paint li1 {*}$pad
    return $pad
}

# Union box of li1 rectangles
proc ovphi::draw::bounds {args} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach box $args {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Contacts whose li1 keeps li_space from both rails
proc ovphi::draw::rail_clip {} {
    set keep [expr {$ovphi::rule(li_space) + $ovphi::rule(li_licon)}]
    return [list [expr {$ovphi::edge(vgnd_top) + $keep}] [expr {$ovphi::edge(vpwr_bottom) - $keep}]]
}

# A supply column: li1 from a contact column to the rail on its side
proc ovphi::draw::to_rail {contact rail} {
    if {$rail eq "VGND"} {
        return [contact_li $contact 0]
    }
    return [contact_li $contact $ovphi::site_height]
}

# VPHI ACCESS
# An mcon on li1 at x, y and one short met1 pad to a via1 on the strap
proc ovphi::draw::vphi_access {x y} {
    set strap $ovphi::vphi_x
    set half_via [expr {$ovphi::rule(via1) / 2.0}]
    set half_mcon [expr {$ovphi::rule(licon) / 2.0}]
    set reach [expr {$half_mcon + $ovphi::rule(met1_mcon)}]
    square mcon $x $y
    set past [expr {$half_via + $ovphi::rule(met1_via1)}]
    paint metal1 [expr {min($x - $reach, $strap - $past)}] [expr {$y - $half_via}] \
        [expr {max($x + $reach, $strap + $past)}] [expr {$y + $half_via}]
    paint via1 [expr {$strap - $half_via}] [expr {$y - $half_via}] [expr {$strap + $half_via}] [expr {$y + $half_via}]
}
