* spine from the ring's buffers to four lanes, each lane loaded by its buffers
* needs vdd, control, band5..band0 and the ring's running state: ring_p0..ring_p7, ring_vsp, ring_vsn,
* ring_vbp, ring_vbt
.include spine_clock.sp
.include ../spice/spine.sp
.include ../spice/lane_load.sp

vspine spine 0 {vdd}
vlanes lanes 0 {vdd}

xspine spine 0 i ib q qb
+ lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb spine
xload0 lanes 0 lane0_i lane0_ib lane0_q lane0_qb lane_load
xload1 lanes 0 lane1_i lane1_ib lane1_q lane1_qb lane_load
xload2 lanes 0 lane2_i lane2_ib lane2_q lane2_qb lane_load
xload3 lanes 0 lane3_i lane3_ib lane3_q lane3_qb lane_load

* Operating point with the ring held as its run alone left it between the rising edges of p0 and p2,
* its header mirrors' gates included. The decks add rshunt=1e9: at 1e12 gmin and source stepping still
* failed at ff once the spine's far q wires were narrowed, and 0.7 nA a node is nothing beside the
* devices' currents.
.ic v(p0)={ring_p0} v(p1)={ring_p1} v(p2)={ring_p2} v(p3)={ring_p3}
+ v(p4)={ring_p4} v(p5)={ring_p5} v(p6)={ring_p6} v(p7)={ring_p7}
+ v(xring.vsp)={ring_vsp} v(xring.vsn)={ring_vsn} v(xring.vbp)={ring_vbp} v(xring.vbt)={ring_vbt}
