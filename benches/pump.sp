pump current over output voltage, steered up, down and idle

* pump_setup.sp, written by benches/pump.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255)
.include pump_setup.sp
.include pump_inputs.sp

* steering levels, set by the control block
vup_in up_in 0 0
vupb_in upb_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 0

vout out 0 0.3
cload out 0 {4p*cscale}
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp

.options klu

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set supply = $&high
* up steered to out
alter vup_in dc = $supply
alter vupb_in dc = 0
alter vdn_in dc = 0
alter vdnb_in dc = $supply
dc vout 0.15 0.500001 0.025
wrdata up.txt i(vout) v(dump)
* down steered to out
alter vup_in dc = 0
alter vupb_in dc = $supply
alter vdn_in dc = $supply
alter vdnb_in dc = 0
dc vout 0.15 0.500001 0.025
wrdata down.txt i(vout) v(dump)
* both steered to dump
alter vdn_in dc = 0
alter vdnb_in dc = $supply
dc vout 0.15 0.500001 0.025
wrdata idle.txt i(vout) v(dump)
rusage all
quit
.endc
.end
