* receiver: bench model of the far end, pad and ESD load and a switched 100 ohm termination
* The termination of a pair is switched in 20 ns after both its pins fall below
* 450 mV and out as soon as both rise above 880 mV. Between the two it holds.
.subckt receiver dp dn cp cn ref

* PAD AND ESD
cdp dp ref 200f
cdn dn ref 200f
ccp cp ref 200f
ccn cn ref 200f

* TERMINATIONS
xdata dp dn ref receiver_termination
xclock cp cn ref receiver_termination
.ends

.subckt receiver_termination p n ref

* LEVEL DETECTORS
a450 [p n] [p_over450 n_over450] receiver_450
a880 [p n] [p_over880 n_over880] receiver_880
ap_low p_over450 p_low receiver_inverter
an_low n_over450 n_low receiver_inverter
aboth_low [p_low n_low] both_low receiver_and
aboth_high [p_over880 n_over880] both_high receiver_and

* Only the rising edge is delayed, so a pair that leaves LP-00 within 20 ns
* never terminates.
adelay both_low set receiver_enable_delay

* STATE
apull tie receiver_tie
astate tie tie set both_high terminate terminate_b receiver_state
abridge [terminate] [control] receiver_control
aswitch %vd(control ref) %gd(p n) receiver_switch
.ends

.model receiver_450 adc_bridge(in_low=0.449 in_high=0.451 rise_delay=10p fall_delay=10p)
.model receiver_880 adc_bridge(in_low=0.879 in_high=0.881 rise_delay=10p fall_delay=10p)
.model receiver_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model receiver_and d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model receiver_enable_delay d_buffer(rise_delay=20n fall_delay=10p input_load=1f)
.model receiver_tie d_pulldown(load=1f)
.model receiver_state d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model receiver_control dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p)
.model receiver_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e9 r_on=100 log=TRUE)
