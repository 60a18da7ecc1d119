ronspire loop, ten reference cycles from a preset lock

* lock_setup.sp, written by benches/lock.py in the run folder, includes the kit header and the cell
* netlists, defines the d_cosim model `logic`, and sets
* vdd, band5..band0, level5..level0 and icp7..icp0 (0 or 1), control (the preset lock voltage),
* pump_gate, up_gate and bias_gate (the replica amplifier's output, the UP source's filtered gate and vbn
* at the front-end run's operating point) and stop
.include lock_setup.sp
.include ../spice/pll_core.sp

vdd_ip vdd_ip 0 {vdd}
vdd vdd 0 {vdd}

* digital levels and bridges
.model logic_high d_pullup
.model logic_low d_pulldown
ahigh d_high logic_high
alow d_low logic_low
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* reference through an own buffer
aref [d_ref] reference_source
.model reference_source d_source(input_file="lock_reference.txt")
abridge_ref [d_ref] [ref_source] bridge
xref vdd 0 ref_source ref ckbuf

* modulator through d_cosim at n_frac 0.25 and n_int 11
areset [d_reset] reset_source
.model reset_source d_source(input_file="lock_reset.txt")
aenable [d_enable] enable_source
.model enable_source d_source(input_file="lock_enable.txt")
abridge_div [div] [d_div] sense
alogic [d_low d_high d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_high d_low d_high d_high
+ d_high d_reset d_div]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mod4 d_mod3 d_mod2 d_mod1 d_mod0] logic
abridge_logic [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_enable d_enable]
+ [code_source7 code_source6 code_source5 code_source4 code_source3 code_source2 code_source1 code_source0
+ mod_source4 mod_source3 mod_source2 mod_source1 mod_source0 pfd_en_source dac_en_source] bridge
rcode7 code_source7 code7 1k
rcode6 code_source6 code6 1k
rcode5 code_source5 code5 1k
rcode4 code_source4 code4 1k
rcode3 code_source3 code3 1k
rcode2 code_source2 code2 1k
rcode1 code_source1 code1 1k
rcode0 code_source0 code0 1k
rmod4 mod_source4 mod4 1k
rmod3 mod_source3 mod3 1k
rmod2 mod_source2 mod2 1k
rmod1 mod_source1 mod1 1k
rmod0 mod_source0 mod0 1k
rpfd_en pfd_en_source pfd_en 1k
rdac_en dac_en_source dac_en 1k

* band and pump codes from the bench's search
vband5 band_source5 0 {band5*vdd}
vband4 band_source4 0 {band4*vdd}
vband3 band_source3 0 {band3*vdd}
vband2 band_source2 0 {band2*vdd}
vband1 band_source1 0 {band1*vdd}
vband0 band_source0 0 {band0*vdd}
rband5 band_source5 band5 200
rband4 band_source4 band4 200
rband3 band_source3 band3 200
rband2 band_source2 band2 200
rband1 band_source1 band1 200
rband0 band_source0 band0 200
vicp7 icp_source7 0 {icp7*vdd}
vicp6 icp_source6 0 {icp6*vdd}
vicp5 icp_source5 0 {icp5*vdd}
vicp4 icp_source4 0 {icp4*vdd}
vicp3 icp_source3 0 {icp3*vdd}
vicp2 icp_source2 0 {icp2*vdd}
vicp1 icp_source1 0 {icp1*vdd}
vicp0 icp_source0 0 {icp0*vdd}
ricp7 icp_source7 icp7 200
ricp6 icp_source6 icp6 200
ricp5 icp_source5 icp5 200
ricp4 icp_source4 icp4 200
ricp3 icp_source3 icp3 200
ricp2 icp_source2 icp2 200
ricp1 icp_source1 icp1 200
ricp0 icp_source0 icp0 200
ven en_source 0 {vdd}
ren en_source en 200

