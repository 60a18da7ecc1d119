front end charge balance: bias, PFD, pump, DAC and filter over four reference cycles

* Run the retimer as the settle run's model: its fire and sample pulses set when the charges land on
* Cs, not how much. Against the transistor cell the balance gap moved by 1.3 ps at tt, at 41% of the
* cost, since the cell switches at the clock rate and needs a 5 ps step. The model comes first,
* because ngspice keeps the first definition of a subcircuit.
.include ../spice/behavioural/retimer.sp
* front_end_setup.sp includes the kit header and the cell netlists, and sets vdd, period (retimer
* clock period, s), retimer_fire_delay and retimer_sample_delay (s), icp7..icp0 (pump code bits, 0 or
* 1), reference0..reference3 and divider0..divider3 (edge times, s), enable (s) and stop (s)
.include front_end_setup.sp

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period/2-20e-12} {period})
xclock vdd 0 clock_source retimer_clock ckbuf

* 2 ns reference pulses and two-period divider pulses with 20 ps edges
vref ref_source 0 pwl(0 0
+ {reference0-10e-12} 0 {reference0+10e-12} {vdd} {reference0+1.99e-9} {vdd} {reference0+2.01e-9} 0
+ {reference1-10e-12} 0 {reference1+10e-12} {vdd} {reference1+1.99e-9} {vdd} {reference1+2.01e-9} 0
+ {reference2-10e-12} 0 {reference2+10e-12} {vdd} {reference2+1.99e-9} {vdd} {reference2+2.01e-9} 0
+ {reference3-10e-12} 0 {reference3+10e-12} {vdd} {reference3+1.99e-9} {vdd} {reference3+2.01e-9} 0)
xref vdd 0 ref_source ref ckbuf
vdiv div_source 0 pwl(0 0
+ {divider0-10e-12} 0 {divider0+10e-12} {vdd} {divider0+2*period-10e-12} {vdd} {divider0+2*period+10e-12} 0
+ {divider1-10e-12} 0 {divider1+10e-12} {vdd} {divider1+2*period-10e-12} {vdd} {divider1+2*period+10e-12} 0
+ {divider2-10e-12} 0 {divider2+10e-12} {vdd} {divider2+2*period-10e-12} {vdd} {divider2+2*period+10e-12} 0
+ {divider3-10e-12} 0 {divider3+10e-12} {vdd} {divider3+2*period-10e-12} {vdd} {divider3+2*period+10e-12} 0)
xdiv vdd 0 div_source div ckbuf
venable enable 0 pwl(0 0 {enable} 0 {enable+20e-12} {vdd})

* pump code from the run, DAC code at mid-scale
vicp7 icp7 0 {icp7*vdd}
vicp6 icp6 0 {icp6*vdd}
vicp5 icp5 0 {icp5*vdd}
vicp4 icp4 0 {icp4*vdd}
vicp3 icp3 0 {icp3*vdd}
vicp2 icp2 0 {icp2*vdd}
vicp1 icp1 0 {icp1*vdd}
vicp0 icp0 0 {icp0*vdd}
vcode7 code7 0 {vdd}
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xbias vdd 0 vdd iref_cp iref_ring bias
Nring_load iref_ring iref_ring 0 0 nmos_lvt l=20n nfin=1
xpfd vdd 0 ref div enable 0 0 up upb dn dnb pfd
xcp vdd 0 iref_cp icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb pump_out dump vbn cp
xdac vdd 0 vbn fire enable code7 code6 code5 code4 code3 code2 code1 code0 sample pump_out dump qnc_dac
vsense pump_out in 0
xfilter vdd 0 in vctrl c1 sample 0 0 0 0 0 0 0 loop_filter

* retimer model on the buffered clock and divider output, sensed at mid-supply
.model retimer_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aretimer_sense [retimer_clock div] [d_retimer_clock d_div] retimer_sense
xretimer vdd 0 d_retimer_clock d_div vdd fire sample retimer

* filter near the lock voltage, PFD reset, DAC register at code 128
.ic v(in)=0.31 v(vctrl)=0.31 v(xfilter.filter)=0.31 v(c1)=0.31
.ic v(xpfd.up_arm)=0 v(xpfd.up_n)={vdd} v(xpfd.dn_arm)=0 v(xpfd.dn_n)={vdd}
.ic v(xdac.held7)={vdd} v(xdac.notheld7)=0 v(xdac.held6)=0 v(xdac.notheld6)={vdd}
+ v(xdac.held5)=0 v(xdac.notheld5)={vdd} v(xdac.held4)=0 v(xdac.notheld4)={vdd}
+ v(xdac.held3)=0 v(xdac.notheld3)={vdd} v(xdac.held2)=0 v(xdac.notheld2)={vdd}
+ v(xdac.held1)=0 v(xdac.notheld1)={vdd} v(xdac.held0)=0 v(xdac.notheld0)={vdd}

* xtrtol 7 for the bridges' code models, which otherwise set trtol to 1
* rshunt gives the stack nodes between two off devices the conductance that the OSDI devices leave
* out; without it the operating point failed at ff. At 1e10 Ohm the run then stopped at the enable
* edge at ff with the timestep too small, once the clock buffer's pull-down grew; 1e9 Ohm loads a node
* by under 0.7 nA.
.options method=gear maxord=2 chgtol=1e-17 klu xtrtol=7 rshunt=1e9
.tran 1p {stop} 0 50p

.control
set wr_singlescale
run
wrdata front.txt i(vsense) v(div) v(ref) v(xcp.vbp) v(xcp.vbpup) v(vbn)
rusage all
quit
.endc
.end
