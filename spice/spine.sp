.subckt spine vdd vss i ib q qb
+ lane0_i lane0_ib lane0_q lane0_qb
+ lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb
+ lane3_i lane3_ib lane3_q lane3_qb

* Each stage is one cell of one, two or four spine_repeater units' size. The first driver is a
* single unit, a fanout of 1.5 on the 16-fin ckbuf. Later drivers are spine_repeater_double and
* every wire stage is spine_repeater_quad, sized for threshold mismatch rather than speed. A cell of
* several units has one device per position with the units' total fins: its mismatch, scaled by
* fins, is that of the units in parallel, and a simulation pays for one device where it paid for two
* or four.

* wire resistance and capacitance follow the estimated wire load, so that a run at twice cwire
* doubles them too
.param wire_load={cwire/0.15e-15}

* segment 0
xdriver0_i_0 vdd vss i ib mid0_i mid0_ib spine_repeater
xwire0_i_0 vdd vss mid0_i mid0_ib drive0_i drive0_ib spine_repeater_quad
xdriver0_q_0 vdd vss q qb mid0_q mid0_qb spine_repeater
xwire0_q_0 vdd vss mid0_q mid0_qb drive0_q drive0_qb spine_repeater_quad

* segment 0 wire, three pi sections of 50 um
cnear0_0_i drive0_i vss {5f*cscale*wire_load}
r0_0_i drive0_i wire0_1_i {300*rscale*wire_load}
cfar0_0_i wire0_1_i vss {5f*cscale*wire_load}
cnear0_1_i wire0_1_i vss {5f*cscale*wire_load}
r0_1_i wire0_1_i wire0_2_i {300*rscale*wire_load}
cfar0_1_i wire0_2_i vss {5f*cscale*wire_load}
cnear0_2_i wire0_2_i vss {5f*cscale*wire_load}
r0_2_i wire0_2_i lane0_i {300*rscale*wire_load}
cfar0_2_i lane0_i vss {5f*cscale*wire_load}
cnear0_0_ib drive0_ib vss {5f*cscale*wire_load}
r0_0_ib drive0_ib wire0_1_ib {300*rscale*wire_load}
cfar0_0_ib wire0_1_ib vss {5f*cscale*wire_load}
cnear0_1_ib wire0_1_ib vss {5f*cscale*wire_load}
r0_1_ib wire0_1_ib wire0_2_ib {300*rscale*wire_load}
cfar0_1_ib wire0_2_ib vss {5f*cscale*wire_load}
cnear0_2_ib wire0_2_ib vss {5f*cscale*wire_load}
r0_2_ib wire0_2_ib lane0_ib {300*rscale*wire_load}
cfar0_2_ib lane0_ib vss {5f*cscale*wire_load}
cnear0_0_q drive0_q vss {5f*cscale*wire_load}
r0_0_q drive0_q wire0_1_q {300*rscale*wire_load}
cfar0_0_q wire0_1_q vss {5f*cscale*wire_load}
cnear0_1_q wire0_1_q vss {5f*cscale*wire_load}
r0_1_q wire0_1_q wire0_2_q {300*rscale*wire_load}
cfar0_1_q wire0_2_q vss {5f*cscale*wire_load}
cnear0_2_q wire0_2_q vss {5f*cscale*wire_load}
r0_2_q wire0_2_q lane0_q {300*rscale*wire_load}
cfar0_2_q lane0_q vss {5f*cscale*wire_load}
cnear0_0_qb drive0_qb vss {5f*cscale*wire_load}
r0_0_qb drive0_qb wire0_1_qb {300*rscale*wire_load}
cfar0_0_qb wire0_1_qb vss {5f*cscale*wire_load}
cnear0_1_qb wire0_1_qb vss {5f*cscale*wire_load}
r0_1_qb wire0_1_qb wire0_2_qb {300*rscale*wire_load}
cfar0_1_qb wire0_2_qb vss {5f*cscale*wire_load}
cnear0_2_qb wire0_2_qb vss {5f*cscale*wire_load}
r0_2_qb wire0_2_qb lane0_qb {300*rscale*wire_load}
cfar0_2_qb lane0_qb vss {5f*cscale*wire_load}

* segment 1
xdriver1_i_0 vdd vss lane0_i lane0_ib mid1_i mid1_ib spine_repeater_double
xwire1_i_0 vdd vss mid1_i mid1_ib drive1_i drive1_ib spine_repeater_quad
xdriver1_q_0 vdd vss lane0_q lane0_qb mid1_q mid1_qb spine_repeater_double
xwire1_q_0 vdd vss mid1_q mid1_qb drive1_q drive1_qb spine_repeater_quad

