# bias, PFD, pump, cancellation DAC and loop filter as transistors, oscillator and divider fitted to their
# transistor runs at the corner; retiming behavioural (the settle bench's own setting)
name = "loop_step5_front_fitted"
oscillator = "fitted"
divider = "fitted"

[blocks]
bias = "transistor"
pfd = "transistor"
cp = "transistor"
qnc_dac = "transistor"
loop_filter = "transistor"
retimer = "behavioural"
