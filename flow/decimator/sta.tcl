# Timing of the routed decimator at one corner, in OpenROAD
foreach name {DECIMATOR_LIBERTY DECIMATOR_RESULTS DECIMATOR_SDC DECIMATOR_REPORT} {
    if {![info exists ::env($name)]} {
        error "sta.tcl: $name is not set"
    }
}
set results $::env(DECIMATOR_RESULTS)
set report $::env(DECIMATOR_REPORT)

read_liberty $::env(DECIMATOR_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC measures the port budgets on the built tree.
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)

check_setup -verbose > ${report}_check.rpt
report_checks -path_delay max -group_path_count 3 -digits 3 > ${report}_setup.rpt
report_checks -path_delay min -group_path_count 3 -digits 3 > ${report}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > ${report}_electrical.rpt