* segment 1 wire, three pi sections of 50 um
cnear1_0_i drive1_i vss {5f*cscale*wire_load}
r1_0_i drive1_i wire1_1_i {300*rscale*wire_load}
cfar1_0_i wire1_1_i vss {5f*cscale*wire_load}
cnear1_1_i wire1_1_i vss {5f*cscale*wire_load}
r1_1_i wire1_1_i wire1_2_i {300*rscale*wire_load}
cfar1_1_i wire1_2_i vss {5f*cscale*wire_load}
cnear1_2_i wire1_2_i vss {5f*cscale*wire_load}
r1_2_i wire1_2_i lane1_i {300*rscale*wire_load}
cfar1_2_i lane1_i vss {5f*cscale*wire_load}
cnear1_0_ib drive1_ib vss {5f*cscale*wire_load}
r1_0_ib drive1_ib wire1_1_ib {300*rscale*wire_load}
cfar1_0_ib wire1_1_ib vss {5f*cscale*wire_load}
cnear1_1_ib wire1_1_ib vss {5f*cscale*wire_load}
r1_1_ib wire1_1_ib wire1_2_ib {300*rscale*wire_load}
cfar1_1_ib wire1_2_ib vss {5f*cscale*wire_load}
cnear1_2_ib wire1_2_ib vss {5f*cscale*wire_load}
r1_2_ib wire1_2_ib lane1_ib {300*rscale*wire_load}
cfar1_2_ib lane1_ib vss {5f*cscale*wire_load}
cnear1_0_q drive1_q vss {5f*cscale*wire_load}
r1_0_q drive1_q wire1_1_q {300*rscale*wire_load}
cfar1_0_q wire1_1_q vss {5f*cscale*wire_load}
cnear1_1_q wire1_1_q vss {5f*cscale*wire_load}
r1_1_q wire1_1_q wire1_2_q {300*rscale*wire_load}
cfar1_1_q wire1_2_q vss {5f*cscale*wire_load}
cnear1_2_q wire1_2_q vss {5f*cscale*wire_load}
r1_2_q wire1_2_q lane1_q {300*rscale*wire_load}
cfar1_2_q lane1_q vss {5f*cscale*wire_load}
cnear1_0_qb drive1_qb vss {5f*cscale*wire_load}
r1_0_qb drive1_qb wire1_1_qb {300*rscale*wire_load}
cfar1_0_qb wire1_1_qb vss {5f*cscale*wire_load}
cnear1_1_qb wire1_1_qb vss {5f*cscale*wire_load}
r1_1_qb wire1_1_qb wire1_2_qb {300*rscale*wire_load}
cfar1_1_qb wire1_2_qb vss {5f*cscale*wire_load}
cnear1_2_qb wire1_2_qb vss {5f*cscale*wire_load}
r1_2_qb wire1_2_qb lane1_qb {300*rscale*wire_load}
cfar1_2_qb lane1_qb vss {5f*cscale*wire_load}

* segment 2
xdriver2_i_0 vdd vss lane1_i lane1_ib mid2_i mid2_ib spine_repeater_double
xwire2_i_0 vdd vss mid2_i mid2_ib drive2_i drive2_ib spine_repeater_quad
xdriver2_q_0 vdd vss lane1_q lane1_qb mid2_q mid2_qb spine_repeater_double
xwire2_q_0 vdd vss mid2_q mid2_qb drive2_q drive2_qb spine_repeater_quad

* segment 2 wire, three pi sections of 50 um
cnear2_0_i drive2_i vss {5f*cscale*wire_load}
r2_0_i drive2_i wire2_1_i {300*rscale*wire_load}
cfar2_0_i wire2_1_i vss {5f*cscale*wire_load}
cnear2_1_i wire2_1_i vss {5f*cscale*wire_load}
r2_1_i wire2_1_i wire2_2_i {300*rscale*wire_load}
cfar2_1_i wire2_2_i vss {5f*cscale*wire_load}
cnear2_2_i wire2_2_i vss {5f*cscale*wire_load}
r2_2_i wire2_2_i lane2_i {300*rscale*wire_load}
cfar2_2_i lane2_i vss {5f*cscale*wire_load}
cnear2_0_ib drive2_ib vss {5f*cscale*wire_load}
r2_0_ib drive2_ib wire2_1_ib {300*rscale*wire_load}
cfar2_0_ib wire2_1_ib vss {5f*cscale*wire_load}
cnear2_1_ib wire2_1_ib vss {5f*cscale*wire_load}
r2_1_ib wire2_1_ib wire2_2_ib {300*rscale*wire_load}
cfar2_1_ib wire2_2_ib vss {5f*cscale*wire_load}
cnear2_2_ib wire2_2_ib vss {5f*cscale*wire_load}
r2_2_ib wire2_2_ib lane2_ib {300*rscale*wire_load}
cfar2_2_ib lane2_ib vss {5f*cscale*wire_load}
cnear2_0_q drive2_q vss {5f*cscale*wire_load}
r2_0_q drive2_q wire2_1_q {300*rscale*wire_load}
cfar2_0_q wire2_1_q vss {5f*cscale*wire_load}
cnear2_1_q wire2_1_q vss {5f*cscale*wire_load}
r2_1_q wire2_1_q wire2_2_q {300*rscale*wire_load}
cfar2_1_q wire2_2_q vss {5f*cscale*wire_load}
cnear2_2_q wire2_2_q vss {5f*cscale*wire_load}
r2_2_q wire2_2_q lane2_q {300*rscale*wire_load}
cfar2_2_q lane2_q vss {5f*cscale*wire_load}
cnear2_0_qb drive2_qb vss {5f*cscale*wire_load}
r2_0_qb drive2_qb wire2_1_qb {300*rscale*wire_load}
cfar2_0_qb wire2_1_qb vss {5f*cscale*wire_load}
cnear2_1_qb wire2_1_qb vss {5f*cscale*wire_load}
r2_1_qb wire2_1_qb wire2_2_qb {300*rscale*wire_load}
cfar2_1_qb wire2_2_qb vss {5f*cscale*wire_load}
cnear2_2_qb wire2_2_qb vss {5f*cscale*wire_load}
r2_2_qb wire2_2_qb lane2_qb {300*rscale*wire_load}
cfar2_2_qb lane2_qb vss {5f*cscale*wire_load}

