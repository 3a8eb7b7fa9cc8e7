# ANTENNA REPAIR AFTER DETAILED ROUTING, ONLY WHERE IT IS NEEDED
# Detailed routing runs with -no_pin_access on the access points of the global routing stage, and
# the stock repair after it is skipped (SKIP_ANTENNA_REPAIR_POST_DRT), because its second routing
# would abort on new diodes, which have no access points. Where the margin of flow/antenna_grt.tcl
# has not sufficed, this does the stock repair: diodes, then a second routing that finds its own
# pin access. The flow's check_antennas after this hook reads the result.
set drt_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set drt_iters 0
while { [check_antennas] && $drt_iters < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  puts "Antenna violations after detailed routing: diodes and a routing with pin access"
  repair_antennas
  detailed_route {*}$drt_args
  incr drt_iters
}
utl::metric_int "antenna_repair_routings" $drt_iters
