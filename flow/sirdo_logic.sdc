current_design sirdo_logic

# NIBBLE BUDGET
# Latest arrival of the nibble after the ck250 fall that launches it, at this block's
# ports. ser4to2's masters take it on the ck500i fall 1 ns after that edge. The retime
# bench at ss keeps every bit in order with 0.70 ns and loses 14 of 88 with 0.84 ns,
# where the masters miss the nibble. benches/retime.tcl delays the nibble by this
# figure at the slow process and fails without this line.
set nibble_budget_ns 0.70

# CLOCKS
create_clock -name ck125 -period 8.0 [get_ports ck125]
create_clock -name ck250 -period 4.0 [get_ports ck250]
set_clock_uncertainty 0.1 [all_clocks]

# PORTS
# The output delay is taken from the next ck250 fall, a period after the launch.
set ck125_outputs {}
foreach port [all_outputs] {
    if {![string match nibble* [get_full_name $port]]} { lappend ck125_outputs $port }
}
set_input_delay 1.6 -clock ck125 [all_inputs -no_clocks]
set_output_delay 1.6 -clock ck125 $ck125_outputs
set_output_delay [expr {4.0 - $nibble_budget_ns}] -max -clock ck250 -clock_fall [get_ports nibble*]
set_output_delay 0.0 -min -clock ck250 -clock_fall [get_ports nibble*]
set_load 0.005 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
