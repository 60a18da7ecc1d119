dac charge per code against the pump's charge per period

* dac_setup.sp, written by benches/dac.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255), out (the held output, V), period (the clock) and stop;
* dac_stimulus.txt beside it holds time and the arm, load, code0..code7, up, upb and en levels in volts
.include dac_setup.sp
.include pump_inputs.sp

* fire flop of own transistors, a static master-slave flop of pass gates with an output inverter: the
* slave takes d on the rising edge of ck and q is its complement
.subckt pulse_flop vdd vss ck d q
Nckp ck_n ck vdd vdd pmos_lvt l=20n nfin=2
Nckn ck_n ck vss vss nmos_lvt l=20n nfin=2
Nlocalp ck_local ck_n vdd vdd pmos_lvt l=20n nfin=2
Nlocaln ck_local ck_n vss vss nmos_lvt l=20n nfin=2
Nmasterinn master ck_n d vss nmos_lvt l=20n nfin=1
Nmasterinp master ck_local d vdd pmos_lvt l=20n nfin=1
Nmasteroutp masterout master vdd vdd pmos_lvt l=20n nfin=1
Nmasteroutn masterout master vss vss nmos_lvt l=20n nfin=1
Nmasterholdp masterhold masterout vdd vdd pmos_lvt l=20n nfin=1
Nmasterholdn masterhold masterout vss vss nmos_lvt l=20n nfin=1
Nmasterkeepn master ck_local masterhold vss nmos_lvt l=20n nfin=1
Nmasterkeepp master ck_n masterhold vdd pmos_lvt l=20n nfin=1
Nslaveinn notheld ck_local masterout vss nmos_lvt l=20n nfin=1
Nslaveinp notheld ck_n masterout vdd pmos_lvt l=20n nfin=1
Nheldp held notheld vdd vdd pmos_lvt l=20n nfin=1
Nheldn held notheld vss vss nmos_lvt l=20n nfin=1
Nslaveholdp slavehold held vdd vdd pmos_lvt l=20n nfin=1
Nslaveholdn slavehold held vss vss nmos_lvt l=20n nfin=1
Nslavekeepn notheld ck_n slavehold vss nmos_lvt l=20n nfin=1
Nslavekeepp notheld ck_local slavehold vdd pmos_lvt l=20n nfin=1
* equal pull-up and pull-down, so fire stays one period wide
Noutp q held vdd vdd pmos_lvt l=20n nfin=2
Noutn q held vss vss nmos_lvt l=20n nfin=2
cw_ck_n ck_n vss {cwire}
cw_ck_local ck_local vss {cwire}
cw_master master vss {cwire}
cw_masterout masterout vss {cwire}
cw_masterhold masterhold vss {cwire}
cw_notheld notheld vss {cwire}
cw_held held vss {cwire}
cw_slavehold slavehold vss {cwire}
cw_q q vss {cwire}
.ends

* clock rising at (k + 0.5) periods, every input through an own buffer, which does not invert
vck_in ck_in 0 pulse({vdd} 0 0 20p 20p {period/2-20p} {period})
xck_driver vdd 0 ck_in ck ckbuf
astimulus %vd([arm_in 0 load_in 0 code0_in 0 code1_in 0 code2_in 0 code3_in 0 code4_in 0 code5_in 0
+ code6_in 0 code7_in 0 up_in 0 upb_in 0 en_in 0]) stimulus
.model stimulus filesource (file="dac_stimulus.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
xarm_driver vdd 0 arm_in arm ckbuf
xload_driver vdd 0 load_in load ckbuf
xcode0_driver vdd 0 code0_in code0 ckbuf
xcode1_driver vdd 0 code1_in code1 ckbuf
xcode2_driver vdd 0 code2_in code2 ckbuf
xcode3_driver vdd 0 code3_in code3 ckbuf
xcode4_driver vdd 0 code4_in code4 ckbuf
xcode5_driver vdd 0 code5_in code5 ckbuf
xcode6_driver vdd 0 code6_in code6 ckbuf
xcode7_driver vdd 0 code7_in code7 ckbuf
xen_driver vdd 0 en_in en ckbuf
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}

* pulse flop, pump and DAC into the held output
xpulse vdd 0 ck arm fire pulse_flop
vout out 0 {out}
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp
xdac vdd 0 vbn fire en code7 code6 code5 code4 code3 code2 code1 code0 load out dump qnc_dac

* transient recipe for flops on ASAP7: gear, operating point with the flop states set, 5 ps step;
* xtrtol 7 because the file source would otherwise hold trtol at 1; rshunt 1e10 as in the front-end
* run, because at ff the operating point met a singular matrix at the DAC's latch and park nodes with
* 1e12 and failed; 70 pA a node moves under 0.1 aC in a pulse
.options method=gear maxord=2 chgtol=1e-17 klu xtrtol=7 rshunt=1e10
* the pulse flop holds arm high, so fire starts low; the register holds code 0
.ic v(xpulse.master)={vdd} v(xpulse.notheld)=0
+ v(xdac.notheld0)={vdd} v(xdac.held0)=0 v(xdac.notheld1)={vdd} v(xdac.held1)=0
+ v(xdac.notheld2)={vdd} v(xdac.held2)=0 v(xdac.notheld3)={vdd} v(xdac.held3)=0
+ v(xdac.notheld4)={vdd} v(xdac.held4)=0 v(xdac.notheld5)={vdd} v(xdac.held5)=0
+ v(xdac.notheld6)={vdd} v(xdac.held6)=0 v(xdac.notheld7)={vdd} v(xdac.held7)=0
.tran 1p {stop} 0 5p

.control
set wr_singlescale
run
wrdata pulses.txt i(vout) v(fire) v(dump)
rusage all
quit
.endc
.end
