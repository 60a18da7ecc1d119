pump switching, one UP pulse into a held output

* pump_setup.sp, written by benches/pump.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255), start, width and stop (the UP pulse and the run)
.include pump_setup.sp
.include pump_inputs.sp

.param edge=20p

* UP steered to out for width, DN held at dump
vup_in up_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+width} {vdd} {start+width+edge} 0)
vupb_in upb_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {start+width} 0 {start+width+edge} {vdd})
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}

vout out 0 0.3
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp

.options chgtol=1e-17 klu
.tran 1p {stop} 0 1p

.control
set wr_singlescale
run
wrdata pulse.txt i(vout) v(up)
rusage all
quit
.endc
.end
