.subckt divider vdd vss ck mod4 mod3 mod2 mod1 mod0 out

* the output rises on the last clock edge of a cycle and falls two edges later, when the next
* modulus is taken, as the 2/3 chain samples it
alow low low_level
.model low_level d_pulldown
.model count_low d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model count_high d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model gate_xnor d_xnor(rise_delay=1p fall_delay=1p)

* edge count, starting at 20 of a 31 count
acount4 next4 ck low low edges4 edgesb4 count_high
acount3 next3 ck low low edges3 edgesb3 count_low
acount2 next2 ck low low edges2 edgesb2 count_high
acount1 next1 ck low low edges1 edgesb1 count_low
acount0 next0 ck low low edges0 edgesb0 count_low

* count plus one
acarry1 [edges1 edges0] carry1 gate_and
acarry2 [edges2 carry1] carry2 gate_and
acarry3 [edges3 carry2] carry3 gate_and
asum1 [edges1 edges0] sum1 gate_xor
asum2 [edges2 carry1] sum2 gate_xor
asum3 [edges3 carry2] sum3 gate_xor
asum4 [edges4 carry3] sum4 gate_xor

* last edge of the cycle
amatch4 [sum4 length4] match4 gate_xnor
amatch3 [sum3 length3] match3 gate_xnor
amatch2 [sum2 length2] match2 gate_xnor
amatch1 [sum1 length1] match1 gate_xnor
amatch0 [edgesb0 length0] match0 gate_xnor
alast [match4 match3 match2 match1 match0] last gate_and

* next count, zero after the last edge
anext4 [sum4 ~last] next4 gate_and
anext3 [sum3 ~last] next3 gate_and
anext2 [sum2 ~last] next2 gate_and
anext1 [sum1 ~last] next1 gate_and
anext0 [edgesb0 ~last] next0 gate_and

* modulus taken on the second edge of the cycle
asecond [edges0 edgesb1 edgesb2 edgesb3 edgesb4] second gate_and
atake [second ~last] take gate_and
akeep4 [~take length4] keep4 gate_and
akeep3 [~take length3] keep3 gate_and
akeep2 [~take length2] keep2 gate_and
akeep1 [~take length1] keep1 gate_and
akeep0 [~take length0] keep0 gate_and
anew4 [take mod4] new4 gate_and
anew3 [take mod3] new3 gate_and
anew2 [take mod2] new2 gate_and
anew1 [take mod1] new1 gate_and
anew0 [take mod0] new0 gate_and
alength_next4 [keep4 new4] length_next4 gate_or
alength_next3 [keep3 new3] length_next3 gate_or
alength_next2 [keep2 new2] length_next2 gate_or
alength_next1 [keep1 new1] length_next1 gate_or
alength_next0 [keep0 new0] length_next0 gate_or
alength4 length_next4 ck low low length4 lengthb4 count_high
alength3 length_next3 ck low low length3 lengthb3 count_high
alength2 length_next2 ck low low length2 lengthb2 count_high
alength1 length_next1 ck low low length1 lengthb1 count_high
alength0 length_next0 ck low low length0 lengthb0 count_high

* output state and the fitted clock-to-output delay, less the state flop's 2 ps
ahold [state ~second] hold gate_and
astate_next [last hold] state_next gate_or
astate state_next ck low low state stateb count_low
adelay state out output_delay
.model output_delay d_buffer(rise_delay={divider_delay-2p} fall_delay={divider_delay-2p})
.ends divider
