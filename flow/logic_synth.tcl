# Usage: yosys -c flow/logic_synth.tcl, with FLOW_HOME, LOGIC_SDC and LOGIC_OUT set.
yosys -import

foreach name {FLOW_HOME LOGIC_SDC LOGIC_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set platform [file join $::env(FLOW_HOME) platforms sky130hd]
set scripts [file join $::env(FLOW_HOME) scripts]
set out $::env(LOGIC_OUT)
set liberty [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach file [list $liberty [file join $platform config.mk] [file join $platform cells_adders_hd.v] \
        [file join $platform cells_latch_hd.v] [file join $platform cells_clkgate_hd.v] \
        [file join $::env(FLOW_HOME) platforms common lcu_kogge_stone.v] [file join $scripts abc_speed.script] \
        $::env(LOGIC_SDC)] {
    if {![file readable $file]} { error "cannot read $file" }
}

# FLOW SETTINGS
# The platform's dont-use cells, and the clock period that the flow hands to abc: the
# first -period or clk_period in the SDC, in the SDC's own unit, as the stock flow does.
set text [read [set handle [open [file join $platform config.mk]]]][close $handle]
if {![regexp {export DONT_USE_CELLS \+=((?:[^\n]*\\\n)*[^\n]*)} $text -> cells]} {
    error "no DONT_USE_CELLS in the platform's config.mk"
}
set dont_use {}
foreach cell [string map {\\ { }} $cells] { lappend dont_use -dont_use $cell }
if {[llength $dont_use] < 10} { error "only [expr {[llength $dont_use] / 2}] dont-use cells read" }

set text [read [set handle [open $::env(LOGIC_SDC)]]][close $handle]
if {![regexp -line {^set\s+clk_period\s+(\S+)|-period\s+(\S+)} $text -> first second]} {
    error "no clock period in $::env(LOGIC_SDC)"
}
set period "$first$second"

set constr [file join $out abc.constr]
set handle [open $constr w]
puts $handle "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $handle "set_load 5"
close $handle

# READ
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $liberty
foreach file [lsort [glob [file join $root rtl *.sv]]] {
    read_verilog -defer -sv $file
}
read_verilog -defer [file join $platform cells_clkgate_hd.v]
hierarchy -check -top sirdo_logic

# COARSE AND FINE SYNTHESIS
set extra_map [list -extra-map [file join $::env(FLOW_HOME) platforms common lcu_kogge_stone.v]]
synth -flatten -run :fine {*}$extra_map
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
synth -top sirdo_logic -run fine: {*}$extra_map
chformal -remove
delete t:\$print
yosys rename -wire
opt -purge

# MAPPING
extract_fa
techmap -map [file join $platform cells_adders_hd.v]
techmap
opt -fast -purge
techmap -map [file join $platform cells_latch_hd.v]
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -script [file join $scripts abc_speed.script] -liberty $liberty {*}$dont_use -constr $constr -D $period
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

# CHECKS AND NETLIST
tee -o [file join $out synth_check.txt] check
tee -o [file join $out synth_stat.txt] stat -liberty $liberty
check -assert -mapped
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp*
write_verilog -nohex -nodec [file join $out sirdo_logic.v]
