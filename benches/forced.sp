pump forced up and down into the forcing network of the loop filter, at operating points

* forced_setup.sp, written by benches/forced.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255) and level (0 to 63), which the control block steps through
.include forced_setup.sp
.include pump_inputs.sp
.include forcing_level.sp

* steering, set by the control block
vup_in up_in 0 0
vupb_in upb_in 0 {vdd}
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}

* pump into the forced filter, its output current read through vsense
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp
vsense out in_pump 0
xforced vdd 0 in_pump vctrl_pump c1_pump tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter

* rshunt as in the forcing deck; the pump's points still need gmin or source stepping
.options klu rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
foreach code 22 42
  alterparam level = $code
  reset
  op
  let high = v(vdd)
  set supply = $&high
  * both steered to dump
  wrdata idle_{$code}.txt v(xforced.filter) v(vctrl_pump) i(vsense)
  * up steered to out
  alter vup_in dc = $supply
  alter vupb_in dc = 0
  op
  wrdata up_{$code}.txt v(xforced.filter) v(vctrl_pump) i(vsense)
  * down steered to out
  alter vup_in dc = 0
  alter vupb_in dc = $supply
  alter vdn_in dc = $supply
  alter vdnb_in dc = 0
  op
  wrdata down_{$code}.txt v(xforced.filter) v(vctrl_pump) i(vsense)
  * reset clears the counts, so each circuit prints its own
  rusage all
end
quit
.endc
.end
