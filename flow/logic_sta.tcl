# Usage: sta -no_init -exit flow/logic_sta.tcl, with LOGIC_LIBERTY, LOGIC_NETLIST and LOGIC_SDC set.
foreach name {LOGIC_LIBERTY LOGIC_NETLIST LOGIC_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    if {![file readable $::env($name)]} { error "cannot read $::env($name)" }
}

read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design sirdo_logic
read_sdc $::env(LOGIC_SDC)

# An unclocked register, a port without a delay or an unconstrained endpoint would
# drop paths from the slack, so any of them stops the run.
if {![check_setup -verbose]} { error "check_setup found unconstrained paths" }

# FIGURES
puts "cells = [llength [get_cells *]]"
puts "flip_flops = [llength [all_registers -edge_triggered]]"
puts "latches = [llength [all_registers -level_sensitive]]"
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]

# WORST SETUP BY BLOCK
# Endpoints are grouped by the instance of sirdo_logic that holds them, ports apart.
set worst [dict create]
foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
        -unique_paths_to_endpoint] {
    set name [get_full_name [$end pin]]
    if {![regexp {^([A-Za-z_0-9]+)\.} $name -> block]} { set block ports }
    set slack [expr {[$end slack] * 1e9}]
    if {![dict exists $worst $block] || $slack < [dict get $worst $block]} { dict set worst $block $slack }
}
puts "setup slack by block:"
foreach block [lsort [dict keys $worst]] {
    puts [format "  %-14s %8.3f" $block [dict get $worst $block]]
}

# WORST PATHS
set ends [find_timing_paths -path_delay max -sort_by_slack -group_path_count 1]
if {[llength $ends] == 0} { error "no setup path found" }
puts "worst setup path:"
report_checks -path_delay max -to [[lindex $ends 0] pin] -digits 3
puts "setup endpoints:"
report_checks -path_delay max -group_path_count 12 -endpoint_path_count 1 -format end -digits 3
puts "hold endpoints:"
report_checks -path_delay min -group_path_count 3 -endpoint_path_count 1 -format end -digits 3
