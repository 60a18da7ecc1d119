.subckt cp vdd vss iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn

* 1 uA a code step into out while up is high, out of it while dn is high
bpump vss out i=1u*(128*v(icp7)+64*v(icp6)+32*v(icp5)+16*v(icp4)+8*v(icp3)+4*v(icp2)+2*v(icp1)+v(icp0))
+ /{vdd}*(v(up)-v(dn))/{vdd}
rreference iref vss 27k
.ends cp
