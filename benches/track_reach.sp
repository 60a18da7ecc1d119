track reach: ring, buffers and their next stages at one band and temperature through up to six points of vctrl and vtrack

* track_reach_setup.sp, written by benches/track_reach.py in the run folder, includes the kit header, the
* cell netlists and spice/ring.sp, sets the temperature with .temp after the header, and sets vdd,
* band5..band0 (0 or 1), control0..control5 and track0..track5 (V), point_time (the time at each point)
* and stop (one to six point times)
.include track_reach_setup.sp
.include osc_loads.sp

vdd vdd 0 {vdd}
iref_source vdd iref_ring 10u

* points: 0.2 ns steps, each point settled and then counted
vcontrol vctrl 0 pwl(0 {control0} {point_time} {control0} {point_time+0.2e-9} {control1}
+ {2*point_time} {control1} {2*point_time+0.2e-9} {control2} {3*point_time} {control2}
+ {3*point_time+0.2e-9} {control3} {4*point_time} {control3} {4*point_time+0.2e-9} {control4}
+ {5*point_time} {control4} {5*point_time+0.2e-9} {control5} {6*point_time} {control5})

* vtrack through a few kOhm, as the tracking cell drives it
vtrack_source track_source 0 pwl(0 {track0} {point_time} {track0} {point_time+0.2e-9} {track1}
+ {2*point_time} {track1} {2*point_time+0.2e-9} {track2} {3*point_time} {track2}
+ {3*point_time+0.2e-9} {track3} {4*point_time} {track3} {4*point_time+0.2e-9} {track4}
+ {5*point_time} {track4} {5*point_time+0.2e-9} {track5} {6*point_time} {track5})
rtrack track_source vtrack 5k

* band lines from 200 Ohm, as the logic's outputs drive them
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
xoutputs vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ring_outputs

* start the ring in its running pattern
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}

* gear with reltol 2e-3, which is enough for counting: trap stopped at ss and -40 C with vtrack at its low
* end and vctrl at level 42 (timestep too small, 4.4 ns into the point)
.options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3
.tran 2p {stop} 0 4p

.control
set wr_singlescale
run
wrdata track_reach.txt v(p0)-v(p4)
rusage all
quit
.endc
.end
