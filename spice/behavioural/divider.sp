* the divider's count is the real-number model's counting module, ronspire_divider_count, which the
* settle deck runs through d_cosim together with the modulator (settle_cosim.so; ngspice crashes with
* two cosimulation libraries or instances in one deck); this level adds the fitted clock-to-output
* delay, less the cosimulation's 1 ps
.subckt divider count out
adelay count out output_delay
.model output_delay d_buffer(rise_delay={divider_delay-1p} fall_delay={divider_delay-1p})
.ends divider
