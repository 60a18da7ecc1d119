# Behavioural retiming one nanosecond late

In the first behavioural loop the fire pulse came 1 ns after the oscillator edge that should start it and lasted two oscillator periods, and the loop did not lock. The XSPICE d_dff adds its rise_delay and fall_delay (1 ns by default) to clk_delay. Every digital model in the loop decks now sets rise_delay and fall_delay explicitly.
