pfd pulse widths against phase offset, reset width, forcing

* block_setup.sp holds the kit header, the cell netlists and the corner when a script runs the deck
.include block_setup.sp

* ref and div at 100 MHz through ckbufs, one offset per reference cycle, the first cycle is a warm-up
vref_in ref_in 0 pwl(0n 0 2n 0 2.02n {vdd} 7n {vdd} 7.02n 0 12n 0 12.02n {vdd} 17n {vdd} 17.02n 0 22n 0 22.02n {vdd} 27n {vdd} 27.02n 0 32n 0 32.02n {vdd} 37n {vdd} 37.02n 0 42n 0 42.02n {vdd} 47n {vdd} 47.02n 0 52n 0 52.02n {vdd} 57n {vdd} 57.02n 0 62n 0 62.02n {vdd} 67n {vdd} 67.02n 0 72n 0 72.02n {vdd} 77n {vdd} 77.02n 0 82n 0 82.02n {vdd} 87n {vdd} 87.02n 0 92n 0 92.02n {vdd} 97n {vdd} 97.02n 0)
vdiv_in div_in 0 pwl(0n 0 2n 0 2.02n {vdd} 7n {vdd} 7.02n 0 11.5n 0 11.52n {vdd} 16.5n {vdd} 16.52n 0 21.9n 0 21.92n {vdd} 26.9n {vdd} 26.92n 0 31.98n 0 32n {vdd} 36.98n {vdd} 37n 0 41.995n 0 42.015n {vdd} 46.995n {vdd} 47.015n 0 52n 0 52.02n {vdd} 57n {vdd} 57.02n 0 62.005n 0 62.025n {vdd} 67.005n {vdd} 67.025n 0 72.02n 0 72.04n {vdd} 77.02n {vdd} 77.04n 0 82.1n 0 82.12n {vdd} 87.1n {vdd} 87.12n 0 92.5n 0 92.52n {vdd} 97.5n {vdd} 97.52n 0)
xref_buf vdd 0 ref_in ref ckbuf
xdiv_buf vdd 0 div_in div ckbuf

* static controls through 1 kOhm, en starts low so the flops start reset
ven_src en_src 0 pwl(0 0 1n 0 1.02n {vdd} 100n {vdd} 100.02n 0)
vfu_src fu_src 0 pwl(0 0 102n 0 102.02n {vdd} 105n {vdd} 105.02n 0)
vfd_src fd_src 0 pwl(0 0 108n 0 108.02n {vdd} 111n {vdd} 111.02n 0)
ren_src en_src en 1k
rfu_src fu_src fu 1k
rfd_src fd_src fd 1k
vdd vdd 0 {vdd}

xdut vdd 0 ref div en fu fd up upb dn dnb pfd

* pump steering-switch gates: two 32-fin PMOS on up and upb, two 32-fin NMOS on dn and dnb, 1 fF of wire each
Nup_load1 vss_load up vss_load vdd pmos_lvt l=20n nfin=32
Nup_load2 vss_load up vss_load vdd pmos_lvt l=20n nfin=32
cup_wire up 0 1f
Nupb_load1 vss_load upb vss_load vdd pmos_lvt l=20n nfin=32
Nupb_load2 vss_load upb vss_load vdd pmos_lvt l=20n nfin=32
cupb_wire upb 0 1f
Ndn_load1 vdd_load dn vdd_load 0 nmos_lvt l=20n nfin=32
Ndn_load2 vdd_load dn vdd_load 0 nmos_lvt l=20n nfin=32
cdn_wire dn 0 1f
Ndnb_load1 vdd_load dnb vdd_load 0 nmos_lvt l=20n nfin=32
Ndnb_load2 vdd_load dnb vdd_load 0 nmos_lvt l=20n nfin=32
cdnb_wire dnb 0 1f
vload_low vss_load 0 0.3
vload_high vdd_load 0 0.3

.options method=gear maxord=2 chgtol=1e-17 klu
* acct prints CPU seconds, time points and iterations; a .control block with run would make batch mode run the transient twice
.options acct
* en is low at the operating point, so both flops start disarmed
.ic v(xdut.up_arm)=0 v(xdut.up_n)={vdd} v(xdut.dn_arm)=0 v(xdut.dn_n)={vdd}
* hold the step at 2 ps (pfd_max_step): at 5 ps a leading edge in an otherwise quiet cell reaches up 2.6 ps early, as much as
* the gain error measured; the pulse widths and the reset delay move by at most 0.16 ps at 20 ps, at tt, ss and ff
.tran 1p 113n 0 {pfd_max_step}

