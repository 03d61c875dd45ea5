# ----------------------------------------------------------------------
# corner_sta.tcl   final slack of the routed logic at one corner
# ----------------------------------------------------------------------

set corner  $::env(CORNER)
set results $::env(FLOW_WORK)/results/sky130hd/shrydo_cal/base
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Corner views
set views {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# Design
read_liberty $liberty/[dict get $views $corner]
read_verilog $results/6_final.v
link_design shrydo_cal
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc [file dirname [info script]]/shrydo_cal.sdc

# Checks
puts "corner $corner"
check_setup -verbose
report_parasitic_annotation -report_unannotated

# Worst slack of each check, setup and recovery under max, hold and
# removal under min
foreach side {max min} {
    set worst {}
    foreach path_end [find_timing_paths -path_delay $side -group_path_count 10000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set role  [$path_end check_role]
        set slack [sta::time_sta_ui [$path_end slack]]
        if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
            dict set worst $role $slack
        }
    }
    dict for {role slack} $worst {
        puts [format "worst_slack %s %-14s %10.4f ns" $side [string map {" " _} $role] $slack]
    }
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Worst paths
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
