ronspire ring start: the ten-cycle run's ring, buffers and divider with the pump held off

* lock_setup.sp, written by benches/lock.py in the run folder, includes the kit header and the cell
* netlists, and sets vdd, band5..band0 (0 or 1), control (the ring's control voltage) and stop
.include lock_setup.sp
.include ../spice/ring.sp
.include ../spice/divider.sp

vdd vdd 0 {vdd}
vcontrol vctrl 0 {control}
iref_source vdd iref_ring 10u

* vtrack held at its calibration value through a few kOhm and on the track cell's 150 pF, as in the
* ten-cycle run: through 5 kOhm alone, from 0 V under uic, the ring fell 220 ps behind that run in its
* first 2 ns at tt and ran 0.07% slower after
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k
ctrack vtrack 0 {150p*cscale}

* band lines from a 200 Ohm source, modulus 11 through 1 kOhm, as the ten-cycle run drives them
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
vmod mod_high 0 {vdd}
rmod4 0 mod4 1k
rmod3 mod_high mod3 1k
rmod2 0 mod2 1k
rmod1 mod_high mod1 1k
rmod0 mod_high mod0 1k

* ring, buffers, divider, retimer and dummy loads as pll_core has them
xring vdd 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xbuffer0 vdd 0 p0 i ckbuf
xbuffer1 vdd 0 p1 divider_clock ckbuf
xbuffer2 vdd 0 p2 q ckbuf
xbuffer3 vdd 0 p3 dummy3 ckbuf
xbuffer4 vdd 0 p4 ib ckbuf
xbuffer5 vdd 0 p5 retimer_clock ckbuf
xbuffer6 vdd 0 p6 qb ckbuf
xbuffer7 vdd 0 p7 dummy7 ckbuf
xdivider vdd 0 divider_clock mod4 mod3 mod2 mod1 mod0 div divider
xretimer vdd 0 retimer_clock div vdd fire sample retimer
Ndummy3p dummy3_out dummy3 vdd vdd pmos_lvt l=20n nfin=2
Ndummy3n dummy3_out dummy3 0 0 nmos_lvt l=20n nfin=2
Ndummy7p dummy7_out dummy7 vdd vdd pmos_lvt l=20n nfin=2
Ndummy7n dummy7_out dummy7 0 0 nmos_lvt l=20n nfin=2
cw_dummy3_out dummy3_out 0 {cwire}
cw_dummy7_out dummy7_out 0 {cwire}

* the spine's first stage as the buffers' load, as in the ten-cycle run
xdriver_i vdd 0 i ib mid_i mid_ib spine_repeater
xdriver_q vdd 0 q qb mid_q mid_qb spine_repeater

* start with uic from the ten-cycle run's presets, so that the first divider edge falls alike in both
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}
+ v(vtrack)={vdd/2}
+ v(band5)={band5*vdd} v(band4)={band4*vdd} v(band3)={band3*vdd} v(band2)={band2*vdd}
+ v(band1)={band1*vdd} v(band0)={band0*vdd}
.ic v(xretimer.captured_n)={vdd} v(xretimer.previous)=0 v(xretimer.firing)=0
+ v(xretimer.waited_n)={vdd} v(xretimer.sampling)=0

.options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3
.tran 1p {stop} 0 5p uic

.control
set wr_singlescale
save v(divider_clock) v(div)
run
rusage all
wrdata lock_start.txt v(divider_clock) v(div)
quit
.endc
.end
