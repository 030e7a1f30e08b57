namespace eval ovphi {}

# KIT RULES USED BY THE TEMPLATE (um)
set ovphi::rule(nwell_pdiff_mv)    0.33   ;# nwell overlap of MV p-diffusion and MV n-tap
set ovphi::rule(nwell_ndiff)       0.34   ;# MV n-diffusion to nwell
set ovphi::rule(diff_space_mv)     0.30   ;# MV diffusion to MV diffusion
set ovphi::rule(sdm_diff)          0.125  ;# nsdm and psdm overlap of diffusion
set ovphi::rule(hvntm_ndiff)       0.185  ;# hvntm overlap of MV n-diffusion
set ovphi::rule(hvntm_ptap)        0.185  ;# hvntm to MV p-tap
set ovphi::rule(hvntm_width)       0.70
set ovphi::rule(sdm_space)         0.38   ;# nsdm and psdm width and spacing
set ovphi::rule(hvi_space)         0.70
set ovphi::rule(ptap_height)       0.17   ;# licon with 0.12 overlap along x
set ovphi::rule(ntap_height)       0.41   ;# licon with 0.12 overlap along y
set ovphi::rule(diff_space)        0.27   ;# diffusion or tap to tap
set ovphi::rule(poly_endcap)       0.13   ;# poly past the diffusion of a gate
set ovphi::rule(poly_space)        0.21
set ovphi::rule(nmos_zone_max)     1.43   ;# widest device that the nMOS zone may hold
set ovphi::rule(grid)              0.005

# DEVICES AND CONTACTS
set ovphi::rule(gate_length)       0.50   ;# MV gate
set ovphi::rule(device_width)      0.42   ;# narrowest MV device
set ovphi::rule(licon)             0.17   ;# licon and mcon
set ovphi::rule(licon_gate)        0.055  ;# diffusion licon to gate
set ovphi::rule(diff_licon_end)    0.04   ;# diffusion past a licon along the strip
set ovphi::rule(diff_licon_side)   0.06   ;# diffusion past a licon across the strip
set ovphi::rule(li_licon)          0.08   ;# li1 past a licon on two opposite sides
set ovphi::rule(diff_step)         0.25   ;# diffusion past the wider gate where a strip narrows
set ovphi::rule(poly_diff)         0.075  ;# poly to diffusion that it does not cross
set ovphi::rule(poly_licon_x)      0.05   ;# poly past a poly licon along x
set ovphi::rule(poly_licon_y)      0.08   ;# poly past a poly licon along y
set ovphi::rule(polycont_pdiff)    0.235  ;# poly licon to MV p-diffusion
set ovphi::rule(polycont_ndiff)    0.19   ;# poly licon to MV n-diffusion
set ovphi::rule(li_width)          0.17
set ovphi::rule(li_space)          0.17
set ovphi::rule(met1_mcon)         0.06   ;# met1 past an mcon on two opposite sides
set ovphi::rule(via1)              0.26   ;# via1 with its met1 and met2 enclosure, as Magic paints it
set ovphi::rule(met1_via1)         0.03   ;# met1 past Magic's via1 on two opposite sides

# ROW
set ovphi::site_name   ovphi_site
set ovphi::site_width  0.48
set ovphi::site_height 4.07
set ovphi::rail_width  0.48
# The pMOS zone gives height to the nMOS zone up to its 1.43 um limit, because
# C0's nMOS half, which holds a high, is what sets the width of an ADCL cell.
set ovphi::pmos_width  1.06   ;# widest pMOS of the library

# TRACKS: pitch and offset per layer
set ovphi::tracks {
    li1  {0.48 0.24}
    met1 {0.37 0.185}
    met2 {0.48 0.24}
    met3 {0.74 0.37}
    met4 {0.96 0.48}
    met5 {3.33 1.665}
}

# VPHI STRAP on the first met2 track
set ovphi::vphi_x      0.24
set ovphi::vphi_width  0.28
set ovphi::vphi_bottom 0.62
set ovphi::vphi_top    3.45

# TAPS
set ovphi::tap_distance 15.0  ;# largest distance from any cell to a tap of the same well

proc ovphi::on_grid {value} {
    set step $ovphi::rule(grid)
    return [format %.3f [expr {round($value / $step) * $step}]]
}

proc ovphi::check_grid {name value} {
    set step $ovphi::rule(grid)
    if {abs($value / $step - round($value / $step)) > 1e-6} {
        error "template: $name = $value is off the $step um grid"
    }
}

