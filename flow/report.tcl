# Slack or power of the routed logic at one Liberty corner

# Load the routed layout with its extracted parasitics
foreach lib $::env(HEIST_LIBS) {
    read_liberty $lib
}
read_db $::env(HEIST_RESULTS)/6_final.odb
read_spef $::env(HEIST_RESULTS)/6_final.spef

# Read the constraints with the built tree
set ::clock_tree_built 1
source $::env(HEIST_SDC)

# Report the section this run was asked for
puts "== section $::env(HEIST_SECTION)"
switch $::env(HEIST_SECTION) {
    slack {
        report_worst_slack -max -digits 2
        report_worst_slack -min -digits 2
        report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 1
        report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 1
    }
    power {
        report_power -digits 4
    }
    default {
        error "unknown section $::env(HEIST_SECTION)"
    }
}
puts "== end $::env(HEIST_SECTION)"
