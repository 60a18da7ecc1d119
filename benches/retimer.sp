retimer fire and sample timing at 1.0 and 1.25 GHz

* block_setup.sp holds the kit header, the cell netlists and the corner when a script runs the deck
.include block_setup.sp

* clock from PWL through two of the oscillator's ckbuf, div through a two-inverter driver
* div rises on a falling clock edge and stays high for five periods
vck_in ck_in 0 pwl(0n 0 1n 0 1.02n {vdd} 1.5n {vdd} 1.52n 0 2n 0 2.02n {vdd} 2.5n {vdd} 2.52n 0 3n 0 3.02n {vdd} 3.5n {vdd} 3.52n 0 4n 0 4.02n {vdd} 4.5n {vdd} 4.52n 0 5n 0 5.02n {vdd} 5.5n {vdd} 5.52n 0 6n 0 6.02n {vdd} 6.5n {vdd} 6.52n 0 7n 0 7.02n {vdd} 7.5n {vdd} 7.52n 0 8n 0 8.02n {vdd} 8.5n {vdd} 8.52n 0 9n 0 9.02n {vdd} 9.4n {vdd} 9.42n 0 9.8n 0 9.82n {vdd} 10.2n {vdd} 10.22n 0 10.6n 0 10.62n {vdd} 11n {vdd} 11.02n 0 11.4n 0 11.42n {vdd} 11.8n {vdd} 11.82n 0 12.2n 0 12.22n {vdd} 12.6n {vdd} 12.62n 0 13n 0 13.02n {vdd} 13.4n {vdd} 13.42n 0 13.8n 0 13.82n {vdd} 14.2n {vdd} 14.22n 0 14.6n 0 14.62n {vdd} 15n {vdd} 15.02n 0 15.4n 0 15.42n {vdd} 15.8n {vdd} 15.82n 0 16.2n 0 16.22n {vdd} 16.6n {vdd} 16.62n 0 17n 0 17.02n {vdd} 17.4n {vdd} 17.42n 0 17.8n 0 17.82n {vdd} 18.2n {vdd} 18.22n 0 18.6n 0 18.62n {vdd} 19n {vdd} 19.02n 0 19.4n 0 19.42n {vdd} 19.8n {vdd} 19.82n 0 20.2n 0 20.22n {vdd} 20.6n {vdd} 20.62n 0 21n 0 21.02n {vdd} 21.4n {vdd} 21.42n 0)
vdiv_in div_in 0 pwl(0n 0 3.5n 0 3.52n {vdd} 8.5n {vdd} 8.52n 0 11n 0 11.02n {vdd} 15n {vdd} 15.02n 0 17.4n 0 17.42n {vdd} 21.4n {vdd} 21.42n 0)
xck_first vdd 0 ck_in ck_mid ckbuf
xck_osc vdd 0 ck_mid ck ckbuf
Ndiv1p div_b div_in vdd vdd pmos_lvt l=20n nfin=2
Ndiv1n div_b div_in 0 0 nmos_lvt l=20n nfin=2
Ndiv2p div div_b vdd vdd pmos_lvt l=20n nfin=2
Ndiv2n div div_b 0 0 nmos_lvt l=20n nfin=2
cdiv_b div_b 0 0.5f
* en low for the first periods holds both outputs low
ven_src en_src 0 pwl(0 0 2.2n 0 2.22n {vdd} 15.4n {vdd} 15.42n 0)
ren_src en_src en 1k
vdd vdd 0 {vdd}

xdut vdd 0 ck div en fire sample retimer

* fire: the DAC's enable gate, about a 2-fin inverter input
Nfire_ln 0 fire 0 0 nmos_lvt l=20n nfin=2
Nfire_lp vdd fire vdd vdd pmos_lvt l=20n nfin=2
* sample: eight DAC register clock pins (2-fin pairs) and the loop filter's switch driver
Nsample_ln 0 sample 0 0 nmos_lvt l=20n nfin=16
Nsample_lp vdd sample vdd vdd pmos_lvt l=20n nfin=16
Nsample_fn 0 sample 0 0 nmos_lvt l=20n nfin=2
Nsample_fp vdd sample vdd vdd pmos_lvt l=20n nfin=2
cfire fire 0 1f
csample sample 0 2f

* flop state nodes as at div low: the output nodes float while ck is low, so the operating point needs them
.ic v(xdut.captured_n)={vdd} v(xdut.previous)=0 v(xdut.firing)=0 v(xdut.waited_n)={vdd} v(xdut.sampling)=0
.options method=gear maxord=2 chgtol=1e-17 klu
.tran 1p 21.8n 0 5p

.meas tran fire_w_1000mhz trig v(fire) val={vdd/2} td=2.5n rise=1 targ v(fire) val={vdd/2} td=2.5n fall=1
.meas tran sample_w_1000mhz trig v(sample) val={vdd/2} td=2.5n rise=1 targ v(sample) val={vdd/2} td=2.5n fall=1
.meas tran fire_at_1000mhz trig v(div) val={vdd/2} td=2.5n rise=1 targ v(fire) val={vdd/2} td=2.5n rise=1
.meas tran sample_at_1000mhz trig v(div) val={vdd/2} td=2.5n rise=1 targ v(sample) val={vdd/2} td=2.5n rise=1
.meas tran fire_width_error_ps_1000mhz param='(fire_w_1000mhz-1n)*1e12'
.meas tran sample_width_error_ps_1000mhz param='(sample_w_1000mhz-1n)*1e12'
.meas tran fire_start_periods_1000mhz param='fire_at_1000mhz/1n'
.meas tran sample_start_periods_1000mhz param='sample_at_1000mhz/1n'
.meas tran fire_w_1250mhz trig v(fire) val={vdd/2} td=2.5n rise=2 targ v(fire) val={vdd/2} td=2.5n fall=2
.meas tran sample_w_1250mhz trig v(sample) val={vdd/2} td=2.5n rise=2 targ v(sample) val={vdd/2} td=2.5n fall=2
.meas tran fire_at_1250mhz trig v(div) val={vdd/2} td=2.5n rise=2 targ v(fire) val={vdd/2} td=2.5n rise=2
.meas tran sample_at_1250mhz trig v(div) val={vdd/2} td=2.5n rise=2 targ v(sample) val={vdd/2} td=2.5n rise=2
.meas tran fire_width_error_ps_1250mhz param='(fire_w_1250mhz-0.8n)*1e12'
.meas tran sample_width_error_ps_1250mhz param='(sample_w_1250mhz-0.8n)*1e12'
.meas tran fire_start_periods_1250mhz param='fire_at_1250mhz/0.8n'
.meas tran sample_start_periods_1250mhz param='sample_at_1250mhz/0.8n'
.meas tran fire_max_en_low_v max v(fire) from=17.4n to=21.8n
.meas tran sample_max_en_low_v max v(sample) from=17.4n to=21.8n

.control
run
rusage all
quit
.endc
.end