* the trim level stays on the level lines after the close, as the tracking path's reference; the
* tracking path is released, with vtrack preset at its calibration value
vlevel5 level_source5 0 {level5*vdd}
vlevel4 level_source4 0 {level4*vdd}
vlevel3 level_source3 0 {level3*vdd}
vlevel2 level_source2 0 {level2*vdd}
vlevel1 level_source1 0 {level1*vdd}
vlevel0 level_source0 0 {level0*vdd}
rlevel5 level_source5 level5 200
rlevel4 level_source4 level4 200
rlevel3 level_source3 level3 200
rlevel2 level_source2 level2 200
rlevel1 level_source1 level1 200
rlevel0 level_source0 level0 200
vtrack_hold track_hold_source 0 0
rtrack_hold track_hold_source track_hold 200

* loop, with the spine's first stage as the buffers' load
* Leave the rest of the spine and the lanes out: they hang on the buffers, outside the feedback path,
* and nearly doubled the run's Newton iterations. Their power comes from the bench's power run, and the
* first stage sits on its own supply so that vdd_ip carries the loop alone.
xcore vdd_ip 0 en pfd_en dac_en 0 0 0 ref level5 level4 level3 level2 level1 level0
+ band5 band4 band3 band2 band1 band0 icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 mod4 mod3 mod2 mod1 mod0
+ code7 code6 code5 code4 code3 code2 code1 code0 div vctrl i q ib qb track_hold track_high track_low pll_core
vdd_spine vdd_spine 0 {vdd}
xdriver_i vdd_spine 0 i ib mid_i mid_ib spine_repeater
xdriver_q vdd_spine 0 q qb mid_q mid_qb spine_repeater
* Leave the quad repeaters that the first stage drives out, as the oscillator bench does: they shape
* only that stage's output edge, and their own edges held the step small (12% more Newton iterations
* in the ten cycles at tt).

* preset lock: ring pattern, static lines and filter at the lock voltage
* Start with uic from these levels: the operating point of the whole IP fails in gmin and source
* stepping, with singular-matrix warnings on the dynamic nodes of the flops and divider cells.
.ic v(xcore.p0)={vdd} v(xcore.p1)={vdd} v(xcore.p2)={vdd/2} v(xcore.p3)=0
+ v(xcore.p4)=0 v(xcore.p5)=0 v(xcore.p6)={vdd/2} v(xcore.p7)={vdd}
+ v(vctrl)={control} v(xcore.in)={control} v(xcore.xfilter.filter)={control}
+ v(xcore.c1)={control}
* preset the UP source's gate: left alone under uic it starts at the supply, and the replica amplifier
* slews its 2 pF by about 2 mV a ns, which kept the UP source off for the whole run. The 2 pF hangs from
* the supply, which uic takes at 0 V when it sets the initial charges, so the preset is pump_gate less vdd.
.ic v(xcore.xcp.vbp)={pump_gate-vdd}
* preset the filtered gates and dump too: they settle through 10 us poles and 20 pF, far longer than the
* run, and would hold the pump and DAC off. Cvbp hangs from the supply as the 2 pF does.
.ic v(xcore.xcp.vbpup)={up_gate-vdd} v(xcore.vbn)={bias_gate} v(xcore.xcp.master)={bias_gate}
+ v(xcore.dump)={control}
.ic v(band5)={band5*vdd} v(band4)={band4*vdd} v(band3)={band3*vdd} v(band2)={band2*vdd}
+ v(band1)={band1*vdd} v(band0)={band0*vdd} v(icp7)={icp7*vdd} v(icp6)={icp6*vdd} v(icp5)={icp5*vdd}
+ v(icp4)={icp4*vdd} v(icp3)={icp3*vdd} v(icp2)={icp2*vdd} v(icp1)={icp1*vdd} v(icp0)={icp0*vdd} v(en)={vdd}
.ic v(level5)={level5*vdd} v(level4)={level4*vdd} v(level3)={level3*vdd} v(level2)={level2*vdd}
+ v(level1)={level1*vdd} v(level0)={level0*vdd} v(track_hold)=0 v(xcore.vtrack)={vdd/2}

