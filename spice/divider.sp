.subckt divider vdd vss ck mod4 mod3 mod2 mod1 mod0 out

* range extension
* Hold each idle cell in its end-of-cycle state (q low, modout high) rather than gating its clock.
* A held cell then ends the chain below it, and it rejoins exactly as if it had run, so the
* first count after a 7/8 or 15/16 crossing is right.
Nhold2p1 hold2_x mod4 vdd vdd pmos_lvt l=20n nfin=2
Nhold2p2 hold2 mod3 hold2_x vdd pmos_lvt l=20n nfin=2
Nhold2n1 hold2 mod4 vss vss nmos_lvt l=20n nfin=1
Nhold2n2 hold2 mod3 vss vss nmos_lvt l=20n nfin=1
Nhold3p hold3 mod4 vdd vdd pmos_lvt l=20n nfin=1
Nhold3n hold3 mod4 vss vss nmos_lvt l=20n nfin=1

* 2/3 chain
x0 vdd vss ck mod0 vss modout1 ck1 modout0 tspc23
x1 vdd vss ck1 mod1 vss modout2 ck2 modout1 tspc23
x2 vdd vss ck2 mod2 hold2 modout3 ck3 modout2 tspc23
x3 vdd vss ck3 mod3 hold3 vdd ck4 modout3 tspc23

* output driver
* Take the output from cell 1 rather than cell 0, so that cell 0 samples mod0 two ck periods
* after the output edge and the logic has 1 ns to change mod.
Noutp1 outb modout1 vdd vdd pmos_lvt l=20n nfin=2
Noutn1 outb modout1 vss vss nmos_lvt l=20n nfin=2
Noutp2 out outb vdd vdd pmos_lvt l=20n nfin=4
Noutn2 out outb vss vss nmos_lvt l=20n nfin=4

* wire loads
cw_hold2 hold2 vss {cwire}
cw_hold2_x hold2_x vss {cwire}
cw_hold3 hold3 vss {cwire}
cw_ck1 ck1 vss {cwire}
cw_ck2 ck2 vss {cwire}
cw_ck3 ck3 vss {cwire}
cw_ck4 ck4 vss {cwire}
cw_modout0 modout0 vss {cwire}
cw_modout1 modout1 vss {cwire}
cw_modout2 modout2 vss {cwire}
cw_modout3 modout3 vss {cwire}
cw_outb outb vss {cwire}
.ends
