ring impulse sensitivity: small charge kicks on a ring node and on the starved rails

* ring_isf_setup.sp, written by benches/noise_ring.py in the run folder, includes the kit header, the
* cell netlists and spice/ring.sp, and sets band5..band0 (0 or 1), control (vctrl, V), period (the
* ring's expected period, s), settle (s) and the kick charges q_node, q_rail and q_mirror (C)
.include ring_isf_setup.sp
.include osc_loads.sp

vdd vdd 0 {vdd}
iref_source vdd iref_ring 10u
vcontrol vctrl 0 {control}

* vtrack held at its calibration value through a few kOhm, as the tracking cell would hold it
vtrack_source track_source 0 {vdd/2}
rtrack track_source vtrack 5k

* band lines static, held by their sources as the logic holds them between searches
vband5 band5 0 {band5*vdd}
vband4 band4 0 {band4*vdd}
vband3 band3 0 {band3*vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}

xring vdd 0 vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xoutputs vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ring_outputs

* kick schedule
* One kick every 4.075 expected periods, so that successive kicks land 0.075 of a cycle later in the
* ring's phase: 20 on p0 cover its cycle, 4 on each rail and 2 on each mirror gate sample the eighth of a
* cycle that the rails repeat, over which eight kicks on a rail found its sensitivity within 20% (CI run
* of 405f31e, every corner). A kick is a 2 ps triangle of current into the node.
.param spacing={4.075*period}
.param a_node={q_node/1e-12}
.param a_rail={q_rail/1e-12}
.param a_mirror={q_mirror/1e-12}
.func kick(k) {settle+k*spacing}

ikick_p0 0 p0 pwl(0 0
+ {kick(0)} 0 {kick(0)+1p} {a_node} {kick(0)+2p} 0 {kick(1)} 0 {kick(1)+1p} {a_node} {kick(1)+2p} 0
+ {kick(2)} 0 {kick(2)+1p} {a_node} {kick(2)+2p} 0 {kick(3)} 0 {kick(3)+1p} {a_node} {kick(3)+2p} 0
+ {kick(4)} 0 {kick(4)+1p} {a_node} {kick(4)+2p} 0 {kick(5)} 0 {kick(5)+1p} {a_node} {kick(5)+2p} 0
+ {kick(6)} 0 {kick(6)+1p} {a_node} {kick(6)+2p} 0 {kick(7)} 0 {kick(7)+1p} {a_node} {kick(7)+2p} 0
+ {kick(8)} 0 {kick(8)+1p} {a_node} {kick(8)+2p} 0 {kick(9)} 0 {kick(9)+1p} {a_node} {kick(9)+2p} 0
+ {kick(10)} 0 {kick(10)+1p} {a_node} {kick(10)+2p} 0 {kick(11)} 0 {kick(11)+1p} {a_node} {kick(11)+2p} 0
+ {kick(12)} 0 {kick(12)+1p} {a_node} {kick(12)+2p} 0 {kick(13)} 0 {kick(13)+1p} {a_node} {kick(13)+2p} 0
+ {kick(14)} 0 {kick(14)+1p} {a_node} {kick(14)+2p} 0 {kick(15)} 0 {kick(15)+1p} {a_node} {kick(15)+2p} 0
+ {kick(16)} 0 {kick(16)+1p} {a_node} {kick(16)+2p} 0 {kick(17)} 0 {kick(17)+1p} {a_node} {kick(17)+2p} 0
+ {kick(18)} 0 {kick(18)+1p} {a_node} {kick(18)+2p} 0 {kick(19)} 0 {kick(19)+1p} {a_node} {kick(19)+2p} 0)

* rails and mirror gates inside the ring, reached by their hierarchical names
ikick_vsn 0 xring.vsn pwl(0 0
+ {kick(20)} 0 {kick(20)+1p} {a_rail} {kick(20)+2p} 0 {kick(21)} 0 {kick(21)+1p} {a_rail} {kick(21)+2p} 0
+ {kick(22)} 0 {kick(22)+1p} {a_rail} {kick(22)+2p} 0 {kick(23)} 0 {kick(23)+1p} {a_rail} {kick(23)+2p} 0)
ikick_vsp 0 xring.vsp pwl(0 0
+ {kick(24)} 0 {kick(24)+1p} {a_rail} {kick(24)+2p} 0 {kick(25)} 0 {kick(25)+1p} {a_rail} {kick(25)+2p} 0
+ {kick(26)} 0 {kick(26)+1p} {a_rail} {kick(26)+2p} 0 {kick(27)} 0 {kick(27)+1p} {a_rail} {kick(27)+2p} 0)
ikick_vbp 0 xring.vbp pwl(0 0
+ {kick(28)} 0 {kick(28)+1p} {a_mirror} {kick(28)+2p} 0 {kick(29)} 0 {kick(29)+1p} {a_mirror} {kick(29)+2p} 0)
ikick_vbt 0 xring.vbt pwl(0 0
+ {kick(30)} 0 {kick(30)+1p} {a_mirror} {kick(30)+2p} 0 {kick(31)} 0 {kick(31)+1p} {a_mirror} {kick(31)+2p} 0)

.ic v(p0)={vdd} v(p1)={vdd} v(p2)={vdd/2} v(p3)=0 v(p4)=0 v(p5)=0 v(p6)={vdd/2} v(p7)={vdd}

* gear at 200 steps a cycle: trap stopped at ff on the band switches' plate nodes, which the 320-fin
* switches and the wire load make stiff; the phase steps of 1 fC kicks, about a picosecond, stay well
* above the integration error
.options method=gear maxord=2 chgtol=1e-17 klu
.tran 1p {settle+32*spacing+2*period} 0 {period/200} uic

.control
set wr_singlescale
run
wrdata ring_isf.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.vsn) v(xring.vsp) v(xring.vbp)
+ v(xring.vbt)
rusage all
quit
.endc
.end