* hold vbn and the UP gate at their operating points for the first nanosecond: under uic the drains of
* the devices on vbn start at 0 V, and as they rose their gate charge lifted vbn 3.3 mV in 0.2 ns at tt
* (6% of the DAC's current), which its 10.8 us pole then kept for the whole run
vhold_vbn hold_vbn 0 {bias_gate}
vhold_up hold_up 0 {up_gate}
vrelease release 0 pwl(0 1 1n 1 1.05n 0)
shold_vbn xcore.vbn hold_vbn release 0 preset_hold
shold_up xcore.xcp.vbpup hold_up release 0 preset_hold
.model preset_hold sw(vt=0.5 vh=0 ron=1 roff=1e15)

* hold vctrl at the preset for the ring's first 5 ns: under uic its rails rise from 0 V, and through
* the 224 fins of the control footer and mirror on vctrl they lifted it 1.4 mV at tt, which R3 and R1
* carried into C1 and kept for the run; the start run's vctrl is a source and saw no such kick
vhold_vctrl hold_vctrl 0 {control}
vrelease_ring release_ring 0 pwl(0 1 5n 1 5.05n 0)
shold_vctrl vctrl hold_vctrl release_ring 0 preset_hold

* the track cell drives vtrack from vdd/2: lock_track_ic.sp, written by benches/lock.py, presets the
* cell's internal nodes to its own operating point at this c1 and level with hold low, where uic would
* start its nA bias at 0 V. The start run holds vtrack at vdd/2 through 5 kOhm on 150 pF.
.include lock_track_ic.sp

* hold vtrack at vdd/2 for the ring's first 5 ns too: what .ic does not reach, the devices' internal
* nodes, starts at 0 V under uic, and with the cell alone from these presets that lifted vtrack 54 uV
* in 5 ns at tt (82 uV with the ring at the first counted cycle when released from the start, 3.5 uV
* with this hold)
vhold_vtrack hold_vtrack 0 {vdd/2}
shold_vtrack xcore.vtrack hold_vtrack release_ring 0 preset_hold

* flop states, so the operating point holds no latch between its states
.ic v(xcore.xpfd.up_arm)=0 v(xcore.xpfd.up_n)={vdd} v(xcore.xpfd.dn_arm)=0 v(xcore.xpfd.dn_n)={vdd}
.ic v(xcore.xretimer.captured_n)={vdd} v(xcore.xretimer.previous)=0 v(xcore.xretimer.firing)=0
+ v(xcore.xretimer.waited_n)={vdd} v(xcore.xretimer.sampling)=0
.ic v(xcore.xdac.held7)={vdd} v(xcore.xdac.notheld7)=0
+ v(xcore.xdac.held6)=0 v(xcore.xdac.notheld6)={vdd} v(xcore.xdac.held5)=0 v(xcore.xdac.notheld5)={vdd}
+ v(xcore.xdac.held4)=0 v(xcore.xdac.notheld4)={vdd} v(xcore.xdac.held3)=0 v(xcore.xdac.notheld3)={vdd}
+ v(xcore.xdac.held2)=0 v(xcore.xdac.notheld2)={vdd} v(xcore.xdac.held1)=0 v(xcore.xdac.notheld1)={vdd}
+ v(xcore.xdac.held0)=0 v(xcore.xdac.notheld0)={vdd}

* reltol 2e-3 keeps edge counts and the correction sign at about a third less CPU; xtrtol 7, because
* with code models in the deck ngspice overrides trtol with xtrtol, whose default is 1
.options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3 xtrtol=7
.tran 1p {stop} 0 5p uic

.control
set wr_singlescale
save v(xcore.divider_clock) v(div) v(vctrl) v(xcore.in) v(xcore.fire) v(xcore.sample) v(ref) i(vdd_ip) v(xcore.vtrack)
run
rusage all
wrdata lock.txt v(xcore.divider_clock) v(div) v(vctrl) v(xcore.in) v(xcore.fire) v(xcore.sample) v(ref) i(vdd_ip) v(xcore.vtrack)
eprvcd d_ref d_div d_reset d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 > lock.vcd
quit
.endc
.end
