forcing network of the loop filter alone, at operating points

* forcing_setup.sp, written by benches/forced.py in the run folder, includes the kit header and the cell
* netlists and sets test_current (amperes into and out of the forcing node) and level (0 to 63), which
* the control block steps through
.include forcing_setup.sp
.include forcing_level.sp

vdd vdd 0 {vdd}

* cal_force high, test_current in and out: the level midway, the Thevenin resistance from the difference
xsource vdd 0 in_source vctrl_source c1_source tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter
isource 0 in_source {test_current}
xsink vdd 0 in_sink vctrl_sink c1_sink tie_low cal_force level5 level4 level3 level2 level1 level0 loop_filter
isink in_sink 0 {test_current}

* cal_force low: supply current, and leakage into the filter node held at the levels of codes 22 and 42
* through in and vctrl
vdd_idle_low vdd_idle_low 0 {vdd}
xidle_low vdd_idle_low 0 in_idle_low vctrl_idle_low c1_idle_low tie_low tie_low
+ level5 level4 level3 level2 level1 level0 loop_filter
vhold_in_low in_idle_low 0 {vdd*22/64}
vhold_vctrl_low vctrl_idle_low 0 {vdd*22/64}
vdd_idle_high vdd_idle_high 0 {vdd}
xidle_high vdd_idle_high 0 in_idle_high vctrl_idle_high c1_idle_high tie_low tie_low
+ level5 level4 level3 level2 level1 level0 loop_filter
vhold_in_high in_idle_high 0 {vdd*42/64}
vhold_vctrl_high vctrl_idle_high 0 {vdd*42/64}

* rshunt gives the stack nodes between two off devices the conductance that the OSDI devices leave
* out: without it the operating point at ff fails with cal_force low, and 1e12 is not enough; it adds
* about 0.4 nA to the leakage at the holding sources
.options klu rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
foreach code 0 16 22 26 42 48 63
  alterparam level = $code
  reset
  op
  wrdata forcing_{$code}.txt v(vctrl_source) v(vctrl_sink) i(vdd_idle_low) i(vhold_in_low) i(vhold_vctrl_low) i(vdd_idle_high) i(vhold_in_high) i(vhold_vctrl_high)
  * reset clears the counts, so each circuit prints its own
  rusage all
end
quit
.endc
.end
