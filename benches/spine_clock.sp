* ring, control stand-in, band lines and the eight buffers with their taps, as the spine sees them
* needs vdd, control (V) and band5..band0 (0 or 1)
.include ../spice/ring.sp

vring ring 0 {vdd}
vlogic logic 0 {vdd}
vdrive drive 0 {vdd}
ireference logic iref_ring 10u

* loop filter output stand-in: R3 and C3 of the filter behind a quiet control voltage
vcontrol control_source 0 {control}
rcontrol control_source vctrl {2k*rscale}
ccontrol vctrl 0 {0.5p*cscale}

* vtrack held at its calibration value through a few kOhm, as the tracking cell would hold it
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k

* band lines
vband5 band_source5 0 {band5*vdd}
vband4 band_source4 0 {band4*vdd}
vband3 band_source3 0 {band3*vdd}
vband2 band_source2 0 {band2*vdd}
vband1 band_source1 0 {band1*vdd}
vband0 band_source0 0 {band0*vdd}
rband5 band_source5 band5 100
rband4 band_source4 band4 100
rband3 band_source3 band3 100
rband2 band_source2 band2 100
rband1 band_source1 band1 100
rband0 band_source0 band0 100
cband5 band5 0 {cwire}
cband4 band4 0 {cwire}
cband3 band3 0 {cwire}
cband2 band2 0 {cwire}
cband1 band1 0 {cwire}
cband0 band0 0 {cwire}

xring ring 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring

* i, q, ib and qb from p0, p2, p4 and p6; divider, retimer and dummies as a kit inverter on each odd tap
xbuffer0 drive 0 p0 i ckbuf
xbuffer1 drive 0 p1 tap1 ckbuf
xtap1 0 logic tap1 tap_load1 INVx1_ASAP7_75t_L
ctap1 tap_load1 0 {1f*cscale}
xbuffer2 drive 0 p2 q ckbuf
xbuffer3 drive 0 p3 tap3 ckbuf
xtap3 0 logic tap3 tap_load3 INVx1_ASAP7_75t_L
ctap3 tap_load3 0 {1f*cscale}
xbuffer4 drive 0 p4 ib ckbuf
xbuffer5 drive 0 p5 tap5 ckbuf
xtap5 0 logic tap5 tap_load5 INVx1_ASAP7_75t_L
ctap5 tap_load5 0 {1f*cscale}
xbuffer6 drive 0 p6 qb ckbuf
xbuffer7 drive 0 p7 tap7 ckbuf
xtap7 0 logic tap7 tap_load7 INVx1_ASAP7_75t_L
ctap7 tap_load7 0 {1f*cscale}
