#!/usr/bin/env tclsh
# Usage: tclsh benches/retime.tcl
# Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_env.tcl]
set bench::name retime
namespace import bench::fail bench::need

# SETTINGS
lassign [bench::inputs] header netlist dir
set corner [need SIGNOFF_CORNER]

if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
    set vdd $::env(SIGNOFF_VDD)
} else {
    set text [read [set handle [open $header]]][close $handle]
    if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*([0-9.]+)} $text -> vdd]} {
        fail "no vdd in SIGNOFF_VDD or in $header"
    }
}
set half [expr {$vdd / 2.0}]

# NIBBLE DELAY
# The nibble's delay after the ck250 crossing, chosen by the corner's process and
# applied in the adc_bridge that clocks the co-simulated logic. At the slow process it
# is the nibble budget of the logic's SDC, against which the flow times the nibble. At
# tt and ff it is the clock-to-output of the sky130_fd_sc_hd dfrtp_1 tables at about
# 5 fF (tt_025C_1v80, ff_n40C_1v95).
set sdc [file join $root flow sirdo_logic.sdc]
if {[catch {open $sdc} handle]} { fail "cannot read $sdc" }
set text [read $handle][close $handle]
if {![regexp -line {^set nibble_budget_ns ([0-9]+\.[0-9]+)\s*$} $text -> budget_ns]} {
    fail "no nibble_budget_ns line in $sdc"
}
array set flop_delay_ps [list tt 350 ss [expr {round($budget_ns * 1000)}] ff 200]
set process [need SIGNOFF_PROCESS]
if {![info exists flop_delay_ps($process)]} { fail "no flop delay for process $process" }
set flop_delay $flop_delay_ps($process)
puts stderr "retime: nibble delay $flop_delay ps"

# Timeline in ns. Reset ends between ck125 edges, so byte 1 leaves at 16 ns and
# byte n at 16 + 8 (n - 1). Bytes 1 to 11 are 0xB8, 0x01 ... 0x80, 0xB8, 0x00.
# The masters take a byte's first pair 5 ns after its launch, and the slack
# window opens at the first rise-launched pair.
set reset_end 12
set first_launch 16
set bytes {0xB8 0x01 0x02 0x04 0x08 0x10 0x20 0x40 0x80 0xB8 0x00}
set stop [expr {$first_launch + 8 * [llength $bytes] + 8}]
set window_start [expr {$first_launch + 4}]

# LOGIC
set vvp [file join $dir retime_logic.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root benches retime_logic.sv] \
        [file join $root rtl serializer_8to4.sv] >& [file join $dir iverilog.log]} message]} {
    fail "iverilog failed ($message); see [file join $dir iverilog.log]"
}

# DECK
set probes {ck500i ck500 ck500b xser.pair_even xser.pair_odd xser.me_q xser.mo_q
    xser.so_q even odd data}
set deck [open [file join $dir retime.sp] w]
puts $deck "* Retiming testbench, corner $corner
.include $header
.include $netlist

vvdd vdd 0 dc $vdd

* CLOCKS
[bench::clock_source ck500i $vdd]
[bench::clock_source ck250 $vdd ck250_in]
[bench::clock_source ck125 $vdd]
cck125 ck125 0 20f

