* the run's setup include sets retimer_fire_delay and retimer_sample_delay (s), the transistor
* retimer's delays from the clock edge to each output's mid-supply crossing
.subckt retimer vdd vss ck div en fire sample

* as the real-number model: capture div on the first clock edge after it, fire from the second edge
* for one period and sample from the fourth
aenable [en] [enabled] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alow low low_level
.model low_level d_pulldown
.model stage d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
acaptured div ck low low captured captured_n stage
aprevious captured ck low low previous previous_n stage
anew [captured previous_n] new gate_and
afiring new ck low low firing firing_n stage
awaited firing ck low low waited waited_n stage
asampling waited ck low low sampling sampling_n stage
afire [firing enabled] fire_state fire_gate
asample [sampling enabled] sample_state sample_gate
aoutput [fire_state sample_state] [fire sample] output
.model output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* the fitted delay less the clock's 1 ps on its way in (the ring model's opposite-phase inverter, or
* the sensing bridge), the flop's 2 ps and half the output's 20 ps ramp
.model fire_gate d_and(rise_delay={retimer_fire_delay-13p} fall_delay={retimer_fire_delay-13p})
.model sample_gate d_and(rise_delay={retimer_sample_delay-13p} fall_delay={retimer_sample_delay-13p})
.ends retimer
