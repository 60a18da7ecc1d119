* the settle run's retimer model on the buffered clock and divider output, sensed at mid-supply
.model retimer_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aretimer_sense [retimer_clock div] [d_retimer_clock d_div] retimer_sense
xretimer vdd 0 d_retimer_clock d_div vdd fire sample retimer