* LOGIC
vrst rst_src 0 pwl(0 0 ${reset_end}n 0 [expr {$reset_end + 0.05}]n $vdd)
.model logic_in adc_bridge(in_low=$half in_high=$half rise_delay=${flop_delay}p fall_delay=${flop_delay}p)
.model logic_out dac_bridge(out_low=0 out_high=$vdd out_undef=$half input_load=1f t_rise=100p t_fall=100p)
.model logic d_cosim(delay=1p simulation=\"ivlng\" sim_args=\[\"retime_logic.vvp\"\])
alogic_in \[rst_src ck250_in ck125\] \[drst dck250 dck125\] logic_in
alogic \[drst dck250 dck125\] \[dd3 dd2 dd1 dd0\] logic
alogic_out \[dd3 dd2 dd1 dd0\] \[d3_src d2_src d1_src d0_src\] logic_out
rd3 d3_src d3 100
rd2 d2_src d2 100
rd1 d1_src d1 100
rd0 d0_src d0 100

* SERIALISER AND MUX
xck250 ck250_in ck250 ck250b vdd 0 clock_buffer
xck500 ck500i ck500 ck500b vdd 0 clock_buffer
xser d0 d1 d2 d3 ck250 ck250b ck500 ck500b even odd vdd 0 ser4to2
xmux even odd ck500 ck500b data vdd 0 mux2to1

* PRE-DRIVER INPUT
* A first-cut pre-driver's first inverter, about 10 fF.
xload_n data_b data 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* Estimated clock routing across the serialiser and mux, as in the lane.
cw250 ck250 0 6f
cw250b ck250b 0 6f
cw500 ck500 0 6f
cw500b ck500b 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p ${stop}n
wrdata retime_waves.txt [join [lmap probe $probes {format v(%s) $probe}]]
.endc
.end"
close $deck

# SIMULATION
bench::ngspice $dir retime.sp [file join $dir retime.log] retime_waves.txt
set waves [file join $dir retime_waves.txt]

# CROSSINGS
# Every crossing of vdd/2 in ns, linearly interpolated, split by direction.
set handle [open $waves]
set heading [gets $handle]
set columns [llength $heading]
if {$columns != [llength $probes] + 1} { fail "retime_waves.txt has columns: $heading" }
foreach probe $probes {
    set rises($probe) {}
    set falls($probe) {}
}
set previous {}
while {[gets $handle line] >= 0} {
    if {[llength $line] != $columns} { continue }
    if {$previous ne {}} {
        set t0 [lindex $previous 0]
        set t1 [lindex $line 0]
        set column 1
        foreach probe $probes {
            set v0 [lindex $previous $column]
            set v1 [lindex $line $column]
            if {($v0 < $half) != ($v1 < $half)} {
                set t [expr {($t0 + ($t1 - $t0) * ($half - $v0) / ($v1 - $v0)) * 1e9}]
                if {$v1 > $v0} { lappend rises($probe) $t } else { lappend falls($probe) $t }
            }
            incr column
        }
    }
    set previous $line
}
close $handle
foreach probe $probes {
    set both($probe) [lsort -real [concat $rises($probe) $falls($probe)]]
    if {[llength $both($probe)] == 0} { fail "$probe never crosses vdd/2" }
}

# Crossing times of a clock pair: the earlier or the later phase at each edge.
proc edges {true_edges complement_edges pick} {
    set result {}
    foreach t $true_edges {
        set nearest {}
        foreach c $complement_edges {
            if {abs($c - $t) < 0.25} { set nearest $c; break }
        }
        if {$nearest eq {}} { fail "no complement clock edge near $t ns" }
        lappend result [expr {$pick eq "early" ? min($t, $nearest) : max($t, $nearest)}]
    }
    return $result
}

proc last_before {times t span} {
    set found {}
    foreach x $times {
        if {$x > $t} { break }
        if {$x > $t - $span} { set found $x }
    }
    return $found
}

proc first_after {times t span} {
    foreach x $times {
        if {$x >= $t} { return [expr {$x < $t + $span ? $x : {}}] }
    }
    return {}
}

# Worst setup and hold in ps of one data node against its setup and hold edges.
proc slack {name data setup_edges hold_edges} {
    global window_start stop
    set setup {}
    set hold {}
    foreach t $setup_edges {
        if {$t < $window_start || $t > $stop - 2} { continue }
        set last [last_before $data $t 2.0]
        if {$last ne {}} { lappend setup [expr {($t - $last) * 1000}] }
    }
    foreach t $hold_edges {
        if {$t < $window_start || $t > $stop - 2} { continue }
        set next [first_after $data $t 2.0]
        if {$next ne {}} { lappend hold [expr {($next - $t) * 1000}] }
    }
    if {[llength $setup] == 0 || [llength $hold] == 0} { fail "no data edges at $name" }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# SLACK
# Times are crossings of vdd/2. A latch closes when the earlier of its two clock
# phases crosses (for setup) or the later one (for hold). Setup slack is the closing
# crossing minus the last crossing of the latch's data node in the 2 ns before it.
# Hold slack is the first data crossing in the 2 ns after the closing crossing, minus
# that crossing. A mux input is measured the same way, setup to the edge that selects
# it and hold to the edge that deselects it. The latch's own setup and hold times are
# not subtracted, and an edge with no data crossing in its window is skipped. The
# worst over the run is printed for me, se, mo, so, lo, mux even and mux odd, in that
# order, with the names on stderr.
#
# ck500 high opens the masters, the odd delay latch and the mux's even input.
set rise_early [edges $rises(ck500) $falls(ck500b) early]
set rise_late [edges $rises(ck500) $falls(ck500b) late]
set fall_early [edges $falls(ck500) $rises(ck500b) early]
set fall_late [edges $falls(ck500) $rises(ck500b) late]
set checks [list \
    me xser.pair_even $fall_early $fall_late \
    se xser.me_q $rise_early $rise_late \
    mo xser.pair_odd $fall_early $fall_late \
    so xser.mo_q $rise_early $rise_late \
    lo xser.so_q $fall_early $fall_late \
    mux_even even $rise_early $fall_late \
    mux_odd odd $fall_early $rise_late]
set figures {}
foreach {name node setup_edges hold_edges} $checks {
    lassign [slack $name $both($node) $setup_edges $hold_edges] setup hold
    puts stderr [format "retime: %-8s setup %7.1f ps  hold %7.1f ps" $name $setup $hold]
    lappend figures [format "setup_slack_ps = %.1f" $setup] [format "hold_slack_ps = %.1f" $hold]
}

# BIT ORDER
# Bit k of the byte sent at t0 is on the pins from t0 + 6 + k ns plus the path delay,
# the median delay from a ck500i crossing to the next data crossing. Each bit is
# read at the centre of its UI.
set clock_edges $both(ck500i)
set delays {}
foreach t $both(data) {
    if {$t < $window_start} { continue }
    set edge [last_before $clock_edges $t 1.0]
    if {$edge ne {}} { lappend delays [expr {$t - $edge}] }
}
if {[llength $delays] == 0} { fail "no data edges after $window_start ns" }
set delays [lsort -real $delays]
set latency [lindex $delays [expr {[llength $delays] / 2}]]
puts stderr [format "retime: clock to data %.1f ps" [expr {$latency * 1000}]]

set handle [open $waves]
gets $handle
set samples {}
set launch $first_launch
foreach byte $bytes {
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend samples [expr {($launch + 6 + $bit + 0.5 + $latency) * 1e-9}] [expr {($byte >> $bit) & 1}]
    }
    incr launch 8
}
set order_errors 0
set index 0
set data_column [expr {[lsearch $probes data] + 1}]
set previous {}
while {[gets $handle line] >= 0 && $index < [llength $samples]} {
    if {[llength $line] != $columns} { continue }
    set when [lindex $samples $index]
    while {[lindex $line 0] >= $when && $previous ne {}} {
        set level [expr {[lindex $previous $data_column] > $half ? 1 : 0}]
        if {$level != [lindex $samples [expr {$index + 1}]]} { incr order_errors }
        incr index 2
        if {$index >= [llength $samples]} { break }
        set when [lindex $samples $index]
    }
    set previous $line
}
close $handle
if {$index < [llength $samples]} { fail "the run ended before bit [expr {$index / 2}] was read" }
lappend figures "order_errors = $order_errors"

puts [join $figures \n]
