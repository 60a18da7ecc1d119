# every block behavioural, oscillator fitted to transistor runs of the ring at the corner, divider from the plan
name = "loop_step4_fitted_ring"
oscillator = "fitted"
divider = "plan"

[blocks]
bias = "behavioural"
pfd = "behavioural"
cp = "behavioural"
qnc_dac = "behavioural"
loop_filter = "behavioural"
retimer = "behavioural"
