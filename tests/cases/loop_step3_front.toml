# bias, PFD, pump, cancellation DAC and loop filter as transistors; retiming, oscillator and divider behavioural
name = "loop_step3_front"
oscillator = "plan"
divider = "plan"

[blocks]
bias = "transistor"
pfd = "transistor"
cp = "transistor"
qnc_dac = "transistor"
loop_filter = "transistor"
retimer = "behavioural"
