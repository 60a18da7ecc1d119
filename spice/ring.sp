.subckt ring vdd vss vctrl iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stages, each inverting, with the pair crossed by the node order
x0 vdd vss vsp vsn p0 p4 p5 p1 band5 band4 band3 band2 band1 band0 ring_stage
x1 vdd vss vsp vsn p1 p5 p6 p2 band5 band4 band3 band2 band1 band0 ring_stage
x2 vdd vss vsp vsn p2 p6 p7 p3 band5 band4 band3 band2 band1 band0 ring_stage
x3 vdd vss vsp vsn p3 p7 p0 p4 band5 band4 band3 band2 band1 band0 ring_stage

* starved rails
* Every device and capacitor of the ring is ten times the first cut's, which kept the tuning and lowers
* the phase noise by 10 dB for the ring's share of the jitter budget; the fin counts below give the
* first cut's reasons at a tenth of the size.
* Every control-path device is 40 nm, twice minimum length, for lower flicker; a 40 nm device carries
* 0.5 to 0.7 of a 20 nm one's current per fin at these gate voltages, so the fins grow to keep the
* tuning curve.
* fixed footer and header keep the ring running with vctrl at 0 at every corner; 10 fins keep band 63
* at 0.2 V within 1.3% of the 20 nm pair's frequency at ff, where the low end of the coverage is closest
Nfootfixed vsn vdd vss vss nmos_lvt l=40n nfin=100
Nheadfixed vsp vss vdd vdd pmos_lvt l=40n nfin=100
* control footer, as strong as the first cut's 40 fins at 20 nm
Nfootcontrol vsn vctrl vss vss nmos_lvt l=40n nfin=640
* control header, mirrored 4 to 1 from the diode so that the diode's flicker reaches the ring only
* four times over
Nheadcontrol vsp vbp vdd vdd pmos_lvt l=40n nfin=640
Cfoot vsn vss {800f*cscale}
Chead vsp vdd {800f*cscale}

* header gate follows vctrl
* 12 fins hold the frequency at 0.35 V within 0.5% of the first cut's at tt and ff; the branch then
* carries a quarter of the header's drive
Nmirror vbp vctrl vss vss nmos_lvt l=40n nfin=120
Nmirrorload vbp vbp vdd vdd pmos_lvt l=40n nfin=160

* reference load, unused by the ring
Nreference iref_ring iref_ring vss vss nmos_lvt l=20n nfin=1

cw_vsn vsn vss {cwire}
cw_vsp vsp vss {cwire}
cw_vbp vbp vss {cwire}
cw_iref iref_ring vss {cwire}
.ends ring
