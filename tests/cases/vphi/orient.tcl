source tech/template.tcl
source flow/cells.tcl
source $::env(BLOCK_CONFIG)
source flow/floorplan.tcl

# PLACEMENT from the test, every orientation, in microns from the core's corner
set db_block [ord::get_db_block]
set rows [$db_block getRows]
foreach {name orient x row} $::env(PLACEMENT) {
    set inst [$db_block findInst $name]
    set bottom [[[lindex $rows [expr {int($row)}]] getBBox] yMin]
    set offset [expr {round(($row - int($row)) * 1000)}]
    $inst setOrient $orient
    $inst setLocation [expr {round((4.80 + $x) * 1000)}] [expr {$bottom + $offset}]
    $inst setPlacementStatus PLACED
}

source flow/vphi.tcl

# SHAPES for the test
foreach inst [$db_block getInsts] {
    set box [$inst getBBox]
    puts "inst [$inst getName] [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
        if {[$box isVia]} {
            puts "via [[$box getTechVia] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
    }
}
