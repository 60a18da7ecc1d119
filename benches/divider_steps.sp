divider modulus steps at the oscillator rate, loaded by the PFD and the retimer's input stage

* divider_setup.sp, written by benches/divider.py in the run folder, includes the kit header and the
* cell netlists and sets period (oscillator period) and stop; divider_schedule.txt holds d_source
* events for the modulus word mod4..mod0 and the reference, one line per change
.include divider_setup.sp
.include ../spice/divider.sp

vdd vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

* oscillator phase p1 through a buffer for the ring stage's edge and the oscillator's buffer
vp1 p1_source 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20p} {period})
xp1 vdd 0 p1_source p1 ckbuf
xbuffer1 vdd 0 p1 divider_clock ckbuf
cw_p1 p1 0 {cwire}
cw_divider_clock divider_clock 0 {cwire}

* modulus word and reference through own buffers
.model schedule d_source(input_file="divider_schedule.txt")
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
aschedule [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_ref] schedule
abridge [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_ref]
+ [mod_source4 mod_source3 mod_source2 mod_source1 mod_source0 ref_source] bridge
xmod4 vdd 0 mod_source4 mod4 ckbuf
xmod3 vdd 0 mod_source3 mod3 ckbuf
xmod2 vdd 0 mod_source2 mod2 ckbuf
xmod1 vdd 0 mod_source1 mod1 ckbuf
xmod0 vdd 0 mod_source0 mod0 ckbuf
xref vdd 0 ref_source ref ckbuf
cw_mod4 mod4 0 {cwire}
cw_mod3 mod3 0 {cwire}
cw_mod2 mod2 0 {cwire}
cw_mod1 mod1 0 {cwire}
cw_mod0 mod0 0 {cwire}
cw_ref ref 0 {cwire}

xdivider vdd_divider 0 divider_clock mod4 mod3 mod2 mod1 mod0 div divider
cw_div div 0 {cwire}

* PFD on div, as in pll_core, enabled and not forced
xpfd vdd 0 ref div vdd 0 0 up upb dn dnb pfd

* retimer's capture stage on div, in place of the whole retimer and its oscillator-rate clock buffer, which
* took 30% of the CPU time. Its clock pin is tied low: the retimer clocks on the opposite phase, so its clock
* is low whenever div moves and the stage is an inverter into the next stage's gate. Against the whole
* retimer at tt (steps 8 to 16) the output edge moved by at most 0.22 ps and its slope by at most 0.11 ps
Ncapture1 capture_stack div vdd vdd pmos_lvt l=20n nfin=1
Ncapture2 capture_first 0 capture_stack vdd pmos_lvt l=20n nfin=1
Ncapture3 capture_first div 0 0 nmos_lvt l=20n nfin=1
Ncapture5 0 capture_first 0 0 nmos_lvt l=20n nfin=2
cw_capture_stack capture_stack 0 {cwire}
cw_capture_first capture_first 0 {cwire}

* pump steering-switch gates: two 32-fin PMOS on up and upb, two 32-fin NMOS on dn and dnb, 1 fF of wire each
Nup_load1 vss_load up vss_load vdd pmos_lvt l=20n nfin=32
Nup_load2 vss_load up vss_load vdd pmos_lvt l=20n nfin=32
cup_wire up 0 1f
Nupb_load1 vss_load upb vss_load vdd pmos_lvt l=20n nfin=32
Nupb_load2 vss_load upb vss_load vdd pmos_lvt l=20n nfin=32
cupb_wire upb 0 1f
Ndn_load1 vdd_load dn vdd_load 0 nmos_lvt l=20n nfin=32
Ndn_load2 vdd_load dn vdd_load 0 nmos_lvt l=20n nfin=32
cdn_wire dn 0 1f
Ndnb_load1 vdd_load dnb vdd_load 0 nmos_lvt l=20n nfin=32
Ndnb_load2 vdd_load dnb vdd_load 0 nmos_lvt l=20n nfin=32
cdnb_wire dnb 0 1f
vload_low vss_load 0 0.3
vload_high vdd_load 0 0.3

* PFD flops armed with both outputs off
.ic v(xpfd.up_arm)={vdd} v(xpfd.up_n)={vdd} v(xpfd.dn_arm)={vdd} v(xpfd.dn_n)={vdd}

* rshunt lets the operating point converge with the dynamic nodes of the 2/3 chain.
* reltol=2e-3 and a 20 ps step put the output edge within 0.35 ps of a 5 ps, reltol=1e-3 run at tt, enough
* for counting. chgtol=1e-16 takes 40% fewer Newton iterations but aborts at PFD resets and modulus changes.
.options method=gear maxord=2 chgtol=1e-17 reltol=2e-3 klu xtrtol=7 rshunt=1e10
.tran 1p {stop} 0 20p

.control
run
wrdata divider.txt v(divider_clock) v(div) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0) i(vdivider)
rusage all
quit
.endc
.end
