# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# CHECKS
if {![check_setup -verbose]} {
    error "the constraints leave paths or ports untimed"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
