source tech/template.tcl
source flow/cells.tcl
source $::env(BLOCK_CONFIG)
set run $::env(RUN_DIR)
set_thread_count $::env(FLOW_THREADS)

set flow_times {}
foreach step {floorplan tapcell pdn place vphi route final} {
    puts "flow: $step"
    set start [clock milliseconds]
    source flow/$step.tcl
    write_db $run/$step.odb
    lappend flow_times $step [expr {([clock milliseconds] - $start) / 1000.0}]
}
source flow/report.tcl
