.subckt ring_outputs vdd_buffer vdd_load vss p0 p1 p2 p3 p4 p5 p6 p7

* buffers, named by the nets they drive in pll_core
xbuffer0 vdd_buffer vss p0 i ckbuf
xbuffer1 vdd_buffer vss p1 divider_clock ckbuf
xbuffer2 vdd_buffer vss p2 q ckbuf
xbuffer3 vdd_buffer vss p3 dummy3 ckbuf
xbuffer4 vdd_buffer vss p4 ib ckbuf
xbuffer5 vdd_buffer vss p5 retimer_clock ckbuf
xbuffer6 vdd_buffer vss p6 qb ckbuf
xbuffer7 vdd_buffer vss p7 dummy7 ckbuf

* spine first stage
* Leave the spine's quad repeaters out. Their load shapes only the first stage's output edge, which
* moved band 21's period at tt by under 20 ppm, and they would cost as much again.
xdriver_i vdd_load vss i ib mid_i mid_ib spine_repeater
xdriver_q vdd_load vss q qb mid_q mid_qb spine_repeater

* divider and retimer clock pins
* Stand in for the divider and retimer by their clocked devices alone. A clock pin's load is the gates
* of these devices and the charge they move on the nodes they switch, so each flop keeps its clocked
* devices and those first internal nodes, and its data devices are left out, with a stacked clocked
* device's far node at its rail. Neither block counts here: they are flops clocked at the ring's rate,
* which would force gear and a small time step, and their own benches judge them. Every flop's
* clocked devices then move alike, so one device per position carries the fins and wire load of all
* the block's flops: the divider's first 2/3 cell has two flops, the retimer five.
xdivider vdd_load vss divider_clock tspc_clock stack=4 precharge=2 foot=4 third=4 flops=2
xretimer vdd_load vss retimer_clock tspc_clock stack=6 precharge=5 foot=10 third=5 flops=5

* dummy loads on p3 and p7
Ndummy3p dummy3_out dummy3 vdd_load vdd_load pmos_lvt l=20n nfin=2
Ndummy3n dummy3_out dummy3 vss vss nmos_lvt l=20n nfin=2
Ndummy7p dummy7_out dummy7 vdd_load vdd_load pmos_lvt l=20n nfin=2
Ndummy7n dummy7_out dummy7 vss vss nmos_lvt l=20n nfin=2

cw_dummy3_out dummy3_out vss {cwire}
cw_dummy7_out dummy7_out vss {cwire}
.ends ring_outputs

* clocked devices of true single-phase clocked flops, as in tspc23 and the retimer
.subckt tspc_clock vdd vss ck stack=1 precharge=1 foot=2 third=1 flops=1
Nstack first ck vdd vdd pmos_lvt l=20n nfin={stack}
Nprecharge second ck vdd vdd pmos_lvt l=20n nfin={precharge}
Nfoot second_foot ck vss vss nmos_lvt l=20n nfin={foot}
Nthird third_foot ck vss vss nmos_lvt l=20n nfin={third}
cw_first first vss {flops*cwire}
cw_second second vss {flops*cwire}
cw_second_foot second_foot vss {flops*cwire}
cw_third_foot third_foot vss {flops*cwire}
.ends tspc_clock
