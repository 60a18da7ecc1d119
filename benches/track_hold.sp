track hold: vtrack from 0 V to the calibration value, and the step at release

* track_setup.sp, written by benches/track.py in the run folder, includes the kit header and the cell
* netlists and sets code (trim level, 0 to 63)
.include track_setup.sp
.include track_levels.sp

vdd vdd 0 {vdd}
vc1 c1_source 0 {vdd*code/64}
rc1 c1_source c1 {4k*rscale}

* hold from the start, released after the settling window, through 1 kOhm
vhold hold_source 0 pwl(0 {vdd} 4u {vdd} 4.02u 0)
rhold hold_source hold 1k
xhold vdd 0 tie_high hold c1 level5 level4 level3 level2 level1 level0 vtrack high low track

.ic v(vtrack)=0
* reltol 1e-4: at the default the run stopped at 0.7 us at ss with too small a step
.options method=gear maxord=2 chgtol=1e-17 klu reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1n 6u 0 20n
wrdata track_hold.txt v(vtrack)
rusage all
quit
.endc
.end