* segment 3
xdriver3_i_0 vdd vss lane2_i lane2_ib mid3_i mid3_ib spine_repeater_double
xwire3_i_0 vdd vss mid3_i mid3_ib drive3_i drive3_ib spine_repeater_quad
xdriver3_q_0 vdd vss lane2_q lane2_qb mid3_q mid3_qb spine_repeater_double
xwire3_q_0 vdd vss mid3_q mid3_qb drive3_q drive3_qb spine_repeater_quad

* segment 3 wire, three pi sections of 50 um
cnear3_0_i drive3_i vss {5f*cscale*wire_load}
r3_0_i drive3_i wire3_1_i {300*rscale*wire_load}
cfar3_0_i wire3_1_i vss {5f*cscale*wire_load}
cnear3_1_i wire3_1_i vss {5f*cscale*wire_load}
r3_1_i wire3_1_i wire3_2_i {300*rscale*wire_load}
cfar3_1_i wire3_2_i vss {5f*cscale*wire_load}
cnear3_2_i wire3_2_i vss {5f*cscale*wire_load}
r3_2_i wire3_2_i lane3_i {300*rscale*wire_load}
cfar3_2_i lane3_i vss {5f*cscale*wire_load}
cnear3_0_ib drive3_ib vss {5f*cscale*wire_load}
r3_0_ib drive3_ib wire3_1_ib {300*rscale*wire_load}
cfar3_0_ib wire3_1_ib vss {5f*cscale*wire_load}
cnear3_1_ib wire3_1_ib vss {5f*cscale*wire_load}
r3_1_ib wire3_1_ib wire3_2_ib {300*rscale*wire_load}
cfar3_1_ib wire3_2_ib vss {5f*cscale*wire_load}
cnear3_2_ib wire3_2_ib vss {5f*cscale*wire_load}
r3_2_ib wire3_2_ib lane3_ib {300*rscale*wire_load}
cfar3_2_ib lane3_ib vss {5f*cscale*wire_load}
cnear3_0_q drive3_q vss {5f*cscale*wire_load}
r3_0_q drive3_q wire3_1_q {300*rscale*wire_load}
cfar3_0_q wire3_1_q vss {5f*cscale*wire_load}
cnear3_1_q wire3_1_q vss {5f*cscale*wire_load}
r3_1_q wire3_1_q wire3_2_q {300*rscale*wire_load}
cfar3_1_q wire3_2_q vss {5f*cscale*wire_load}
cnear3_2_q wire3_2_q vss {5f*cscale*wire_load}
r3_2_q wire3_2_q lane3_q {300*rscale*wire_load}
cfar3_2_q lane3_q vss {5f*cscale*wire_load}
cnear3_0_qb drive3_qb vss {5f*cscale*wire_load}
r3_0_qb drive3_qb wire3_1_qb {300*rscale*wire_load}
cfar3_0_qb wire3_1_qb vss {5f*cscale*wire_load}
cnear3_1_qb wire3_1_qb vss {5f*cscale*wire_load}
r3_1_qb wire3_1_qb wire3_2_qb {300*rscale*wire_load}
cfar3_1_qb wire3_2_qb vss {5f*cscale*wire_load}
cnear3_2_qb wire3_2_qb vss {5f*cscale*wire_load}
r3_2_qb wire3_2_qb lane3_qb {300*rscale*wire_load}
cfar3_2_qb lane3_qb vss {5f*cscale*wire_load}

.ends spine
