.include ring.sp
.include divider.sp

.subckt pll_core vdd vss en pfd_en dac_en cal_force force_up force_dn ref
+ level5 level4 level3 level2 level1 level0
+ band5 band4 band3 band2 band1 band0
+ icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ mod4 mod3 mod2 mod1 mod0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ div vctrl i q ib qb track_hold track_high track_low
xbias vdd vss en iref_cp iref_ring bias
xpfd vdd vss ref div pfd_en force_up force_dn up upb dn dnb pfd
xcp vdd vss iref_cp icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb in dump vbn cp
xdac vdd vss vbn fire dac_en code7 code6 code5 code4 code3 code2 code1 code0 sample in dump qnc_dac
xfilter vdd vss in vctrl c1 sample cal_force level5 level4 level3 level2 level1 level0 loop_filter
xtrack vdd vss en track_hold c1 level5 level4 level3 level2 level1 level0 vtrack track_high track_low track

xring vdd vss vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
xbuffer0 vdd vss p0 i ckbuf
xbuffer1 vdd vss p1 divider_clock ckbuf
xbuffer2 vdd vss p2 q ckbuf
xbuffer3 vdd vss p3 dummy3 ckbuf
xbuffer4 vdd vss p4 ib ckbuf
xbuffer5 vdd vss p5 retimer_clock ckbuf
xbuffer6 vdd vss p6 qb ckbuf
xbuffer7 vdd vss p7 dummy7 ckbuf

* the retimer runs on the opposite phase, so div never moves near its clock edge
xdivider vdd vss divider_clock mod4 mod3 mod2 mod1 mod0 div divider
xretimer vdd vss retimer_clock div en fire sample retimer

* dummy loads give p3 and p7 a clock-pin load like the divider's and retimer's
Ndummy3p dummy3_out dummy3 vdd vdd pmos_lvt l=20n nfin=2
Ndummy3n dummy3_out dummy3 vss vss nmos_lvt l=20n nfin=2
Ndummy7p dummy7_out dummy7 vdd vdd pmos_lvt l=20n nfin=2
Ndummy7n dummy7_out dummy7 vss vss nmos_lvt l=20n nfin=2

cw_in in vss {cwire}
cw_dump dump vss {cwire}
cw_vbn vbn vss {cwire}
cw_vtrack vtrack vss {cwire}
cw_dummy3_out dummy3_out vss {cwire}
cw_dummy7_out dummy7_out vss {cwire}
.ends pll_core
