# bias, pump and cancellation DAC as transistors; PFD, filter and retiming behavioural
name = "loop_step2_pump"
oscillator = "plan"
divider = "plan"

[blocks]
bias = "transistor"
pfd = "behavioural"
cp = "transistor"
qnc_dac = "transistor"
loop_filter = "behavioural"
retimer = "behavioural"
