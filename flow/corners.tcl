set file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $file "corner $corner"
    puts $file "worst slack max [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $file "worst slack min [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $file
