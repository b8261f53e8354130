# ============================================================================
# corners.tcl            worst slack at each corner, area and cell count
# ============================================================================

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
        if { [llength $paths] == 0 } {
            error "corners.tcl: no $check path at corner $corner"
        }
        set slack [[lindex $paths 0] slack]
        puts $stream [format "corner %-5s %-5s slack %10.2f ps" $corner $check [sta::time_sta_ui $slack]]
    }
}

# Fill, decap and tap cells are left out of the count.
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if { [lsearch -exact {CORE_SPACER CORE_WELLTAP} [[$inst getMaster] getType]] < 0 } {
        incr cells
    }
}
puts $stream [format "cells %d" $cells]
puts $stream [format "area %.3f um2" [expr {[rsz::design_area] * 1e12}]]
close $stream