.meas tran up_m500 trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2
.meas tran dn_m500 trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2
.meas tran up_m100 trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran dn_m100 trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
.meas tran up_m20 trig v(up) val={vdd/2} rise=4 targ v(up) val={vdd/2} fall=4
.meas tran dn_m20 trig v(dn) val={vdd/2} rise=4 targ v(dn) val={vdd/2} fall=4
.meas tran up_m5 trig v(up) val={vdd/2} rise=5 targ v(up) val={vdd/2} fall=5
.meas tran dn_m5 trig v(dn) val={vdd/2} rise=5 targ v(dn) val={vdd/2} fall=5
.meas tran up_0 trig v(up) val={vdd/2} rise=6 targ v(up) val={vdd/2} fall=6
.meas tran dn_0 trig v(dn) val={vdd/2} rise=6 targ v(dn) val={vdd/2} fall=6
.meas tran up_p5 trig v(up) val={vdd/2} rise=7 targ v(up) val={vdd/2} fall=7
.meas tran dn_p5 trig v(dn) val={vdd/2} rise=7 targ v(dn) val={vdd/2} fall=7
.meas tran up_p20 trig v(up) val={vdd/2} rise=8 targ v(up) val={vdd/2} fall=8
.meas tran dn_p20 trig v(dn) val={vdd/2} rise=8 targ v(dn) val={vdd/2} fall=8
.meas tran up_p100 trig v(up) val={vdd/2} rise=9 targ v(up) val={vdd/2} fall=9
.meas tran dn_p100 trig v(dn) val={vdd/2} rise=9 targ v(dn) val={vdd/2} fall=9
.meas tran up_p500 trig v(up) val={vdd/2} rise=10 targ v(up) val={vdd/2} fall=10
.meas tran dn_p500 trig v(dn) val={vdd/2} rise=10 targ v(dn) val={vdd/2} fall=10
.meas tran net_ps_m500 param='(up_m500-dn_m500)*1e12'
.meas tran net_ps_m100 param='(up_m100-dn_m100)*1e12'
.meas tran net_ps_m20 param='(up_m20-dn_m20)*1e12'
.meas tran net_ps_m5 param='(up_m5-dn_m5)*1e12'
.meas tran net_ps_0 param='(up_0-dn_0)*1e12'
.meas tran net_ps_p5 param='(up_p5-dn_p5)*1e12'
.meas tran net_ps_p20 param='(up_p20-dn_p20)*1e12'
.meas tran net_ps_p100 param='(up_p100-dn_p100)*1e12'
.meas tran net_ps_p500 param='(up_p500-dn_p500)*1e12'
.meas tran gain_error_ps param='max(max(max(max(max(max(max(max(abs((up_m500-dn_m500)*1e12-(-500)),abs((up_m100-dn_m100)*1e12-(-100))),abs((up_m20-dn_m20)*1e12-(-20))),abs((up_m5-dn_m5)*1e12-(-5))),abs((up_0-dn_0)*1e12-(0))),abs((up_p5-dn_p5)*1e12-(5))),abs((up_p20-dn_p20)*1e12-(20))),abs((up_p100-dn_p100)*1e12-(100))),abs((up_p500-dn_p500)*1e12-(500)))'
.meas tran small_offset_gain param='(up_p5-dn_p5-up_m5+dn_m5)/10p'
.meas tran reset_delay trig v(xdut.both) val={vdd/2} rise=3 targ v(xdut.reset) val={vdd/2} rise=3
.meas tran reset_delay_ps param='reset_delay*1e12'
.meas tran reset_ps param='dn_p500*1e12'
.meas tran reset_up_ps param='up_m500*1e12'
.meas tran width_zero_up_ps param='up_0*1e12'
.meas tran width_zero_dn_ps param='dn_0*1e12'
.meas tran up_skew trig v(up) val={vdd/2} rise=3 targ v(upb) val={vdd/2} fall=3
.meas tran up_skew_fall trig v(up) val={vdd/2} fall=3 targ v(upb) val={vdd/2} rise=3
.meas tran dn_skew trig v(dn) val={vdd/2} rise=3 targ v(dnb) val={vdd/2} fall=3
.meas tran dn_skew_fall trig v(dn) val={vdd/2} fall=3 targ v(dnb) val={vdd/2} rise=3
.meas tran ref_to_up trig v(ref) val={vdd/2} rise=3 targ v(up) val={vdd/2} rise=3
.meas tran div_to_dn trig v(div) val={vdd/2} rise=3 targ v(dn) val={vdd/2} rise=3
.meas tran up_skew_ps param='up_skew*1e12'
.meas tran up_skew_fall_ps param='up_skew_fall*1e12'
.meas tran dn_skew_ps param='dn_skew*1e12'
.meas tran dn_skew_fall_ps param='dn_skew_fall*1e12'
.meas tran ref_to_up_ps param='ref_to_up*1e12'
.meas tran div_to_dn_ps param='div_to_dn*1e12'
.meas tran force_up_v find v(up) at=104n
.meas tran force_up_dn_v find v(dn) at=104n
.meas tran force_dn_v find v(dn) at=110n
.meas tran force_dn_up_v find v(up) at=110n
.meas tran idle_up_v find v(up) at=107n
.meas tran idle_dn_v find v(dn) at=107n

.end
