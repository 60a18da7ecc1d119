# every block behavioural, oscillator and divider from the plan's figures, retimer at the real-number
# model's default delays
name = "loop_step1_behavioural"
oscillator = "plan"
divider = "plan"
retimer_timing = "model"

[blocks]
bias = "behavioural"
pfd = "behavioural"
cp = "behavioural"
qnc_dac = "behavioural"
loop_filter = "behavioural"
retimer = "behavioural"
