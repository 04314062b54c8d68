#!/usr/bin/env tclsh
# Usage: tclsh benches/driver_edges.tcl
# Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's
# SIGNOFF_* values set, or by hand with those variables pointing at another netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_env.tcl]
set bench::name driver_edges
namespace import bench::fail bench::need

# SETTINGS
# One pin at code 12 for both halves (50 ohm at tt), toggled at 500 MHz into 50 ohm to
# vddhs/2 and 200 fF, which is what each pin sees of a matched differential load and the
# far end's pad. Two periods after 4 ns of settling are measured.
lassign [bench::inputs] header netlist dir
set vdd [need SIGNOFF_VDD]
set vddhs [need SIGNOFF_VDDHS]
set corner [need SIGNOFF_CORNER]
set code 12
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

# DECK
set deck [open [file join $dir driver_edges.sp] w]
puts $deck "* sst_driver edges and pad capacitance, corner $corner
.include $header
.include $netlist

vvdd vdd 0 dc $vdd
vvddhs vddhs 0 dc $vddhs
vmid mid 0 dc [expr {$vddhs / 2.0}]

* DRIVE
* up follows the bench clock and down is its complement, each through 50 ohm.
[bench::clock_source ck500i $vdd up]
bdown down_src 0 v=$vdd-v(ck500i_src)
rdown down_src down 50
[bench::code_sources pu $code $vdd]
[bench::code_sources pd $code $vdd]
venable enable 0 dc $vdd

xdut up down pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 enable enable enable pad vddhs vdd 0 sst_driver
rload pad mid 50
cload pad 0 200f

* PAD CAPACITANCE
* A second instance with every leg off, its pad held at vddhs/2 by an AC source.
xoff 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pad_off vddhs vdd 0 sst_driver
vpad_off pad_off 0 dc [expr {$vddhs / 2.0}] ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 1 500meg 500meg
let pad_current_imag = imag(i(vpad_off))
print pad_current_imag
tran 1p 8n 0 5p
wrdata driver_edges_waves.txt v(pad)
.endc
.end"
close $deck

# RUN AND MEASURE
bench::ngspice $dir driver_edges.sp [file join $dir driver_edges.log] driver_edges_waves.txt
set log [read [set handle [open [file join $dir driver_edges.log]]]][close $handle]
if {![regexp -line {^\s*pad_current_imag\s*=\s*(\S+)} $log -> current]} {
    fail "no pad_current_imag in [file join $dir driver_edges.log]"
}
if {[catch {exec $python -m model.driver_edges [file join $dir driver_edges_waves.txt] \
        --start 4e-9 --stop 8e-9 --ac-current-imag=$current --frequency 500e6 \
        2>@1} report]} {
    fail "model.driver_edges failed: $report"
}
puts $report
