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
        report_tns -digits 2
        report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 1
        report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 1

        # List every failing setup endpoint with its worst path, then the sums by module
        # The flow flattens the logic, so the module is the leading part of the register's name.
        set failing [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
                         -slack_max 0.0 -sort_by_slack]
        set module_tns [dict create]
        set module_count [dict create]
        foreach path $failing {
            set slack [get_property $path slack]
            set endpoint [get_full_name [get_property $path endpoint]]
            set startpoint [get_full_name [get_property $path startpoint]]
            set parts [split [regsub {/[^/]*$} [string map {"\\" ""} $endpoint] ""] "."]
            set module [expr {[llength $parts] > 1 ? [join [lrange $parts 0 end-1] "."] : "heist_top"}]
            if {[llength $parts] > 3} { set module [join [lrange $parts 0 1] "."] }
            dict incr module_count $module
            if {![dict exists $module_tns $module]} { dict set module_tns $module 0.0 }
            dict set module_tns $module [expr {[dict get $module_tns $module] + $slack}]
            puts [format "failing endpoint %s slack %.1f ps from %s" $endpoint $slack $startpoint]
        }
        puts "failing endpoints [llength $failing]"
        foreach module [lsort [dict keys $module_tns]] {
            puts [format "tns by module %s %.1f ps over %d endpoints" $module [dict get $module_tns $module] \
                      [dict get $module_count $module]]
        }
    }
    power {
        report_power -digits 4
    }
    default {
        error "unknown section $::env(HEIST_SECTION)"
    }
}
puts "== end $::env(HEIST_SECTION)"
