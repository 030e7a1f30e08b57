package require json::write

set db_block [ord::get_db_block]
set dbu [$db_block getDbUnitsPerMicron]
proc flow_microns {value} {
    return [format %.3f [expr {double($value) / $::dbu}]]
}

# CELLS by master
set counts [dict create]
set widths [dict create]
foreach inst [$db_block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    dict set widths [$master getName] [flow_microns [$master getWidth]]
}
set cells {}
foreach master [lsort [dict keys $counts]] {
    lappend cells $master [json::write object count [dict get $counts $master] width_um [dict get $widths $master]]
}

# SIGNAL WIRES as the detailed router left them
set nets {}
foreach net [$db_block getNets] {
    if {![$net isSpecial] && [$net getWire] ne "NULL"} {
        lappend nets [$net getName]
    }
}
report_wire_length -net $nets -detailed_route -file $run/wire_length.csv
set length 0.0
set routed 0
set lengths [open $run/wire_length.csv]
foreach line [lrange [split [read $lengths] "\n"] 1 end] {
    if {[llength $line] == 4} {
        set length [expr {$length + [lindex $line 2]}]
        incr routed
    }
}
close $lengths
if {$routed != [llength $nets]} {
    error "report: $run/wire_length.csv holds $routed of [llength $nets] routed nets"
}

# VPHI NETWORK
set vphi [dict create stripes 0 stripe_um 0 trunk_um 0]
foreach swire [[$db_block findNet $flow(vphi_pin)] getSWires] {
    foreach box [$swire getWires] {
        if {[$box isVia]} {
            dict incr vphi [[$box getTechVia] getName]
            continue
        }
        set layer [[$box getTechLayer] getName]
        if {$layer eq $flow(stripe_layer)} {
            dict incr vphi stripes
            dict set vphi stripe_um [expr {[dict get $vphi stripe_um] + [$box getDX]}]
        } elseif {$layer eq $flow(trunk_layer)} {
            dict set vphi trunk_um [expr {[dict get $vphi trunk_um] + [$box getDY]}]
        }
    }
}
dict set vphi stripe_um [flow_microns [dict get $vphi stripe_um]]
dict set vphi trunk_um [flow_microns [dict get $vphi trunk_um]]

set die [$db_block getDieArea]
set core [$db_block getCoreArea]
set times {}
foreach {step seconds} $flow_times {
    lappend times $step [format %.2f $seconds]
}
set fields [list \
    block [json::write string $block(name)] \
    die_um [json::write array [flow_microns [$die dx]] [flow_microns [$die dy]]] \
    core_um [json::write array [flow_microns [$core dx]] [flow_microns [$core dy]]] \
    rows $block(rows) \
    cells [json::write object {*}$cells] \
    signal_nets $routed \
    signal_wire_um [format %.2f $length] \
    vphi [json::write object {*}$vphi] \
    antenna_nets $antenna_nets \
    seconds [json::write object {*}$times] \
    threads $::env(FLOW_THREADS) \
    cores $::env(FLOW_CORES)]
set out [open $run/final.json w]
puts $out [json::write object {*}$fields]
close $out
