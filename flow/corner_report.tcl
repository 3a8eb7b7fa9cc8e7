# WORST SLACK AT EACH CORNER
# The stock report gives the worst over both corners, and this OpenSTA has no report_worst_slack
# -corner, so each corner's worst path is found on its own.
source [file join [file dirname [info script]] derate.tcl]
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
set out [open $filename w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner"
  foreach delay {max min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      error "no $delay path at corner $corner"
    }
    puts $out [format "worst slack %s %.4f" $delay $worst]
  }
}
close $out
