# route and timing figures of the routed clkgen, judged by the specification's rows
set results $::env(FLOW_WORK)/results/sky130hd/clkgen/base
set logs $::env(FLOW_WORK)/logs/sky130hd/clkgen/base
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# violations: routing drc and antennas from the detailed router, drv from the flow's final report
proc flow_metric {file key} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp "\"$key\": (\[0-9\]+)," $text -> value]} {
        error "no $key in $file"
    }
    return $value
}
set drc [flow_metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna [flow_metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set drv 0
foreach key {max_slew max_cap max_fanout} {
    incr drv [flow_metric $logs/6_report.json finish__timing__drv__$key]
}
puts "drc $drc, antenna nets $antenna, drv $drv"
puts "violations = [expr {$drc + $antenna + $drv}]"

# worst slack over both corners
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach corner {slow fast} {
    puts "$corner corner: setup [format %.3f [sta::worst_slack -max -corner $corner]] ns,\
        hold [format %.3f [sta::worst_slack -min -corner $corner]] ns"
}
puts "worst_slack_ns = [format %.3f [expr {min($setup, $hold)}]]"

# derate as timed: the worst register-to-register arrivals with the flow's sdc against the same without derate
proc arrival {kind corner} {
    set ends [find_timing_paths -path_delay $kind -corner $corner -from [all_registers -clock_pins] \
        -to [all_registers -data_pins] -sort_by_slack -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no register-to-register path"
    }
    return [[[lindex $ends 0] path] arrival]
}
set late [arrival max slow]
set early [arrival min fast]
unset_timing_derate
set late_pct [expr {100.0 * ($late / [arrival max slow] - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early / [arrival min fast])}]
puts "derate from the timed paths: late [format %.2f $late_pct] %, early [format %.2f $early_pct] %"
puts "derate_pct = [format %.2f [expr {min($late_pct, $early_pct)}]]"
