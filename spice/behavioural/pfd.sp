.subckt pfd vdd vss ref div en force_up force_dn up upb dn dnb

* the force inputs are not modelled
ainputs [ref div en] [ref_state div_state enabled] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh high high_level
.model high_level d_pullup
alow low low_level
.model low_level d_pulldown
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
aup high ref_state low clear up_state upb_state flop
adn high div_state low clear dn_state dnb_state flop
areset [up_state dn_state] both reset_delay
.model reset_delay d_and(rise_delay=80p fall_delay=20p)
aclear [both ~enabled] clear clear_gate
.model clear_gate d_or(rise_delay=1p fall_delay=1p)
aoutputs [up_state upb_state dn_state dnb_state] [up upb dn dnb] output
.model output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.ends pfd
