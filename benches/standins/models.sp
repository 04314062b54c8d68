* Shared models of the behavioural stand-ins. Bench use only.
.model sw_on sw(vt=0.9 vh=0.05 ron=1 roff=1e9)
.model sw_low sw(vt=0.9 vh=0.05 ron=1e9 roff=1)
.model adc_sb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model dac_sb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=30p t_fall=30p)
.model inv_sb d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model and_sb d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model or_sb d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model dff_sb d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model latch_sb d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p data_load=1f enable_load=1f set_load=1f reset_load=1f)