# Edges follow from the rails, the widest pMOS and the rules, so that one change
# here moves every cell and the README table together.
proc ovphi::derive {} {
    variable rule
    variable site_height
    variable rail_width
    variable pmos_width
    variable vphi_bottom
    variable vphi_top
    variable vphi_width
    variable site_width
    variable edge

    set half_rail [expr {$rail_width / 2.0}]
    set half_space [expr {$rule(diff_space) / 2.0}]

    # Taps stay inside the cell, because a tap of the flipped row beside may
    # sit at any x and its implants must not cross ours.
    set edge(ptap_bottom) $half_space
    set edge(ptap_top)    [expr {$half_space + $rule(ptap_height)}]
    # An n-tap's nsdm keeps half the implant spacing from the top edge, and the
    # psdm band runs that far past it, so that an n-tap in the flipped row
    # above meets psdm at any x.
    set edge(ntap_top)    [expr {$site_height - $rule(sdm_space) / 2.0 - $rule(sdm_diff)}]
    set edge(ntap_bottom) [expr {$edge(ntap_top) - $rule(ntap_height)}]

    # pMOS zone: a gate's end cap keeps half the poly spacing from the top
    # edge, where the flipped row above has its own gates
    set margin [expr {max($rule(diff_space_mv), $rule(poly_space) + 2 * $rule(poly_endcap)) / 2.0}]
    set edge(pdiff_top)    [expr {$site_height - $margin}]
    set edge(pdiff_bottom) [expr {$edge(pdiff_top) - $pmos_width}]
    set edge(nwell_bottom) [expr {$edge(pdiff_bottom) - $rule(nwell_pdiff_mv)}]
    set edge(nwell_top)    [expr {max($edge(ntap_top), $edge(pdiff_top)) + $rule(nwell_pdiff_mv)}]

    # nMOS zone: hvntm stays clear of the p-tap of a tap cell in this row and
    # in the flipped row below
    set edge(hvntm_bottom) [expr {max($edge(ptap_top) + $rule(hvntm_ptap), $rule(hvntm_width) / 2.0)}]
    set edge(ndiff_bottom) [expr {$edge(hvntm_bottom) + $rule(hvntm_ndiff)}]
    set edge(ndiff_top)    [expr {$edge(nwell_bottom) - $rule(nwell_ndiff)}]
    set edge(hvntm_top)    [expr {$edge(ndiff_top) + $rule(hvntm_ndiff)}]

    set edge(nsdm_bottom)  [expr {$edge(ndiff_bottom) - $rule(sdm_diff)}]
    set edge(nsdm_top)     [expr {$edge(ndiff_top) + $rule(sdm_diff)}]
    set edge(psdm_bottom)  [expr {$edge(pdiff_bottom) - $rule(sdm_diff)}]
    set edge(psdm_top)     [expr {$site_height + $rule(sdm_space) / 2.0}]
    set edge(ptap_psdm_top)    [expr {$edge(ptap_top) + $rule(sdm_diff)}]
    set edge(ntap_nsdm_bottom) [expr {$edge(ntap_bottom) - $rule(sdm_diff)}]
    set edge(ntap_nsdm_top)    [expr {$edge(ntap_top) + $rule(sdm_diff)}]

    # Magic grows the HVI round a small p-tap to 0.84 um, past the bottom edge
    set edge(hvi_bottom) [expr {-$rule(hvi_space) / 2.0}]
    set edge(hvi_top)    $edge(nwell_top)

    set edge(vgnd_bottom) [expr {-$half_rail}]
    set edge(vgnd_top)    $half_rail
    set edge(vpwr_bottom) [expr {$site_height - $half_rail}]
    set edge(vpwr_top)    [expr {$site_height + $half_rail}]

    foreach name [array names edge] {
        set edge($name) [ovphi::on_grid $edge($name)]
    }

    # limits
    set nmos_zone [expr {$edge(ndiff_top) - $edge(ndiff_bottom)}]
    if {$nmos_zone > $rule(nmos_zone_max) + 1e-9} {
        error "template: nMOS zone $nmos_zone um is wider than $rule(nmos_zone_max) um"
    }
    if {$nmos_zone < 0.42 - 1e-9} {
        error "template: nMOS zone $nmos_zone um cannot hold a 0.42 um device"
    }
    if {$vphi_bottom - $vphi_width / 2.0 < $edge(vgnd_top) || $vphi_top > $edge(vpwr_bottom)} {
        error "template: VPHI strap meets a rail"
    }
    foreach name {site_width site_height rail_width pmos_width vphi_bottom vphi_top vphi_width} {
        ovphi::check_grid $name [set $name]
    }
    return [array get edge]
}

# Track centre of index i on a layer
proc ovphi::track {layer index} {
    set entry [dict get $ovphi::tracks $layer]
    lassign $entry pitch offset
    return [ovphi::on_grid [expr {$offset + $index * $pitch}]]
}

