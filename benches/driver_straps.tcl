#!/usr/bin/env tclsh
# Usage: tclsh benches/driver_straps.tcl
# Run by signoff with SIGNOFF_NETLIST and SIGNOFF_DIR set; reads the GDS that make layout
# writes, and the legs of each group in the netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_env.tcl]
set bench::name driver_straps
namespace import bench::fail bench::need

# SETTINGS
# The legs of code 12 with the three enables, where both halves sit at 50 ohm at tt.
set code 12
set gds [file join $root build layout sst_driver.gds]
set tech [file join [need PDK_ROOT] sky130A libs.tech magic sky130A.tech]
lassign [bench::inputs] header netlist dir
set layout_python [need PYTHON_EXE]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
foreach file [list $gds $tech] {
    if {![file readable $file]} { fail "cannot read $file" }
}
file mkdir [file join $dir networks]

# NETWORKS AND RESISTANCE
if {[catch {exec $layout_python [file join $root layout sst_driver_straps.py] $gds $tech \
        $netlist [file join $dir networks] --code $code 2>@1} report]} {
    fail "layout/sst_driver_straps.py failed: $report"
}
puts $report
if {[catch {exec $python -m model.straps [file join $dir networks] 2>@1} report]} {
    fail "model.straps failed: $report"
}
puts $report
exit 0
