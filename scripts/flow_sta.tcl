foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "flow_sta: $name is not set" }
}
set corner $::env(STA_CORNER)

# DESIGN AND ONE CORNER
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

# CONSTRAINTS
# The port budgets measure the built tree, so the SDC is read after the SPEF. The SPEF is
# then read again because OpenSTA times a load set after it wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# CHECKS
puts "flow_sta: corner $corner"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# REPORT
set report [open $::env(STA_REPORT) a]
puts $report "corner $corner"
close $report
report_worst_slack -max -digits 3 >> $::env(STA_REPORT)
report_worst_slack -min -digits 3 >> $::env(STA_REPORT)
