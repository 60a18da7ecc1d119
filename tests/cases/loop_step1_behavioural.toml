# every block behavioural, oscillator and divider from the plan's figures
name = "loop_step1_behavioural"
oscillator = "plan"
divider = "plan"

[blocks]
bias = "behavioural"
pfd = "behavioural"
cp = "behavioural"
qnc_dac = "behavioural"
loop_filter = "behavioural"
retimer = "behavioural"
