# ANTENNA REPAIR AFTER GLOBAL ROUTING, WITH A MARGIN
# The stock repair after global routing guards only the ratios of the global routes, so that
# detailed routing left nets over the limit and the repair after it inserted diodes and routed
# the whole design a second time. Here every net within ANTENNA_RATIO_MARGIN % of a limit gets
# its diode before detailed routing. That leaves 5 to 9 nets for flow/antenna_drt.tcl in place of 17
# or more; a wider margin adds diodes by the thousand and costs the slow corner its setup slack.
set margin [expr {[info exists ::env(ANTENNA_RATIO_MARGIN)] ? $::env(ANTENNA_RATIO_MARGIN) : 60}]
set iters [expr {[info exists ::env(ANTENNA_MARGIN_ITER)] ? $::env(ANTENNA_MARGIN_ITER) : 10}]
puts "Repair antennas with a ratio margin of $margin %..."
repair_antennas -ratio_margin $margin -iterations $iters
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
