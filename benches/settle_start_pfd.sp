.ic v(xpfd.up_arm)=0 v(xpfd.up_n)={vdd} v(xpfd.dn_arm)=0 v(xpfd.dn_n)={vdd}
