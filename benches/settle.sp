ronspire loop settle: 500 ps reference step at N = 11.25

* settle_blocks.sp includes, for each block run behaviourally, its model from spice/behavioural, and
* spice/behavioural/ring.sp and divider.sp always; for the transistor PFD and DAC it includes
* settle_start_pfd.sp and settle_start_qnc_dac.sp, which start their state nodes in lock (PFD reset,
* register at code 128). It comes first: ngspice keeps the first definition of a subcircuit and
* ignores a later cell of the same name ("redefinition of .subckt ..., ignored").
* settle_setup.sp includes the kit header and cell netlists when a block is transistors, and sets vdd,
* rscale, cscale, cwire, control0..control7 and frequency0..frequency7 (tuning table, V and Hz),
* level5..level0 (the trim level's bits, 0 or 1),
* divider_delay and divider_rise (s), retimer_fire_delay and retimer_sample_delay (s), icp7..icp0 (pump
* code bits, 0 or 1), pump_code, control (lock voltage) and stop (s). The run folder holds reference.txt,
* reset.txt and enable.txt for d_source and settle_cosim.so, the library of the modulator and the
* divider's count.
.include settle_blocks.sp
.include settle_setup.sp

vdd vdd 0 {vdd}
.model logic_high d_pullup
.model logic_low d_pulldown
ahigh high logic_high
alow low logic_low
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* reference, reset and enable
aref [d_ref] reference_source
.model reference_source d_source(input_file="reference.txt")
areset [d_reset] reset_source
.model reset_source d_source(input_file="reset.txt")
aenable [d_enable] enable_source
.model enable_source d_source(input_file="enable.txt")
abridge_enable [d_enable] [enable] bridge
abridge_ref [d_ref] [ref_source] bridge
xref_drive vdd 0 ref_source ref ckbuf

* oscillator, divider and retimer
xring vdd 0 vctrl vtrack iref_ring 0 0 0 0 0 0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xdivider d_count d_div divider
.model divider_edge dac_bridge(out_low=0 out_high={vdd} t_rise={divider_rise} t_fall={divider_rise})
abridge_div [d_div] [div_source] divider_edge
xdiv_drive vdd 0 div_source div ckbuf
xretimer vdd 0 p5 d_div vdd fire sample retimer

* divider count on p1, and modulator at integer 11, fraction 0x400000 less its least bit, cancellation on
adigital [low high low low low low low low low low low low low low low low low low low low low low low
+ low high low high high high d_reset d_div p1]
+ [d_count d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mod4 d_mod3 d_mod2 d_mod1 d_mod0]
+ digital
.model digital d_cosim(simulation="./settle_cosim.so" delay=1p)

* front end
xbias vdd 0 vdd iref_cp iref_ring bias
vicp7 icp7 0 {icp7*vdd}
vicp6 icp6 0 {icp6*vdd}
vicp5 icp5 0 {icp5*vdd}
vicp4 icp4 0 {icp4*vdd}
vicp3 icp3 0 {icp3*vdd}
vicp2 icp2 0 {icp2*vdd}
vicp1 icp1 0 {icp1*vdd}
vicp0 icp0 0 {icp0*vdd}
xpfd vdd 0 ref div enable 0 0 up upb dn dnb pfd
xcp vdd 0 iref_cp icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb in dump vbn cp
abridge_code [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code_source7 code_source6 code_source5 code_source4 code_source3 code_source2 code_source1 code_source0] bridge
rcode7 code_source7 code7 1k
rcode6 code_source6 code6 1k
rcode5 code_source5 code5 1k
rcode4 code_source4 code4 1k
rcode3 code_source3 code3 1k
rcode2 code_source2 code2 1k
rcode1 code_source1 code1 1k
rcode0 code_source0 code0 1k
xdac vdd 0 vbn fire enable code7 code6 code5 code4 code3 code2 code1 code0 sample in dump qnc_dac
xfilter vdd 0 in vctrl c1 sample 0 level5 level4 level3 level2 level1 level0 loop_filter

* tracking path released at the trim level, vtrack at its calibration value
vlevel5 level5 0 {level5*vdd}
vlevel4 level4 0 {level4*vdd}
vlevel3 level3 0 {level3*vdd}
vlevel2 level2 0 {level2*vdd}
vlevel1 level1 0 {level1*vdd}
vlevel0 level0 0 {level0*vdd}
xtrack vdd 0 vdd 0 c1 level5 level4 level3 level2 level1 level0 vtrack track_high track_low track

* filter at the lock voltage
.ic v(in)={control} v(vctrl)={control} v(xfilter.filter)={control} v(c1)={control} v(vtrack)={vdd/2}

* xtrtol 7: with code models in the deck ngspice overrides trtol with xtrtol, default 1, which held
* every front-end edge near 0.65 ps steps; 7 is trtol's default
* rshunt as in the front-end run, for the stack nodes between two off devices
* a 100 ps maximum step stopped the run at 21 ns at tt with "Timestep too small"
.options method=gear maxord=2 chgtol=1e-17 klu xtrtol=7 rshunt=1e10
.tran 10p {stop} 0 50p

.control
set wr_singlescale
run
wrdata control.txt v(vctrl) v(in)
wrdata retimer.txt v(fire) v(sample)
eprvcd p1 d_ref d_div d_reset d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 > digital.vcd
rusage all
quit
.endc
.end
