# VPHI is drawn here as special wiring, so that the routers leave it alone: a met3 stripe over
# each row, a via2 onto the met2 strap of every ADCL cell, and a met4 trunk up to the port.
set db_block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$db_block getDbUnitsPerMicron]
proc flow_dbu {microns} {
    return [expr {round($microns * $::dbu)}]
}

set net [$db_block findNet $flow(vphi_pin)]
if {$net eq "NULL"} {
    error "vphi: no net $flow(vphi_pin) in $block(name)"
}
$net setSpecial
$net setSigType CLOCK
set swire [odb::dbSWire_create $net ROUTED]
set stripe_layer [$tech findLayer $flow(stripe_layer)]
set trunk_layer [$tech findLayer $flow(trunk_layer)]
set stripe_via [$tech findVia $flow(stripe_via)]
set trunk_via [$tech findVia $flow(trunk_via)]

# STRAP of each ADCL cell, in block coordinates
proc flow_strap {inst pin} {
    set master [$inst getMaster]
    set mterm [$master findMTerm $pin]
    set width [$master getWidth]
    set height [$master getHeight]
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] ne "met2"} {
                continue
            }
            set x0 [$box xMin]
            set x1 [$box xMax]
            set y0 [$box yMin]
            set y1 [$box yMax]
            switch [$inst getOrient] {
                R0 {}
                MX {lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1}
                MY {lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1}
                R180 {
                    lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
                    lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
                }
                default {error "vphi: [$inst getName] has orientation [$inst getOrient]"}
            }
            set origin [[$inst getBBox] xMin]
            set bottom [[$inst getBBox] yMin]
            return [list [expr {$origin + $x0}] [expr {$bottom + $y0}] [expr {$origin + $x1}] [expr {$bottom + $y1}]]
        }
    }
    error "vphi: [$inst getName] has no met2 shape on $pin"
}

# STRIPES on the met3 track nearest the middle of each row
lassign [dict get $ovphi::tracks $flow(stripe_layer)] pitch offset
set half_stripe [expr {$block(stripe_width) / 2.0}]
set stripes {}
foreach row [$db_block getRows] {
    set box [$row getBBox]
    set middle [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]
    set track [expr {$offset + round(($middle - $offset) / $pitch) * $pitch}]
    set y [flow_dbu $track]
    dict set stripes [$box yMin] $y
    odb::dbSBox_create $swire $stripe_layer [$box xMin] [expr {$y - [flow_dbu $half_stripe]}] \
        [$box xMax] [expr {$y + [flow_dbu $half_stripe]}] STRIPE
}

# VIA2 onto every strap, inside the strap by the via's own pad
set pad [flow_dbu 0.185]
set cells 0
foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    lassign [flow_strap $inst [[$iterm getMTerm] getName]] x0 y0 x1 y1
    set row_bottom [[$inst getBBox] yMin]
    if {![dict exists $stripes $row_bottom]} {
        error "vphi: [$inst getName] is not on a row"
    }
    set y [dict get $stripes $row_bottom]
    if {$y - $pad < $y0 || $y + $pad > $y1} {
        error "vphi: the stripe of [$inst getName]'s row misses its strap"
    }
    odb::dbSBox_create $swire $stripe_via [expr {($x0 + $x1) / 2}] $y STRIPE
    incr cells
}

# TRUNK from the lowest stripe to the port
set trunk_x [flow_dbu $block(trunk_x)]
set half_trunk [flow_dbu [expr {$block(trunk_width) / 2.0}]]
set ys [lsort -integer [dict values $stripes]]
set die_top [[$db_block getDieArea] yMax]
odb::dbSBox_create $swire $trunk_layer [expr {$trunk_x - $half_trunk}] \
    [expr {[lindex $ys 0] - [flow_dbu $half_stripe]}] [expr {$trunk_x + $half_trunk}] $die_top STRIPE
foreach y $ys {
    odb::dbSBox_create $swire $trunk_via $trunk_x $y STRIPE
}
puts "vphi: [llength $ys] stripes, $cells straps"
