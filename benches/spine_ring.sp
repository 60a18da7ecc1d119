ring and buffers alone, the start of the spine benches

* spine_ring_setup.sp, written by benches/spine.py in the run folder, includes the kit header and the
* cell netlists and sets control, band5..band0 and ring_stop
.include spine_ring_setup.sp
.include spine_clock.sp

* the spine's first stage as 5 fF on each phase
cload_i i 0 5f
cload_q q 0 5f
cload_ib ib 0 5f
cload_qb qb 0 5f

* Start from a phase pattern with uic, every other node at 0 V: that reaches the wanted mode, where a
* start from an operating point with the supplies up can settle at half the frequency.
.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}

.options method=trap klu
.csparam ring_stop={ring_stop}

.control
set wr_singlescale
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.vsp) v(xring.vsn) v(xring.vbp) v(xring.vbt)
tran 2p $&ring_stop 0 2p uic
wrdata spine_ring.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.vsp) v(xring.vsn) v(xring.vbp)
+ v(xring.vbt)
rusage all
.endc
.end
