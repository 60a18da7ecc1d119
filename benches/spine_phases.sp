ring, buffers, spine and lane loads, nominal devices

* spine_setup.sp, written by benches/spine.py in the run folder, includes the kit header and the cell
* netlists and sets control, band5..band0, the ring's state (ring_p0..ring_p7, ring_vsp, ring_vsn,
* ring_vbp, ring_vbt)
* and stop
.include spine_setup.sp
.include spine_lanes.sp

* chgtol at its default, as in spine_mc.sp
.options method=trap klu rshunt=1e9
.csparam stop={stop}

.control
set wr_singlescale
save v(i) v(q) v(ib) v(qb) v(lane0_i) v(lane0_q) v(lane0_ib) v(lane0_qb) v(lane1_i) v(lane1_q) v(lane1_ib)
+ v(lane1_qb) v(lane2_i) v(lane2_q) v(lane2_ib) v(lane2_qb) v(lane3_i) v(lane3_q) v(lane3_ib) v(lane3_qb)
+ i(vspine)
tran 1p $&stop 0 1p
wrdata spine.txt v(i) v(q) v(ib) v(qb) v(lane0_i) v(lane0_q) v(lane0_ib) v(lane0_qb) v(lane1_i) v(lane1_q)
+ v(lane1_ib) v(lane1_qb) v(lane2_i) v(lane2_q) v(lane2_ib) v(lane2_qb) v(lane3_i) v(lane3_q) v(lane3_ib)
+ v(lane3_qb) i(vspine)
rusage all
.endc
.end
