# ------------------------------------------------------------------------------
# final_checks.tcl  Per-corner slack and unconstrained endpoints after routing
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] checks.tcl]

set checks_report [file join $::env(REPORTS_DIR) 6_neetick_checks.rpt]
close [open $checks_report w]

neetick_units $checks_report
neetick_slack $checks_report slow max
neetick_slack $checks_report fast min
neetick_unconstrained $checks_report
neetick_power $checks_report slow
neetick_power $checks_report fast
