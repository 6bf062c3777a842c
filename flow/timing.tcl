# worst paths of the routed logic with one Liberty corner loaded
foreach name {FLOW_RESULTS TIMING_LIBERTY TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set liberty $::env(TIMING_LIBERTY)
set report $::env(TIMING_REPORT)

read_liberty $liberty
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# unannotated drivers that drive something
# the tree's dummy loads and spare tie outputs drive nothing and are left out
# of the count, and a pin without a net comes back as NULL, not as an empty list
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set loaded 0
foreach line [split $listing \n] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set driver [get_pins -quiet $name]
    if {[llength $driver] == 0} {
        set driver [get_ports -quiet $name]
    }
    if {[llength $driver] == 0} {
        puts stderr "timing.tcl: cannot find the unannotated driver $name"
        exit 1
    }
    set net [get_nets -quiet -of_objects $driver]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0 || [llength [get_ports -quiet -of_objects $net]] > 0} {
        incr loaded
    }
}

set out [open $report w]
puts $out "library [file rootname [file tail $liberty]]"
puts $out "parasitics [file tail $results/6_final.spef]"
puts $out "unannotated loaded drivers $loaded"
close $out

report_checks -path_delay max -group_path_count 1 -digits 3 >> $report
report_checks -path_delay min -group_path_count 1 -digits 3 >> $report
