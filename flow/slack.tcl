# ==============================================================================
# slack.tcl                   Worst slack of each corner after extraction
# ==============================================================================
set report [open $::env(REPORTS_DIR)/husmo_slack.rpt w]
foreach corner {slow fast} {
    foreach {check side} {setup -max hold -min} {
        puts $report [format "%-6s %-5s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
    }
}
close $report
