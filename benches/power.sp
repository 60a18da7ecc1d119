ronspire spine power at the lock point: ring, buffers, spine and lanes

* lock_setup.sp, written by benches/lock.py in the run folder, includes the kit header and the cell
* netlists, and sets vdd, band5..band0 (0 or 1), control (the ten-cycle run's lock voltage) and stop
.include lock_setup.sp
.include ../spice/ring.sp
.include ../spice/spine.sp

vdd vdd 0 {vdd}
vdd_spine vdd_spine 0 {vdd}
vcontrol vctrl 0 {control}
iref_source vdd iref_ring 10u

* vtrack held at its calibration value through a few kOhm, as the tracking cell would hold it
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k

* band lines from a 200 Ohm source, as the ten-cycle run drives them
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

* ring and buffers; the four taps that pll_core gives the divider, retimer and dummies drive a dummy each
xring vdd 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xbuffer0 vdd 0 p0 i ckbuf
xbuffer1 vdd 0 p1 tap1 ckbuf
xbuffer2 vdd 0 p2 q ckbuf
xbuffer3 vdd 0 p3 tap3 ckbuf
xbuffer4 vdd 0 p4 ib ckbuf
xbuffer5 vdd 0 p5 tap5 ckbuf
xbuffer6 vdd 0 p6 qb ckbuf
xbuffer7 vdd 0 p7 tap7 ckbuf
.subckt tap_load vdd vss in
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
cw_out out vss {cwire}
.ends tap_load
xtap1 vdd 0 tap1 tap_load
xtap3 vdd 0 tap3 tap_load
xtap5 vdd 0 tap5 tap_load
xtap7 vdd 0 tap7 tap_load

* spine on its own supply
xspine vdd_spine 0 i ib q qb lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb spine

* lane input buffer: the kit BUFx4f_ASAP7_75t_L's devices (4-fin input, 12-fin output) as own transistors
* Its extracted netlist's 192 transistors and parasitic nodes would cost more than the spine, and only
* their input load reaches the spine; the spine bench keeps the extracted cell.
.subckt lane_buffer vdd vss in out
Ninp middle in vdd vdd pmos_lvt l=20n nfin=4
Ninn middle in vss vss nmos_lvt l=20n nfin=4
Noutp out middle vdd vdd pmos_lvt l=20n nfin=12
Noutn out middle vss vss nmos_lvt l=20n nfin=12
cw_middle middle vss {cwire}
cw_out out vss {cwire}
cload out vss {20f*cscale}
.ends lane_buffer

.subckt lane vdd vss i ib q qb
xi vdd vss i out_i lane_buffer
xib vdd vss ib out_ib lane_buffer
xq vdd vss q out_q lane_buffer
xqb vdd vss qb out_qb lane_buffer
.ends lane

xlane0 vdd 0 lane0_i lane0_ib lane0_q lane0_qb lane
xlane1 vdd 0 lane1_i lane1_ib lane1_q lane1_qb lane
xlane2 vdd 0 lane2_i lane2_ib lane2_q lane2_qb lane
xlane3 vdd 0 lane3_i lane3_ib lane3_q lane3_qb lane

.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}
+ v(band5)={band5*vdd} v(band4)={band4*vdd} v(band3)={band3*vdd} v(band2)={band2*vdd}
+ v(band1)={band1*vdd} v(band0)={band0*vdd}

* gear, because the band lines' 200 Ohm and 0.15 fF make them stiff and trap stopped on them at ff;
* reltol 2e-3 moved the spine's power by under 0.2% against the default at tt, for half the CPU
.options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3
.tran 1p {stop} 0 5p uic

.control
set wr_singlescale
save v(i) i(vdd_spine)
run
rusage all
wrdata power.txt v(i) i(vdd_spine)
quit
.endc
.end
