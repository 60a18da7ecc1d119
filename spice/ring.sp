.subckt ring vdd vss vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stages, each inverting, with the pair crossed by the node order
x0 vdd vss vsp vsn p0 p4 p5 p1 band5 band4 band3 band2 band1 band0 ring_stage
x1 vdd vss vsp vsn p1 p5 p6 p2 band5 band4 band3 band2 band1 band0 ring_stage
x2 vdd vss vsp vsn p2 p6 p7 p3 band5 band4 band3 band2 band1 band0 ring_stage
x3 vdd vss vsp vsn p3 p7 p0 p4 band5 band4 band3 band2 band1 band0 ring_stage

* starved rails
* The rails carry the whole ring current, with no fixed footer or header, and the 100 nm stages are
* fast enough that the rails set the frequency: band 21 at tt and 125 C runs at 0.57 of its unstarved
* frequency at level 42, so either end of vtrack still moves it by about a quarter there. With vctrl
* and vtrack both below threshold the ring stops; track holds vtrack at vdd/2 from reset.
* Every control-path device is 40 nm, twice minimum length, for lower flicker.
* control footer: 32 fins keep vctrl's gain at the lock voltage near the first cut's; 40 left vtrack 1.1
* times the drift at level 42 at ff, where the control device's share of the current is largest
Nfootcontrol vsn vctrl vss vss nmos_lvt l=40n nfin=32
* control header, mirrored 4 to 1 from the diode so that the diode's flicker reaches the ring only
* four times over
Nheadcontrol vsp vbp vdd vdd pmos_lvt l=40n nfin=32
* track footer: nearly four times the control footer, so that at level 42 vtrack still carries over a
* third of the ring current at -40 C, which its low end takes away
Nfoottrack vsn vtrack vss vss nmos_lvt l=40n nfin=120
* track header, mirrored 4 to 1 as the control header
Nheadtrack vsp vbt vdd vdd pmos_lvt l=40n nfin=120
* Keep the rail capacitors small: the starved rails settle through them, in about 10 ns with 800 fF,
* and a count that starts 2.5 ns after a step must see the settled ring.
Cfoot vsn vss {200f*cscale}
Chead vsp vdd {200f*cscale}

* header gates follow vctrl and vtrack
* The branch device is 3/16 of its footer, as in the first cut, where it held the frequency at
* 0.35 V within 0.5%; each branch then carries a quarter of its header's drive.
Nmirror vbp vctrl vss vss nmos_lvt l=40n nfin=6
Nmirrorload vbp vbp vdd vdd pmos_lvt l=40n nfin=8
Nmirrortrack vbt vtrack vss vss nmos_lvt l=40n nfin=22
Nmirrortrackload vbt vbt vdd vdd pmos_lvt l=40n nfin=30

* reference load, unused by the ring
Nreference iref_ring iref_ring vss vss nmos_lvt l=20n nfin=1

cw_vsn vsn vss {cwire}
cw_vsp vsp vss {cwire}
cw_vbp vbp vss {cwire}
cw_vbt vbt vss {cwire}
cw_iref iref_ring vss {cwire}
.ends ring
