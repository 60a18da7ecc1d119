.subckt retimer vdd vss ck div en fire sample

* fire in the first clock cycle after div rises, sample in the third
aenable [en] [enabled] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alow low low_level
.model low_level d_pulldown
.model stage d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
astage0 div ck low low stage0 stageb0 stage
astage1 stage0 ck low low stage1 stageb1 stage
astage2 stage1 ck low low stage2 stageb2 stage
astage3 stage2 ck low low stage3 stageb3 stage
afire [stage0 stageb1 enabled] fire_state gate_and
asample [stage2 stageb3 enabled] sample_state gate_and
aoutput [fire_state sample_state] [fire sample] output
.model output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.ends retimer
