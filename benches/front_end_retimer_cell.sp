* transistor retimer on the buffered clock and divider output, reset
xretimer vdd 0 retimer_clock div vdd fire sample retimer
.ic v(xretimer.captured_n)={vdd} v(xretimer.previous)=0 v(xretimer.firing)=0 v(xretimer.waited_n)={vdd}
+ v(xretimer.sampling)=0
