set_routing_layers -signal $flow(signal_layers)
global_route
detailed_route -output_drc $run/route_drc.rpt -verbose 0

# The block's antennas are ours to check: the library has no diode cell, so a violation is reported, not repaired
set antenna_nets [check_antennas -report_file $run/antenna.rpt]
