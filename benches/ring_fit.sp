ring with its eight buffers, one band at up to three control levels

* ring_fit_setup.sp, written by benches/ring_search.py in the run folder, includes the kit header, the
* cell netlists and spice/ring.sp, and sets vdd, band5..band0 (0 or 1), level0..level2 (control
* voltages), level_time (the time at each level) and stop (one, two or three level times)
.include ring_fit_setup.sp
.include osc_loads.sp

vdd vdd 0 {vdd}
iref_source vdd iref_ring 10u

* control steps: 3 ns to settle, the rest of each level measured
vcontrol vctrl 0 pwl(0 {level0} {level_time} {level0} {level_time+0.2e-9} {level1}
+ {2*level_time} {level1} {2*level_time+0.2e-9} {level2} {3*level_time} {level2})

* vtrack held at its calibration value through a few kOhm, as the tracking cell would hold it
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k

* band lines from a 200 Ohm source, as the logic's outputs drive them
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
cband5 band5 0 {cwire}
cband4 band4 0 {cwire}
cband3 band3 0 {cwire}
cband2 band2 0 {cwire}
cband1 band1 0 {cwire}
cband0 band0 0 {cwire}

xring vdd 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring

* buffers and their next stages, as in the oscillator bench
xoutputs vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ring_outputs

* start the ring in its running pattern, the band lines at their levels
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}
+ v(band5)={band5*vdd} v(band4)={band4*vdd} v(band3)={band3*vdd} v(band2)={band2*vdd}
+ v(band1)={band1*vdd} v(band0)={band0*vdd}

* gear, because the band lines' 200 Ohm and 0.15 fF make them stiff and trap stopped on them at ff
.options method=gear maxord=2 chgtol=1e-17 klu
.tran 2p {stop} 0 4p uic

.control
set wr_singlescale
run
wrdata ring_fit.txt v(p0)-v(p4)
rusage all
quit
.endc
.end
