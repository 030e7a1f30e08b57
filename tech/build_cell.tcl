if {![info exists ::env(OVPHI_CELL)]} {
    puts stderr "build: OVPHI_CELL names no cell"
    exit 2
}
set cell $::env(OVPHI_CELL)
set script cells/$cell/$cell.tcl
if {![file exists $script]} {
    puts stderr "build: cell $cell has no layout script $script"
    exit 2
}
if {[catch {source $script} message]} {
    puts stderr "build: $cell: $message"
    exit 1
}
quit -noprompt
