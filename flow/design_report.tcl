# each corner's worst slack, as for the sequencer
source [file join [file dirname [info script]] corner_slack.tcl]

# register to register only, for the fastest clock the design would close at
set report $::env(REPORTS_DIR)/6_register_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish report_checks -path_delay $delay -scenes $corner"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -scenes $corner -from [all_registers -clock_pins] \
            -to [all_registers -data_pins] -format slack_only >> $report
    }
}

# cells other than fillers, and the clock period
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set channel [open $::env(REPORTS_DIR)/6_cells.rpt w]
puts $channel "cell_count $count"
puts $channel [format "cell_area_um2 %.3f" $area]
puts $channel "clock_period_ns [get_property [get_clocks clk] period]"
close $channel
