.subckt ring vdd vss vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stages, each inverting, with the pair crossed by the node order
x0 vdd vss vsp vsn p0 p4 p5 p1 band5 band4 band3 band2 band1 band0 ring_stage
x1 vdd vss vsp vsn p1 p5 p6 p2 band5 band4 band3 band2 band1 band0 ring_stage
x2 vdd vss vsp vsn p2 p6 p7 p3 band5 band4 band3 band2 band1 band0 ring_stage
x3 vdd vss vsp vsn p3 p7 p0 p4 band5 band4 band3 band2 band1 band0 ring_stage

* starved rails
* The rails carry the whole ring current, with no fixed footer or header, and the 100 nm stages are
* fast enough that the rails set the frequency: band 21 at tt and 125 C ran at 0.57 of its unstarved
* frequency at level 42, so either end of vtrack still moves it by about a quarter there. With vctrl
* and vtrack both below threshold the ring stops; track holds vtrack at vdd/2 from reset.
* Every control-path device is 40 nm, twice minimum length, for lower flicker.
* Every rail device and rail capacitor is four times the size that set the tuning, with the stages, for
* the ring's share of the jitter budget.
* control footer: 128 fins give vctrl 1.2 to 1.5 GHz/V at the lock voltage over corners; 160 left vtrack
* 1.1 times the drift at level 42 at ff, where the control device's share of the current is largest
Nfootcontrol vsn vctrl vss vss nmos_lvt l=40n nfin=128
* control header, mirrored 1 to 1: at 4 to 1 the track mirror's branch made two thirds of the ring's
* phase noise at 1 MHz, since a mirror of ratio k puts k times its branch's noise power into the ring
Nheadcontrol vsp vbp vdd vdd pmos_lvt l=40n nfin=128
* track footer: nearly four times the control footer, so that at level 42 vtrack still carries over a
* third of the ring current at -40 C, which its low end takes away
Nfoottrack vsn vtrack vss vss nmos_lvt l=40n nfin=480
* track header, mirrored 1 to 1 as the control header
Nheadtrack vsp vbt vdd vdd pmos_lvt l=40n nfin=480
* Keep the rail capacitors small against the rail devices: the starved rails settle through them, in
* about 10 ns with four times these, and a count that starts 2.5 ns after a step must see the settled
* ring.
Cfoot vsn vss {800f*cscale}
Chead vsp vdd {800f*cscale}

* header gates follow vctrl and vtrack
* The branch device is 3/4 of its footer, from the first cut's 3/16 at a quarter of the header's
* drive, which held the frequency at 0.35 V within 0.5%; each branch carries its header's current.
Nmirror vbp vctrl vss vss nmos_lvt l=40n nfin=96
Nmirrorload vbp vbp vdd vdd pmos_lvt l=40n nfin=128
Nmirrortrack vbt vtrack vss vss nmos_lvt l=40n nfin=360
Nmirrortrackload vbt vbt vdd vdd pmos_lvt l=40n nfin=480

* reference load, unused by the ring
Nreference iref_ring iref_ring vss vss nmos_lvt l=20n nfin=1

cw_vsn vsn vss {cwire}
cw_vsp vsp vss {cwire}
cw_vbp vbp vss {cwire}
cw_vbt vbt vss {cwire}
cw_iref iref_ring vss {cwire}
.ends ring
