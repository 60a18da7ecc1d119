.subckt ring vdd vss vctrl iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stages, each inverting, with the pair crossed by the node order
x0 vdd vss vsp vsn p0 p4 p5 p1 band5 band4 band3 band2 band1 band0 ring_stage
x1 vdd vss vsp vsn p1 p5 p6 p2 band5 band4 band3 band2 band1 band0 ring_stage
x2 vdd vss vsp vsn p2 p6 p7 p3 band5 band4 band3 band2 band1 band0 ring_stage
x3 vdd vss vsp vsn p3 p7 p0 p4 band5 band4 band3 band2 band1 band0 ring_stage

* starved rails
* the fixed devices keep the ring running with vctrl at 0 at every corner
Nfootfixed vsn vdd vss vss nmos_lvt l=20n nfin=8
Nfootcontrol vsn vctrl vss vss nmos_lvt l=20n nfin=40
Nheadfixed vsp vss vdd vdd pmos_lvt l=20n nfin=8
Nheadcontrol vsp vbp vdd vdd pmos_lvt l=20n nfin=40
Cfoot vsn vss {80f*cscale}
Chead vsp vdd {80f*cscale}

* header gate follows vctrl
Nmirror vbp vctrl vss vss nmos_lvt l=20n nfin=1
Nmirrorload vbp vbp vdd vdd pmos_lvt l=20n nfin=1

* reference load, unused by the ring
Nreference iref_ring iref_ring vss vss nmos_lvt l=20n nfin=1

cw_vsn vsn vss {cwire}
cw_vsp vsp vss {cwire}
cw_vbp vbp vss {cwire}
cw_iref iref_ring vss {cwire}
.ends ring
