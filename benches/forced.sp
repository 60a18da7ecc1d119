forcing network of the loop filter and the pump forced into it, at operating points

* forced_setup.sp, written by benches/forced.py in the run folder, includes the kit header and the cell
* netlists and sets pump_code (0 to 255) and test_current (amperes into and out of the forcing node)
.include forced_setup.sp
.include pump_inputs.sp

* the control block sets the forcing code through the level sources and steers the pump through up_in,
* upb_in, dn_in and dnb_in
vlevel5 level5 0 0
vlevel4 level4 0 0
vlevel3 level3 0 0
vlevel2 level2 0 0
vlevel1 level1 0 0
vlevel0 level0 0 0
vup_in up_in 0 0
vupb_in upb_in 0 {vdd}
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vtie_low tie_low 0 0
vforce cal_force 0 {vdd}
* forcing network alone, test_current in and out: the level midway, the Thevenin resistance from the
* difference
xsource vdd 0 in_source vctrl_source tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter
isource 0 in_source {test_current}
xsink vdd 0 in_sink vctrl_sink tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter
isink in_sink 0 {test_current}

* cal_force low: supply current, and leakage into the filter node held at the levels of codes 22 and 42
* through in and vctrl
vdd_idle_low vdd_idle_low 0 {vdd}
xidle_low vdd_idle_low 0 in_idle_low vctrl_idle_low tie_low tie_low
+ level5 level4 level3 level2 level1 level0 loop_filter
vhold_in_low in_idle_low 0 {vdd*22/64}
vhold_vctrl_low vctrl_idle_low 0 {vdd*22/64}
vdd_idle_high vdd_idle_high 0 {vdd}
xidle_high vdd_idle_high 0 in_idle_high vctrl_idle_high tie_low tie_low
+ level5 level4 level3 level2 level1 level0 loop_filter
vhold_in_high in_idle_high 0 {vdd*42/64}
vhold_vctrl_high vctrl_idle_high 0 {vdd*42/64}

* pump into the forced filter, its output current read through vsense
xpump vdd 0 iref icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0 up upb dn dnb out dump vbn cp
vsense out in_pump 0
xforced vdd 0 in_pump vctrl_pump tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter

* rshunt gives the stack nodes between two off devices the conductance that the OSDI devices leave
* out: without it the operating point at ff fails with cal_force low, and 1e12 is not enough; it adds
* about 0.4 nA to the leakage at the holding sources
.options klu rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set supply = $&high
foreach code 0 16 22 26 42 48 63
  * level bits of the code
  let code = $code
  let level = $supply*(floor(code/32)-2*floor(code/64))
  alter vlevel5 dc = $&level
  let level = $supply*(floor(code/16)-2*floor(code/32))
  alter vlevel4 dc = $&level
  let level = $supply*(floor(code/8)-2*floor(code/16))
  alter vlevel3 dc = $&level
  let level = $supply*(floor(code/4)-2*floor(code/8))
  alter vlevel2 dc = $&level
  let level = $supply*(floor(code/2)-2*floor(code/4))
  alter vlevel1 dc = $&level
  let level = $supply*(code-2*floor(code/2))
  alter vlevel0 dc = $&level
  * both steered to dump
  alter vup_in dc = 0
  alter vupb_in dc = $supply
  alter vdn_in dc = 0
  alter vdnb_in dc = $supply
  op
  wrdata idle_{$code}.txt v(vctrl_source) v(vctrl_sink) v(xforced.filter) v(vctrl_pump) i(vsense) i(vdd_idle_low) i(vhold_in_low) i(vhold_vctrl_low) i(vdd_idle_high) i(vhold_in_high) i(vhold_vctrl_high)
  * forced steps at the ends of the level search
  if ($code eq 22) or ($code eq 42)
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
  end
end
rusage all
quit
.endc
.end
