oscillator: ring, buffers and their next stages through a schedule of bands and control levels

* osc_setup.sp, written by benches/osc.py in the run folder, includes the kit header and the cell
* netlists (ring_stage, ckbuf, spine_repeater) and sets step (the maximum time step) and stop.
* osc_schedule.txt, beside it, holds the schedule: rows of time, band5 to band0 and vctrl, all in
* volts, linear between rows.
.include osc_setup.sp
.include ../spice/ring.sp
.include osc_loads.sp

vring vdd_ring 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vload vdd_load 0 {vdd}
vlogic vdd_logic 0 {vdd}

* the ring only terminates iref_ring, so a plain 10 uA stands in for the bias cell
ireference vdd_logic iref_ring 10u

* vtrack held at its calibration value through a few kOhm, as the tracking cell would hold it
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k

* schedule
aschedule %vd([band_source5 0 band_source4 0 band_source3 0 band_source2 0 band_source1 0 band_source0 0
+ vctrl 0]) schedule
.model schedule filesource (file="osc_schedule.txt" amploffset=[0 0 0 0 0 0 0] amplscale=[1 1 1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* band lines from 200 Ohm, as the logic's outputs drive them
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

xring vdd_ring 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xoutputs vdd_buffer vdd_load 0 p0 p1 p2 p3 p4 p5 p6 p7 ring_outputs

* start the ring in its running pattern
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}

* trap, since no flop is clocked here; xtrtol, because the schedule's code model sets it in place of trtol
* reltol 2e-3, as for counting: at 3e-3 a 5 ps run of band 21 at tt took 40% fewer time points than at
* 1e-3, and its period moved by 100 ppm
.options method=trap chgtol=1e-17 klu xtrtol=7 reltol=2e-3
.tran {step} {stop} 0 {step}

.control
run
wrdata osc.txt v(p0)-v(p4) v(p1)-v(p5) v(p2)-v(p6) v(p3)-v(p7) i(vring) i(vbuffer)
rusage all
quit
.endc
.end