# Signal pins sit on a li1 x track and a met1 y track, inside the cell and off
# the VPHI column
proc ovphi::pin_point {column row sites} {
    if {$column < 1} {
        error "pin: column $column is the VPHI track"
    }
    if {$column >= $sites} {
        error "pin: column $column is outside a cell of $sites sites"
    }
    set x [ovphi::track li1 $column]
    set y [ovphi::track met1 $row]
    variable edge
    if {$y - 0.085 < $edge(vgnd_top) + 0.17 || $y + 0.085 > $edge(vpwr_bottom) - 0.17} {
        error "pin: row $row at y = $y is too close to a rail"
    }
    return [list $x $y]
}

ovphi::derive

# LAYOUT (Magic only from here on)

# Magic's internal unit is half a lambda, 0.005 um on sky130A
proc ovphi::internal {value} {
    return [expr {int(round($value / $ovphi::rule(grid)))}]
}

proc ovphi::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic reads back no mask hints, so they are gathered here and written once
proc ovphi::hint {layer x0 y0 x1 y1} {
    variable hints
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend hints($layer) [ovphi::internal $value]
    }
}

proc ovphi::write_hints {} {
    variable hints
    foreach layer [array names hints] {
        property MASKHINTS_$layer [join $hints($layer) " "]
    }
}

proc ovphi::begin {cell sites {class CORE}} {
    variable width
    variable hints
    array unset hints
    set width [ovphi::on_grid [expr {$sites * $ovphi::site_width}]]
    drc off
    snap internal
    load $cell -silent
    select top cell
    erase *
    set bbox [list 0 0 [ovphi::internal $width] [ovphi::internal $ovphi::site_height]]
    property FIXED_BBOX [join $bbox " "]
    property LEFclass $class
    property LEFsite $ovphi::site_name
    property LEFsymmetry "X Y"
    return $width
}

# Rails, wells, thick oxide and implant bands of a row cell.  The tap cell
# passes tap 1 and draws its own implants under the rails.
proc ovphi::frame {{tap 0}} {
    variable width
    variable edge

    foreach {name bottom top} [list VGND $edge(vgnd_bottom) $edge(vgnd_top) VPWR $edge(vpwr_bottom) $edge(vpwr_top)] {
        ovphi::rect li1 0 $bottom $width $top
        ovphi::rect metal1 0 $bottom $width $top
        set middle [expr {($bottom + $top) / 2.0}]
        for {set column 0} {$column * $ovphi::site_width < $width - 1e-6} {incr column} {
            set x [ovphi::track li1 $column]
            ovphi::rect mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
        }
    }

    ovphi::rect nwell 0 $edge(nwell_bottom) $width $edge(nwell_top)

    ovphi::hint HVI 0 $edge(hvi_bottom) $width $edge(hvi_top)
    ovphi::hint HVNTM 0 $edge(hvntm_bottom) $width $edge(hvntm_top)
    ovphi::hint NSDM 0 $edge(nsdm_bottom) $width $edge(nsdm_top)
    ovphi::hint PSDM 0 0 $width $edge(ptap_psdm_top)
    if {$tap} {
        ovphi::hint PSDM 0 $edge(psdm_bottom) $width $edge(ntap_nsdm_bottom)
        ovphi::hint NSDM 0 $edge(ntap_nsdm_bottom) $width $edge(ntap_nsdm_top)
        ovphi::hint PSDM 0 $edge(ntap_nsdm_top) $width $edge(psdm_top)
    } else {
        ovphi::hint PSDM 0 $edge(psdm_bottom) $width $edge(psdm_top)
    }
}

# A label on metal made into a port
proc ovphi::pin {name layer x0 y0 x1 y1 class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc ovphi::rails_pins {} {
    variable width
    variable edge
    ovphi::pin VPWR metal1 0 $edge(vpwr_bottom) $width $edge(vpwr_top) inout power
    ovphi::pin VGND metal1 0 $edge(vgnd_bottom) $width $edge(vgnd_top) inout ground
}

proc ovphi::vphi_pin {} {
    set half [expr {$ovphi::vphi_width / 2.0}]
    set x0 [expr {$ovphi::vphi_x - $half}]
    set x1 [expr {$ovphi::vphi_x + $half}]
    ovphi::rect metal2 $x0 $ovphi::vphi_bottom $x1 $ovphi::vphi_top
    ovphi::pin VPHI metal2 $x0 $ovphi::vphi_bottom $x1 $ovphi::vphi_top input clock
}

# The .mag that Magic saves drops the mask hints, so the GDS is the layout
# that every check reads.
proc ovphi::finish {cell} {
    set root [pwd]
    file mkdir build/layout
    select top cell
    ovphi::write_hints
    cd build/layout
    save $cell
    gds write $cell.gds
    lef write $cell.lef
    cd $root
}
