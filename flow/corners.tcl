set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# worst slack at each corner
# find_timing_paths gives the worst end of each path group, in group order
foreach corner $::env(CORNERS) {
    foreach {side check} {max setup min hold} {
        set worst ""
        foreach end [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1] {
            set slack [$end slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            error "no $check path at the $corner corner"
        }
        puts $report "$check $corner [sta::format_time $worst 4]"
    }
}

# size
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} {
        incr cells
    }
}
puts $report "cells $cells"
puts $report "area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"

# power in lock at 1.6 GHz, with fb_clk at the reference rate, div4_clk at 400 MHz and
# each input toggling on one clock cycle in ten
create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
create_clock -name div4_clk -period 2.5 [get_ports div4_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
foreach corner $::env(CORNERS) {
    set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
    puts $report "power_mw $corner [format %.4f [expr {$total * 1e3}]]"
}

close $report
